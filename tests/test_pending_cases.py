"""The pending-row rule of the cases that run after the build, on small cases run by pytester."""

from pathlib import Path

import pytest

pytest_plugins = ["pytester"]

CONFTEST = Path(__file__).resolve().parent / "extracted" / "conftest.py"
PENDING_LINE = 'PENDING_FILE = ROOT / "signoff" / "pending"'

CASE = '''
import pytest
from conftest import Disagreement

@pytest.mark.pending_row("release:view:liberty:example")
def test_case():
    {body}
'''


def run(pytester, pending, body):
    text = CONFTEST.read_text()
    assert text.count(PENDING_LINE) == 1
    path = pytester.path / "pending"
    if pending is not None:
        path.write_text(pending)
    pytester.makeconftest(text.replace(PENDING_LINE, f"PENDING_FILE = Path({str(path)!r})")
                          .replace("import os\n", "import os\nfrom pathlib import Path\n"))
    pytester.makepyfile(test_case=CASE.format(body=body))
    return pytester.runpytest("-p", "no:cacheprovider")


LISTED = "release:view:liberty:example   the figure is wrong\nrelease:other   another row\n"


def test_listed_disagreement_is_an_expected_failure(pytester):
    run(pytester, LISTED, 'raise Disagreement("off by 64 %")').assert_outcomes(xfailed=1)


def test_listed_agreement_fails(pytester):
    run(pytester, LISTED, "pass").assert_outcomes(failed=1)


def test_listed_case_that_cannot_run_fails(pytester):
    run(pytester, LISTED, 'pytest.fail("no netlist")').assert_outcomes(failed=1)


def test_unlisted_disagreement_fails(pytester):
    run(pytester, "release:other   another row\n", 'raise Disagreement("off")').assert_outcomes(failed=1)


@pytest.mark.parametrize("pending", [None, "release:view:liberty:example\n"])
def test_missing_or_garbled_pending_list_fails(pytester, pending):
    result = run(pytester, pending, 'raise Disagreement("off")')
    assert result.ret != 0
    assert result.parseoutcomes().get("xfailed", 0) == 0

"""Errors of python -m sg13seq, each one line on stderr with exit status 2."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from sg13seq import rules

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rules"
CELL = "sg13seq_dfsbp_1"


def run(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "sg13seq", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def assert_stopped(result, message):
    assert result.returncode == 2, result.stderr
    assert "Traceback" not in result.stderr
    assert result.stderr.startswith("sg13seq: "), result.stderr
    assert len(result.stderr.splitlines()) == 1, result.stderr
    assert re.search(message, result.stderr), result.stderr
    assert result.stdout == ""


def test_unknown_cell_stops():
    assert_stopped(run("cell", "nosuch_cell"), rf"^sg13seq: unknown cell nosuch_cell, the known cells are .*{CELL}")


def test_unset_pdk_root_stops():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    assert_stopped(run("cell", CELL, env=env), "PDK_ROOT is not set")


def test_unknown_kit_stops():
    assert_stopped(run("--rules", str(CASES / "unknown_kit.toml"), "cell", CELL),
                   "kit 'nokit' is not installed under PDK_ROOT")


def test_garbled_table_stops():
    assert_stopped(run("--rules", str(CASES / "not_toml.toml"), "cell", CELL),
                   r"not_toml\.toml can't be read")


@pytest.mark.parametrize("command", [["cell", CELL], ["all"]])
def test_template_disagreement_stops(tmp_path, command):
    table = tmp_path / "rules.toml"
    text, count = re.subn(r"^(nwell_bottom = \{ value = )[0-9.]+", r"\g<1>1.90",
                          rules.RULES_FILE.read_text(), flags=re.MULTILINE)
    assert count == 1
    table.write_text(text)

    assert_stopped(run("--rules", str(table), *command),
                   r"does not match the kit, nwell_bottom: the table has 1\.9, every row cell measures 1\.75")


def test_rule_value_off_deck_stops():
    assert_stopped(run("--rules", str(CASES / "wrong_value.toml"), "cell", CELL),
                   r"rule 'M1\.b' is 0\.19 here and 0\.18 in the kit's DRC deck")


def test_missing_table_stops(tmp_path):
    assert_stopped(run("--rules", str(tmp_path / "absent.toml"), "cell", CELL), "the rule table is missing")

"""The rule table and the row frame of the layout tests, and a runner of command-line entry points."""

import pytest

from sg13seq import rules
from sg13seq.layout.template import Frame


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def frame(table):
    return Frame(table)


@pytest.fixture
def run_main(capsys):
    """Calls a module's main with arguments and gives its status, output and error output."""
    def run(main, *arguments):
        try:
            status = main([str(argument) for argument in arguments])
        except SystemExit as stop:
            status = stop.code
        out, err = capsys.readouterr()
        return status, out, err
    return run

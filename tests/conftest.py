"""The rule table and the row frame, shared by the layout tests."""

import pytest

from sg13seq import rules
from sg13seq.layout.template import Frame


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def frame(table):
    return Frame(table)

"""Cases that run on the netlists of `signoff extract` after the build, each with its row of the pending list.

A case whose row stands in `signoff/pending` is a listed miss: its disagreement is reported as an
expected failure, and an agreement fails, so that the row is taken out. Any other error fails."""

import os

import pytest

from sg13seq import characterise, crosscheck, timing
from sg13seq.paths import ROOT

PENDING_FILE = ROOT / "signoff" / "pending"
NETLISTS = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "liberty_cases"


class Disagreement(AssertionError):
    """A figure measured outside its tolerance of the committed view."""


def pending_rows(path=PENDING_FILE):
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        if not key or not reason.strip():
            raise ValueError(f"{path}:{number}: a row needs a key and a reason")
        rows[key] = reason.strip()
    return rows


def pytest_configure(config):
    config.addinivalue_line("markers", "pending_row(key): a listed miss while this row stands in signoff/pending")


def pytest_collection_modifyitems(config, items):
    rows = pending_rows()
    for item in items:
        marker = item.get_closest_marker("pending_row")
        if marker is not None and marker.args[0] in rows:
            key = marker.args[0]
            item.add_marker(pytest.mark.xfail(strict=True, raises=Disagreement, reason=f"{key}: {rows[key]}"))


@pytest.fixture
def judged(request):
    """Runs one check of one cell at one corner on its extracted netlist, and raises unless it agrees."""
    def run(cell, corner_name, make_check):
        corner = characterise.corners()[corner_name]
        roles = timing.describe(cell)
        netlist = (NETLISTS / f"{cell}.spice").resolve()
        if not netlist.is_file():
            pytest.fail(f"there is no extracted netlist {netlist}; make extract writes it")
        check = make_check(corner, roles)
        ports = crosscheck.subckt_ports(netlist, cell)
        workers = len(os.sched_getaffinity(0))
        rows, _, _ = crosscheck.run_all([(cell, corner, netlist, ports, list(roles.inputs), [check])],
                                        RUNS / request.node.name, workers)
        [row] = rows
        print(row.line())
        if row.verdict == "cannot run":
            pytest.fail(row.line())
        if row.verdict != "agrees":
            raise Disagreement(row.line())
        return row
    return run

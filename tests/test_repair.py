"""The exact repair of a routing that negotiated congestion left with clashes."""

import pytest

from sg13seq.layout import repair
from sg13seq.layout.route import Router

from test_exact import faults, routing_problem


@pytest.fixture(scope="module")
def chain(table):
    return routing_problem(table, 3)


def routed(grid, nets):
    router = Router(grid, nets)
    router.run()
    return {net.signal: list(net.held) for net in router.nets.values()}


def clash_into(grid, held, intruder, victim):
    """The routing with one more element held by intruder that clashes with one of
    victim's wires, and the pairs that are then in dispute."""
    for element in held[victim]:
        if grid.elements[element].kind != "wire":
            continue
        for other in grid.clashes[element]:
            if other not in held[victim] and grid.usable(other, intruder) and grid.elements[other].kind == "node":
                changed = {signal: list(elements) for signal, elements in held.items()}
                changed[intruder].append(other)
                return changed, {(intruder, other), (victim, element)}
    raise AssertionError(f"no element of {intruder} can clash with {victim}")


def test_clean_routing_has_no_faults(chain):
    grid, nets = chain
    assert faults(grid, nets, routed(grid, nets)) == []


@pytest.mark.parametrize("intruder, victim", [("n1", "n2"), ("n2", "n1")])
def test_a_clash_is_repaired(chain, intruder, victim):
    grid, nets = chain
    broken, disputed = clash_into(grid, routed(grid, nets), intruder, victim)
    assert faults(grid, nets, broken)

    notes = []
    fixed, reason = repair.repair(grid, nets, broken, disputed, notes.append)

    assert reason == "solved"
    assert faults(grid, nets, fixed) == []
    assert len(notes) == 1 and "exact repair of" in notes[0]


def test_nets_away_from_the_clash_keep_their_routes(chain):
    grid, nets = chain
    held = routed(grid, nets)
    broken, disputed = clash_into(grid, held, "n1", "n2")
    fixed, _ = repair.repair(grid, nets, broken, disputed, lambda note: None)

    for signal in {net.signal for net in nets} - {"n1", "n2"}:
        assert sorted(fixed[signal]) == sorted(held[signal])


def test_a_repair_that_can_not_settle_says_why(chain, monkeypatch):
    grid, nets = chain
    broken, disputed = clash_into(grid, routed(grid, nets), "n1", "n2")
    monkeypatch.setattr(repair.exact, "solve", lambda *arguments, **options: (None, "infeasible"))

    assert repair.repair(grid, nets, broken, disputed, lambda note: None) == (None, "infeasible")


def test_settled_grid_closes_what_a_fixed_net_crowds(chain):
    grid, nets = chain
    held = routed(grid, nets)
    settled = repair.Settled(grid, {"n1": held["n1"]})
    wire = next(element for element in held["n1"] if grid.elements[element].kind == "wire")

    assert settled.usable(wire, "n1") == grid.usable(wire, "n1")
    assert not settled.usable(wire, "n2")
    assert all(not settled.usable(other, "n2") for other in grid.clashes[wire])

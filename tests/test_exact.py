"""The exact routing model on small cells built with the kit's rules."""

from collections import defaultdict

import pytest
from ortools.sat.python import cp_model

from sg13seq.circuits import Cell, Folder, Sizer, StageBuilder
from sg13seq.layout import build, exact, place
from sg13seq.layout.grid import Grid
from sg13seq.layout.route import Net, Router
from sg13seq.layout.template import Frame


def routing_problem(table, chain):
    """Grid and nets of a cell of inverters in a chain from A to Y."""
    stages = StageBuilder(Sizer(table["grid"]), Folder.from_rules(table))
    names = ["A"] + [f"n{index}" for index in range(1, chain)] + ["Y"]
    cell = Cell("chain", ["Y"], ["A"], [stages.inverter(f"inv{index}", names[index], names[index + 1], drive=1)
                                        for index in range(chain)])
    frame = Frame(table)
    placement = place.place(frame, cell, [0] * (chain - 1))
    fixed, _, diffusions, fingers, channel = build.fixed_shapes(frame, placement)
    pins = cell.outputs + cell.inputs
    grid = Grid(frame, placement.width, placement.columns, fixed, diffusions, pins,
                {column.x for column in placement.gates})
    return grid, build.terminals(grid, placement, fingers, channel, pins)


@pytest.fixture(scope="module")
def two(table):
    return routing_problem(table, 2)


@pytest.fixture(scope="module")
def solved(two):
    return exact.solve(*two)


def cost(grid, held):
    return sum(grid.elements[element].cost for elements in held.values() for element in elements)


def faults(grid, nets, held):
    """What is wrong with a routing, found by walking its arcs and pairing its elements."""
    found = []
    pin = grid.port["pin"]
    holder = {}
    for signal, elements in held.items():
        for element in elements:
            if not 0 <= element < len(grid.elements):
                found.append(f"{signal} holds {element}, outside the grid")
                continue
            if holder.setdefault(element, signal) != signal:
                found.append(f"{signal} and {holder[element]} both hold {element}")

    # connection of each net
    for net in nets:
        mine = set(held.get(net.signal, []))
        owned = {vertex for vertex, signal in grid.owner.items() if signal == net.signal}
        given = set().union(*net.terminals)
        links = defaultdict(list)
        pads = 0
        for element in sorted(mine):
            item = grid.elements[element]
            if not grid.usable(element, net.signal):
                found.append(f"{net.signal} may not hold {element}")
            if item.kind in ("node", "port"):
                continue
            pads += item.kind == "pin"
            for end in item.ends:
                if grid.elements[end].kind == "node" and end not in mine | owned | given:
                    found.append(f"{net.signal} holds arc {element} without its node {end}")
            first, second = item.ends
            links[first].append(second)
            links[second].append(first)
        if pads > 1:
            found.append(f"{net.signal} has {pads} pin pads")
        start = next(terminal for terminal in net.terminals if pin not in terminal)
        seen = set(start)
        queue = list(start)
        while queue:
            vertex = queue.pop()
            if vertex == pin:
                continue
            for other in links[vertex]:
                joined = {other}.union(*(terminal for terminal in net.terminals if other in terminal))
                for item in joined - seen:
                    seen.add(item)
                    queue.append(item)
        for terminal in net.terminals:
            if not terminal & seen:
                found.append(f"{net.signal} does not reach its terminal at {sorted(terminal)[:3]}")

    # spacing between nets, and cuts against any element
    for element, signal in holder.items():
        for other in grid.clashes[element]:
            if holder.get(other, signal) != signal:
                found.append(f"{signal} at {element} clashes with {holder[other]} at {other}")
        for other in grid.hard[element]:
            if other in holder:
                found.append(f"{element} and {other} may not both be held")
    return found


# solving
def test_two_inverters_route_without_clash(two, solved):
    grid, nets = two
    held, reason = solved

    assert reason == "solved"
    assert sorted(held) == sorted(net.signal for net in nets)
    assert faults(grid, nets, held) == []


def test_same_call_gives_same_routing(two, solved):
    assert exact.solve(*two) == solved


def test_router_hint_is_met_or_bettered(two, solved):
    grid, nets = two
    router = Router(grid, nets)
    router.run()
    hint = {net.signal: list(net.held) for net in router.nets.values()}

    held, reason = exact.solve(grid, nets, hint)

    assert reason == "solved"
    assert faults(grid, nets, held) == []
    assert cost(grid, held) <= cost(grid, hint)
    assert cost(grid, held) == cost(grid, solved[0])


def test_two_nets_on_one_pad_are_infeasible(table):
    grid, nets = routing_problem(table, 1)
    held, reason = exact.solve(grid, nets)
    assert reason == "solved"
    pad = next(element for element in held["A"] if grid.elements[element].kind == "pin")
    for number, element in enumerate(grid.elements):
        if element.kind == "pin" and number != pad:
            grid.allowed[number] = frozenset()

    alone = {net.signal: exact.solve(grid, [net]) for net in nets}
    together = exact.solve(grid, nets)

    assert {signal: reason for signal, (_, reason) in alone.items()} == {"A": "solved", "Y": "solved"}
    assert together == (None, "infeasible")


def test_too_small_a_limit_leaves_it_undecided(two):
    assert exact.solve(*two, limit=0.001) == (None, "undecided at its limit")


# the checker itself
def test_faults_finds_a_cut_net(two, solved):
    grid, nets = two
    held = {signal: list(elements) for signal, elements in solved[0].items()}
    longest = max(held, key=lambda signal: len(held[signal]))
    held[longest] = [element for element in held[longest] if grid.elements[element].kind != "wire"]

    assert any("does not reach" in fault for fault in faults(grid, nets, held))


def test_faults_finds_a_clash(two, solved):
    grid, nets = two
    held = {signal: list(elements) for signal, elements in solved[0].items()}
    held["Y"].append(held["A"][0])

    assert any("both hold" in fault for fault in faults(grid, nets, held))


# garbled input
def empty_terminal(grid, nets):
    return [Net(nets[0].name, nets[0].terminals + [frozenset()])] + nets[1:], None


def vertex_past_the_grid(grid, nets):
    return [Net(nets[0].name, nets[0].terminals + [frozenset({len(grid.elements)})])] + nets[1:], None


def negative_vertex(grid, nets):
    return [Net(nets[0].name, nets[0].terminals + [frozenset({-1})])] + nets[1:], None


def terminal_on_an_arc(grid, nets):
    wire = next(number for number, element in enumerate(grid.elements) if element.kind == "wire")
    return [Net(nets[0].name, nets[0].terminals + [frozenset({wire})])] + nets[1:], None


def no_terminals(grid, nets):
    return [Net(nets[0].name, [])] + nets[1:], None


def shared_signal(grid, nets):
    return nets + [Net("copy", nets[0].terminals, nets[0].signal)], None


def hint_past_the_grid(grid, nets):
    return nets, {nets[0].signal: [len(grid.elements)]}


def hint_of_an_unknown_net(grid, nets):
    return nets, {"nowhere": []}


@pytest.mark.parametrize("garble", [empty_terminal, vertex_past_the_grid, negative_vertex, terminal_on_an_arc,
                                    no_terminals, shared_signal, hint_past_the_grid, hint_of_an_unknown_net])
def test_garbled_input_raises(two, garble):
    grid, nets = two
    nets, hint = garble(grid, nets)

    with pytest.raises(ValueError):
        exact.solve(grid, nets, hint)


def test_invalid_model_status_raises(two, monkeypatch):
    monkeypatch.setattr(cp_model.CpSolver, "solve", lambda solver, model: cp_model.MODEL_INVALID)

    with pytest.raises(RuntimeError, match="MODEL_INVALID"):
        exact.solve(*two)

"""Cell assembly, and the cells that must fail naming a net."""

import re

import gdstk
import pytest

from sg13seq import gds
from sg13seq.circuits import Cell, Folder, Sizer, StageBuilder
from sg13seq.layout import build, finish, place
from sg13seq.layout.grid import M1, POLY, Grid
from sg13seq.layout.route import RoutingError
from sg13seq.layout.template import Frame

DRAWN = {"Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "prBoundary"}


@pytest.fixture
def stages(table):
    return StageBuilder(Sizer(table["grid"], ratio=2.7), Folder.from_rules(table))


def nm(length):
    return round(length * 1000)


def two_inverters(stages):
    return Cell("two", ["Y"], ["A"], [stages.inverter("first", "A", "inner", drive=1),
                                      stages.inverter("second", "inner", "Y", drive=1)])


class WalledGrid(Grid):
    """The routing grid less every poly contact in the columns of the net's gates and
    every poly wire that leaves those columns."""
    net = "inner"

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        walled = {column for column, x in enumerate(self.columns)
                  if any(shape.layer == POLY and shape.net == self.net and shape.rect.x0 < x < shape.rect.x1
                         for shape in self.fixed)}
        assert walled
        for number, element in enumerate(self.elements):
            where = element.place
            via = where[0] == "via" and where[1] in walled
            sideways = where[0] == POLY and where[-1] == "h" and {where[1], where[1] + 1} & walled
            if via or sideways:
                self.allowed[number] = frozenset()


# a cell that builds
def test_inverter_builds(table, stages, tmp_path):
    cell = Cell("inv", ["Y"], ["A"], [stages.inverter("inv", "A", "Y", drive=1)])
    notes = []
    layout = build.build(table, cell, limit=0, report=notes.append)

    # margin, contacted end, gate, contacted end, margin, up to whole sites
    margin = max(max(table["Act.b"], table["Gat.b"], table["M1.b"]) / 2,
                 table["pSD.c"] - table.template["psd_past_side"])
    span = 2 * margin + 2 * (table["Cnt.f"] + table["Cnt.a"] + table["Cnt.c"]) + table["Gat.a"]
    site = nm(table.template["site_width"])
    assert nm(span) == 1030
    assert layout.width == -(-nm(span) // site) * site == 1440
    assert notes == []

    assert set(layout.pins) == {"A", "Y"}
    for net, pad in layout.pins.items():
        assert (pad, net) in layout.shapes["Metal1"]
    assert set(layout.shapes) <= DRAWN
    assert all(layout.shapes[name] for name in DRAWN)

    path = tmp_path / "inv.gds"
    gds.write(table, layout, path)
    [drawn] = gdstk.read_gds(str(path)).cells
    numbers = {table.layer(gds.LAYER_NAMES[name])[0] for name in DRAWN}
    assert {polygon.layer for polygon in drawn.polygons} <= numbers
    pin_layer = table.layer("Metal1.pin")
    assert sum((polygon.layer, polygon.datatype) == tuple(pin_layer) for polygon in drawn.polygons) == 4
    assert {label.text for label in drawn.labels} == {"A", "Y", "VDD", "VSS"}


def test_two_inverters_build(table, stages):
    layout = build.build(table, two_inverters(stages), limit=0, report=lambda note: None)

    assert set(layout.pins) == {"A", "Y"}


# cells that must fail
@pytest.mark.parametrize("limit", [0, 1])
def test_unreachable_gate_fails_naming_its_net(table, stages, monkeypatch, limit):
    monkeypatch.setattr(build, "Grid", WalledGrid)
    notes = []

    with pytest.raises(RoutingError) as caught:
        build.build(table, two_inverters(stages), limit=limit, report=notes.append)
    assert caught.value.nets == ["inner"]
    assert re.search(rf"after {limit} widenings; nets left: inner\b", str(caught.value))
    widenings = [note for note in notes if "one contacted pitch more" in note]
    assert len(widenings) == limit
    assert all("between first and second" in note for note in widenings)


def test_unreachable_gate_fails_in_assembly(table, stages, monkeypatch):
    monkeypatch.setattr(build, "Grid", WalledGrid)
    frame = Frame(table)
    cell = two_inverters(stages)
    placement = place.place(frame, cell)

    with pytest.raises(RoutingError, match=r"\binner\b") as caught:
        build.assemble(frame, cell, placement, report=lambda note: None)
    assert caught.value.nets == ["inner"]


def test_unused_pin_fails_naming_it(table, stages):
    cell = Cell("inv", ["Y"], ["A", "B"], [stages.inverter("inv", "A", "Y", drive=1)])

    with pytest.raises(RoutingError, match="nets left: B ") as caught:
        build.build(table, cell, limit=0, report=lambda note: None)
    assert caught.value.nets == ["B"]


def test_unused_pin_of_a_one_stage_cell_fails_naming_it_with_widenings_left(table, stages):
    cell = Cell("inv", ["Y"], ["A", "B"], [stages.inverter("inv", "A", "Y", drive=1)])

    with pytest.raises(RoutingError) as caught:
        build.build(table, cell, limit=1, report=lambda note: None)
    assert caught.value.nets == ["B"]


# widening
@pytest.mark.parametrize("reason", ["infeasible", "undecided at its limit"])
def test_unsettled_routing_widens_once_and_says_why(table, stages, monkeypatch, reason):
    real = build.route
    calls = []

    def route(grid, nets, report):
        calls.append(grid.width)
        if len(calls) == 1:
            raise RoutingError(f"nets still clash, and the exact model is {reason}", nets=["inner"],
                               places=[grid.columns[len(grid.columns) // 2]])
        return real(grid, nets, report)

    monkeypatch.setattr(build, "route", route)
    notes = []
    layout = build.build(table, two_inverters(stages), limit=1, report=notes.append)

    widening = [note for note in notes if "one contacted pitch more" in note]
    assert len(widening) == 1 and reason in widening[0]
    assert "between first and second" in widening[0]
    assert layout.spacing == [1]
    assert calls[1] - calls[0] in (480, 960)
    assert layout.widenings == widening


def test_widening_stops_at_its_count(table, stages, monkeypatch):
    def route(grid, nets, report):
        raise RoutingError("nets still clash, and the exact model is infeasible", nets=["inner"], places=[0])

    monkeypatch.setattr(build, "route", route)
    notes = []
    with pytest.raises(RoutingError, match="does not route after 2 widenings; nets left: inner") as caught:
        build.build(table, two_inverters(stages), limit=2, report=notes.append)
    assert caught.value.nets == ["inner"]
    assert sum("one contacted pitch more" in note for note in notes) == 2


# where to widen
class Boundaries:
    def __init__(self, xs):
        self.boundaries = xs


@pytest.mark.parametrize("places, busiest", [
    ([100, 110, 900], 0), ([100, 900, 910], 1),
    ([900, 910, 100], 1), ([910, 100, 110], 0),
    ([100, 900], 0), ([], 0),
])
def test_busiest_boundary(places, busiest):
    assert build._busiest_boundary(Boundaries([0, 1000]), places) == busiest


def test_gap_between_two_pieces_of_one_net_is_closed(table, stages):
    cell = two_inverters(stages)
    frame = Frame(table)
    placement = place.place(frame, cell, [0])
    fixed, _, diffusions, fingers, channel = build.fixed_shapes(frame, placement)
    grid = Grid(frame, placement.width, placement.columns, fixed, diffusions, ["A", "Y"],
                {column.x for column in placement.gates})
    row = len(grid.rows) // 2
    column = next(c for c in range(len(grid.columns) - 1)
                  if all(grid.usable(grid.node[M1, c + step, row], "inner") for step in (0, 1))
                  and grid.usable(grid.wire[M1, c, row, "h"], "inner"))
    apart = [grid.node[M1, column, row], grid.node[M1, column + 1, row]]
    occupancy = finish.Occupancy(grid, {"inner": list(apart)})

    finish.close_gaps(grid, occupancy, {})

    assert grid.wire[M1, column, row, "h"] in occupancy.held["inner"]

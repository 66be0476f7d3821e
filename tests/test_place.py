"""Placement of stages in the two strips against arithmetic on the rule values."""

import re
from collections import Counter

import pytest

from sg13seq import cdl
from sg13seq.circuits import GROUND, POWER, Cell, CircuitError, Folder, Sizer, Stage, StageBuilder, Transistor
from sg13seq.euler import Column
from sg13seq.layout import device, place

RATIO = 2.7


@pytest.fixture
def build(table):
    return StageBuilder(Sizer(table["grid"], ratio=RATIO), Folder.from_rules(table))


def nm(length):
    return round(length * 1000)


def contacted_pitch(table):
    return nm(table["Gat.a"] + 2 * table["Cnt.f"] + table["Cnt.a"])


def broken_pitch(table):
    """Gate to gate across a diffusion break, each side contacted."""
    return nm(table["Gat.a"] + 2 * (table["Cnt.f"] + table["Cnt.a"] + table["Cnt.c"]) + table["Act.b"])


def distances(placement):
    return [after.x - before.x for before, after in zip(placement.gates, placement.gates[1:])]


def strip_nets(placement, kind):
    """The nets left and right of each gate, read from the contacts of its strip."""
    [run] = placement.runs[kind]
    contacts = sorted(run.contacts.items())
    found = []
    for gate in placement.gates:
        left = [net for x, net in contacts if x < gate.x][-1]
        right = [net for x, net in contacts if x > gate.x][0]
        found.append((left, right))
    return found


def pair(n_terminals, p_terminals, n_width=0.42, p_width=0.565, name="0"):
    return (Transistor(f"MN{name}", "n", *n_terminals, n_width),
            Transistor(f"MP{name}", "p", *p_terminals, p_width))


# folding
def test_folded_nand2_sizes(table, build):
    n_strip = table.template["n_strip_height"]
    narrowest = table["Cnt.a"] + 2 * table["Cnt.c"]
    n_width = 2 * 0.42
    p_asked = round(0.42 * RATIO / 2 / table["grid"]) * table["grid"]

    assert narrowest == pytest.approx(0.30)
    assert n_width > n_strip and n_width / 2 <= n_strip
    assert p_asked / 2 < narrowest
    assert Folder.from_rules(table).fingers(n_width, p_asked) == 2

    stage = build.nand2("g", "A", "B", "Y", drive=1)
    for transistor in stage.transistors():
        assert transistor.fingers == 2
        assert transistor.width == pytest.approx(n_width if transistor.kind == "n" else 2 * narrowest)

    netlist = cdl.text(Cell("nand", ["Y"], ["A", "B"], [stage]), table, "test")
    sizes = re.findall(r"^(M[NP]\d) .* w=(\d+)\.00n l=\d+\.00n ng=(\d+)$", netlist, re.MULTILINE)
    assert sorted(sizes) == [("MN0", "840", "2"), ("MN1", "840", "2"), ("MP0", "600", "2"), ("MP1", "600", "2")]


@pytest.mark.parametrize("n_width, p_width, count", [
    (0.74, 0.42, 1), (0.745, 0.42, 2), (0.42, 1.12, 1), (0.42, 1.125, 2), (1.5, 1.125, 3), (0.745, 2.25, 3),
])
def test_finger_count_follows_the_wider_need(table, n_width, p_width, count):
    assert Folder.from_rules(table).fingers(n_width, p_width) == count


def test_pair_of_unequal_finger_counts_fails():
    nmos = Transistor("MN0", "n", "Y", "A", GROUND, 0.84, fingers=2)
    pmos = Transistor("MP0", "p", "Y", "A", POWER, 0.565)

    with pytest.raises(CircuitError, match="MN0 and MP0 of stage odd fold into different finger counts"):
        Stage("odd", [(nmos, pmos)]).finger_pairs()


def test_folded_nand2_is_one_shared_trail(table, frame, build):
    stage = build.nand2("g", "A", "B", "Y", drive=1)
    cell = Cell("nand", ["Y"], ["A", "B"], [stage])
    placement = place.place(frame, cell)

    assert place.internal_nets(cell) == set()
    assert len(placement.gates) == 4
    assert distances(placement) == [contacted_pitch(table)] * 3
    assert Counter(gate.nmos.name for gate in placement.gates) == {"MN0": 2, "MN1": 2}
    assert Counter(gate.pmos.name for gate in placement.gates) == {"MP0": 2, "MP1": 2}
    assert all(gate.nmos.gate == gate.pmos.gate for gate in placement.gates)
    for kind in ("n", "p"):
        [run] = placement.runs[kind]
        assert len(run.contacts) == len(placement.gates) + 1
        for gate, (left, right) in zip(placement.gates, strip_nets(placement, kind)):
            transistor = gate.nmos if kind == "n" else gate.pmos
            assert sorted((left, right)) == sorted(transistor.terminals)


def test_folded_nand2_draws(frame, build):
    cell = Cell("nand", ["Y"], ["A", "B"], [build.nand2("g", "A", "B", "Y", drive=1)])
    placement = place.place(frame, cell)

    for kind in ("n", "p"):
        [run] = placement.runs[kind]
        drawn = device.draw(frame, run)
        assert len(drawn.contacts) + sum(net in (GROUND, POWER) for net in run.contacts.values()) == 5


# room at stage boundaries
def spaced_cell(build, spacing):
    """Three stages whose facing diffusions never share a net, so each boundary breaks."""
    stages = [
        build.inverter("sel", "E", "EN", drive=1),
        build.mux2("mux", "D", "R", "E", "EN", "y", drive=1),
        build.inverter("out", "y", "Y", drive=1),
    ]
    return Cell("spaced", ["Y"], ["D", "E", "R"], stages, spacing=spacing)


def boundary_slots(placement):
    return [index for index, (before, after) in enumerate(zip(placement.gates, placement.gates[1:]))
            if before.stage != after.stage]


def test_spacing_zero_distances(table, frame, build):
    placement = place.place(frame, spaced_cell(build, [0, 0]))

    assert broken_pitch(table) == 1020
    assert boundary_slots(placement) == [0, 2]
    assert distances(placement) == [broken_pitch(table), contacted_pitch(table), broken_pitch(table)]


@pytest.mark.parametrize("boundary, units", [(0, 1), (0, 3), (1, 1), (1, 3)])
def test_spacing_entry_adds_its_pitches(table, frame, build, boundary, units):
    base = distances(place.place(frame, spaced_cell(build, [0, 0])))
    spacing = [0, 0]
    spacing[boundary] = units
    placement = place.place(frame, spaced_cell(build, spacing))

    expected = list(base)
    expected[boundary_slots(placement)[boundary]] += units * contacted_pitch(table)
    assert distances(placement) == expected


def test_spacing_entries_add_up_independently(table, frame, build):
    base = distances(place.place(frame, spaced_cell(build, [0, 0])))
    placement = place.place(frame, spaced_cell(build, [0, 0]), spacing=[2, 1])

    assert distances(placement) == [base[0] + 2 * contacted_pitch(table), base[1],
                                    base[2] + contacted_pitch(table)]


@pytest.mark.parametrize("units", [1, 2])
def test_spacing_at_a_shared_diffusion_adds_its_pitches(table, frame, build, units):
    def cell(spacing):
        stages = [build.inverter("first", "A", "x", drive=1), build.inverter("second", "x", "Y", drive=1)]
        return Cell("shared", ["Y"], ["A"], stages, spacing=spacing)

    assert distances(place.place(frame, cell([0]))) == [contacted_pitch(table)]
    placement = place.place(frame, cell([units]))
    assert distances(placement) == [(units + 1) * contacted_pitch(table)]


# spacing lists that must fail
@pytest.mark.parametrize("spacing", [[0, 0, 0], [0]])
def test_spacing_of_wrong_length_fails(frame, build, spacing):
    message = f"spaced has 3 stages, so its spacing needs 2 entries, not {len(spacing)}"

    with pytest.raises(CircuitError, match=message):
        spaced_cell(build, spacing)
    cell = spaced_cell(build, [0, 0])
    with pytest.raises(CircuitError, match=message):
        place.place(frame, cell, spacing=spacing)


@pytest.mark.parametrize("entry", [-1, 0.5, 1.0, True, "1", None])
def test_spacing_entry_must_be_a_whole_number(build, entry):
    with pytest.raises(CircuitError, match=f"spacing entry {re.escape(repr(entry))}"):
        spaced_cell(build, [0, entry])


@pytest.mark.parametrize("entry", [-1, 0.5])
def test_spacing_override_entry_must_be_a_whole_number(frame, build, entry):
    cell = spaced_cell(build, [0, 0])

    with pytest.raises(CircuitError, match="spacing entry"):
        place.place(frame, cell, spacing=[0, entry])


# nets that need no contact
def series_cell(*extra):
    stage = Stage("stack", [
        pair(("Y", "A", "k"), ("Y", "A", POWER), name="0"),
        pair(("k", "B", GROUND), ("Y", "B", POWER), name="1"),
    ])
    stages = [stage] + [Stage(f"extra{index}", [item]) for index, item in enumerate(extra)]
    return Cell("series", ["Y"], ["A", "B", "C"], stages)


def test_series_node_is_internal():
    assert place.internal_nets(series_cell()) == {"k"}


def test_third_diffusion_makes_a_net_external():
    extra = pair(("k", "C", GROUND), ("z", "C", POWER), name="2")

    assert place.internal_nets(series_cell(extra)) == set()


def test_gate_makes_a_net_external():
    extra = pair(("z", "k", GROUND), ("z", "k", POWER), name="2")

    assert "k" not in place.internal_nets(series_cell(extra))


def test_single_diffusion_is_not_internal():
    extra = pair(("w", "C", GROUND), ("z", "C", POWER), name="2")

    assert "w" not in place.internal_nets(series_cell(extra))


def test_port_is_not_internal():
    cell = series_cell()
    cell.outputs.append("k")

    assert place.internal_nets(cell) == set()


def test_folded_fingers_count_as_diffusions(build):
    cell = Cell("nand", ["Y"], ["A", "B"], [build.nand2("g", "A", "B", "Y", drive=1)])
    plain = Cell("nand", ["Y"], ["A", "B"], [StageBuilder(build.sizer).nand2("g", "A", "B", "Y", drive=1)])

    assert place.internal_nets(plain) == {"g_n"}
    assert place.internal_nets(cell) == set()


# slot kinds
def columns(near_n="k", near_p="j", far_n="k", far_p="j"):
    return Column(0, "a", near_n, "b", near_p), Column(0, far_n, "c", far_p, "d")


def slot_pairs(n_widths=(0.42, 0.42), p_widths=(0.565, 0.565)):
    return ([pair(("a", "A", "k"), ("b", "A", "j"), n_widths[0], p_widths[0])],
            [pair(("k", "B", "c"), ("j", "B", "d"), n_widths[1], p_widths[1])])


@pytest.mark.parametrize("side", ["n", "p"])
def test_facing_nets_that_differ_break(side):
    left, right = columns(far_n="m") if side == "n" else columns(far_p="m")
    other = "p" if side == "n" else "n"

    kinds = place.slot_kinds(left, right, *slot_pairs(), internal=set(), room=0)
    assert kinds == {side: "break", other: "contact"}


def test_internal_net_between_equal_fingers_is_padded():
    kinds = place.slot_kinds(*columns(), *slot_pairs(), internal={"k", "j"}, room=0)

    assert kinds == {"n": "padded", "p": "padded"}


@pytest.mark.parametrize("n_widths", [(0.42, 0.74), (0.74, 0.42)])
def test_internal_net_between_unequal_fingers_is_contacted(n_widths):
    kinds = place.slot_kinds(*columns(), *slot_pairs(n_widths=n_widths), internal={"k", "j"}, room=0)

    assert kinds == {"n": "contact", "p": "padded"}


def test_shared_net_with_room_breaks():
    kinds = place.slot_kinds(*columns(), *slot_pairs(), internal={"k", "j"}, room=1)

    assert kinds == {"n": "break", "p": "break"}


@pytest.mark.parametrize("kinds, width", [
    ({"n": "break", "p": "contact"}, 890), ({"n": "contact", "p": "break"}, 890),
    ({"n": "padded", "p": "contact"}, 380), ({"n": "contact", "p": "padded"}, 380),
])
def test_slot_takes_the_wider_side(table, frame, kinds, width):
    assert broken_pitch(table) - nm(table["Gat.a"]) == 890
    assert contacted_pitch(table) - nm(table["Gat.a"]) == 380
    assert place.slot(frame, kinds, 0) == width
    assert place.slot(frame, kinds, 2, natural=width) == width + 2 * contacted_pitch(table)


def test_padded_slot_in_a_placed_stage(table, frame):
    padded = max(table["Gat.b"], table["Cnt.a"] / 2 + table["Cnt.d"] + table["Gat.b"] - table["Gat.a"] / 2)
    stage = Stage("stack", [
        pair(("Y", "A", "k"), (POWER, "A", "j"), name="0"),
        pair(("k", "B", GROUND), ("j", "B", "Y"), name="1"),
    ])
    placement = place.place(frame, Cell("stack", ["Y"], ["A", "B"], [stage]))

    assert distances(placement) == [nm(table["Gat.a"] + padded)] == [395]
    middle = (placement.gates[0].x + placement.gates[1].x) // 2
    for kind in ("n", "p"):
        [run] = placement.runs[kind]
        assert len(run.contacts) == 2
        assert all(abs(x - middle) > contacted_pitch(table) // 2 for x in run.contacts)

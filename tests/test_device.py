"""Drawn diffusion runs against arithmetic on the rule values."""

import dataclasses
from itertools import product

import pytest

from sg13seq.circuits import GROUND, POWER, Cell, Folder, Sizer, Stage, StageBuilder, Transistor
from sg13seq.layout import device, place
from sg13seq.layout.device import Finger, Run
from sg13seq.layout.template import Frame

FIRST_GATE = 1000
# Gat.a + 2 Cnt.f + Cnt.a
PITCH = 510


def nm(length):
    return round(length * 1000)


def contacted_pitch(table):
    return table["Gat.a"] + 2 * table["Cnt.f"] + table["Cnt.a"]


def end_width(table):
    return table["Cnt.f"] + table["Cnt.a"] + table["Cnt.c"]


def rows(table):
    """Routing rows from the rails, half a Metal1 pitch apart."""
    first = table.template["rail_width"] / 2 + table["M1.e"] + table["M1.a"] / 2
    step = (table["M1.a"] + table["M1.b"]) / 2
    top = table.template["cell_height"] - first
    count = int((top - first) / step + 1e-9) + 1
    return [nm(first + index * step) for index in range(count)]


def two_fingers(table, frame, kind, widths, pitch, nets=("a", "b", "c"), align="outer"):
    """Two fingers at one edge of their strip, pitch apart, with contacts at both ends
    and midway."""
    half = nm(table["Gat.a"]) // 2
    reach = nm(table["Cnt.f"] + table["Cnt.a"] / 2)
    end = nm(end_width(table))
    xs = (FIRST_GATE, FIRST_GATE + pitch)
    fingers = []
    for index, (x, width) in enumerate(zip(xs, widths)):
        low, high = frame.extent(kind, width, align)
        fingers.append(Finger(x, low, high, f"G{index}", f"M{kind.upper()}{index}"))
    contacts = {xs[0] - half - reach: nets[0], (xs[0] + xs[1]) // 2: nets[1], xs[1] + half + reach: nets[2]}
    return Run(kind, fingers, xs[0] - half - end, xs[1] + half + end, contacts)


def finger_piece(drawn, finger):
    [piece] = [rect for rect in drawn.activ if rect.y0 == finger.low and rect.y1 == finger.high
               and rect.x0 < finger.x < rect.x1]
    return piece


# pitches
def test_slot_widths(table, frame):
    contact = 2 * table["Cnt.f"] + table["Cnt.a"]
    padded = max(table["Gat.b"], table["Cnt.a"] / 2 + table["Cnt.d"] + table["Gat.b"] - table["Gat.a"] / 2)
    gap = 2 * end_width(table) + table["Act.b"]

    assert contact == pytest.approx(0.38)
    assert padded == pytest.approx(0.265)
    assert gap == pytest.approx(0.89)
    assert device.slot_width(frame, "contact") == nm(contact)
    assert device.slot_width(frame, "padded") == nm(padded)
    assert device.slot_width(frame, "internal") == nm(table["Gat.b"])
    assert device.slot_width(frame, "break") == nm(gap)
    assert device.end_width(frame) == nm(end_width(table)) == 340


def test_contacted_pitch(table, frame):
    assert nm(contacted_pitch(table)) == PITCH
    assert device.contacted_pitch(frame) == PITCH


def test_unknown_slot_kind_fails(frame):
    with pytest.raises(ValueError, match="unknown diffusion kind 'wide'"):
        device.slot_width(frame, "wide")


@pytest.mark.parametrize("psd_past_side, margin", [(0.07, 110), (0.10, 105)])
def test_edge_margin_takes_the_larger_need(table, psd_past_side, margin):
    template = dict(table.template, psd_past_side=psd_past_side)
    frame = Frame(dataclasses.replace(table, template=template))
    half_space = max(table["Act.b"], table["Gat.b"], table["M1.b"]) / 2
    psd = table["pSD.c"] - psd_past_side

    assert nm(max(half_space, psd)) == margin
    assert device.edge_margin(frame) == margin


def test_placed_two_finger_run(table, frame):
    build = StageBuilder(Sizer(table["grid"], ratio=2.7), Folder.from_rules(table))
    cell = Cell("mux", ["y"], ["D", "R", "E", "EN"], [build.mux2("mux", "D", "R", "E", "EN", "y", drive=1)])
    [run] = place.place(frame, cell).runs["n"]
    drawn = device.draw(frame, run)
    length = 2 * end_width(table) + 2 * table["Gat.a"] + (2 * table["Cnt.f"] + table["Cnt.a"])

    assert length == pytest.approx(1.32)
    assert max(rect.x1 for rect in drawn.activ) - min(rect.x0 for rect in drawn.activ) == nm(length)
    first, second = sorted(drawn.poly.values(), key=lambda rect: rect.x0)
    assert second.x0 - first.x0 == nm(contacted_pitch(table))

    # contacts Cnt.c inside the ends, Cnt.f from the gates
    left, middle, right = sorted(run.contacts)
    half = nm(table["Cnt.a"]) // 2
    assert left - half - run.left == nm(table["Cnt.c"])
    assert run.right - (right + half) == nm(table["Cnt.c"])
    assert middle - half - first.x1 == nm(table["Cnt.f"])
    assert second.x0 - (middle + half) == nm(table["Cnt.f"])


# gates
@pytest.mark.parametrize("kind, width", [("n", 420), ("p", 565)])
def test_gate_length_and_end_caps(table, frame, kind, width):
    run = two_fingers(table, frame, kind, (width, width), PITCH)
    drawn = device.draw(frame, run)

    for finger in run.fingers:
        poly = drawn.poly[finger.device]
        assert poly.width == nm(table["Gat.a"])
        assert poly.x0 + poly.width // 2 == finger.x
        assert finger.low - poly.y0 == nm(table["Gat.c"])
        assert poly.y1 - finger.high == nm(table["Gat.c"])


# contact spots
@pytest.mark.parametrize("kind, width, spots", [("n", 420, [690]), ("p", 565, [2900, 3070]),
                                                 ("n", 740, [690, 860, 1030])])
def test_contact_spots(table, frame, kind, width, spots):
    run = two_fingers(table, frame, kind, (width, width), PITCH)
    drawn = device.draw(frame, run)
    low, high = frame.extent(kind, width, "outer")
    reach = nm(table["Cnt.a"] / 2 + table["Cnt.c"])

    assert [y for y in rows(table) if low + reach <= y <= high - reach] == spots
    assert set(drawn.contacts) == set(run.contacts)
    for x, found in drawn.contacts.items():
        assert found == spots
        for y, piece in product(found, [rect for rect in drawn.activ if rect.x0 <= x <= rect.x1]):
            assert y - nm(table["Cnt.a"]) // 2 - piece.y0 >= nm(table["Cnt.c"])
            assert piece.y1 - (y + nm(table["Cnt.a"]) // 2) >= nm(table["Cnt.c"])


@pytest.mark.parametrize("shift, spots", [(0, [690]), (5, [])])
def test_contact_spot_limit(table, frame, shift, spots):
    reach = nm(table["Cnt.a"] / 2 + table["Cnt.c"])
    width = 2 * reach
    low = 690 - reach + shift
    half = nm(table["Gat.a"]) // 2
    end = nm(end_width(table))
    contact = FIRST_GATE + half + nm(table["Cnt.f"] + table["Cnt.a"] / 2)
    run = Run("n", [Finger(FIRST_GATE, low, low + width, "G0", "MN0")],
              FIRST_GATE - half - end, FIRST_GATE + half + end, {contact: "a"})

    assert frame.contact_spots(low, low + width) == spots
    if spots:
        assert list(device.draw(frame, run).contacts.values()) == [spots]
    else:
        with pytest.raises(ValueError, match="no contact fits"):
            device.draw(frame, run)


def test_step_contact_takes_the_narrower_rows(table, frame):
    run = two_fingers(table, frame, "n", (740, 420), PITCH)
    drawn = device.draw(frame, run)
    left, middle, right = sorted(run.contacts)

    assert drawn.contacts[left] == [690, 860, 1030]
    assert drawn.contacts[middle] == [690]
    assert drawn.contacts[right] == [690]


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("align", ["inner", "outer"])
def test_narrowest_finger_takes_a_contact(table, frame, kind, align):
    width = nm(table["Cnt.a"] + 2 * table["Cnt.c"])
    low, high = frame.extent(kind, width, align)
    reach = nm(table["Cnt.a"] / 2 + table["Cnt.c"])

    assert width == 300
    assert high - low == width
    assert [y for y in rows(table) if low + reach <= y <= high - reach] == [(low + high) // 2]
    drawn = device.draw(frame, two_fingers(table, frame, kind, (width, width), PITCH, align=align))
    assert all(spots == [(low + high) // 2] for spots in drawn.contacts.values())


def test_contact_off_the_run_fails(table, frame):
    run = two_fingers(table, frame, "n", (420, 420), PITCH)
    run.contacts[run.left - 100] = "a"

    with pytest.raises(ValueError, match="lies off the run"):
        device.draw(frame, run)


# supply necks
def clearance(first, second):
    return max(first.x0 - second.x1, second.x0 - first.x1)


def neck_of(drawn, run):
    fingers = {(finger.low, finger.high) for finger in run.fingers}
    return [rect for rect in drawn.activ if (rect.y0, rect.y1) not in fingers]


@pytest.mark.parametrize("where", [0, 1, 2])
@pytest.mark.parametrize("kind, supply", [("n", GROUND), ("p", POWER)])
def test_supply_neck(table, frame, kind, supply, where):
    nets = ["a", "b", "c"]
    nets[where] = supply
    run = two_fingers(table, frame, kind, (420, 420), PITCH, nets)
    drawn = device.draw(frame, run)
    x = sorted(run.contacts)[where]
    [neck] = neck_of(drawn, run)
    tap = nm(frame.rules.template["tap_activ_half"])

    assert neck.width == nm(2 * table["Cnt.f"] + table["Cnt.a"] - 2 * table["Gat.d"]) == 240
    assert neck.x0 + neck.width // 2 == x
    assert min(clearance(neck, poly) for poly in drawn.poly.values()) == nm(table["Gat.d"])
    assert run.left <= neck.x0 and neck.x1 <= run.right
    low, high = frame.extent(kind, 420, "outer")
    if kind == "n":
        assert (neck.y0, neck.y1) == (-tap, low)
    else:
        assert (neck.y0, neck.y1) == (high, frame.height + tap)
    assert x not in drawn.contacts
    assert len(drawn.contacts) == 2


def test_supply_without_neck_takes_a_contact(table, frame):
    run = two_fingers(table, frame, "n", (420, 420), PITCH, ("a", GROUND, "c"))
    drawn = device.draw(frame, run, supplies=())

    assert neck_of(drawn, run) == []
    assert drawn.contacts[sorted(run.contacts)[1]] == [690]


@pytest.mark.parametrize("kind, supply", [("n", POWER), ("p", GROUND)])
def test_other_supply_fails(table, frame, kind, supply):
    run = two_fingers(table, frame, kind, (420, 420), PITCH, ("a", supply, "c"))

    with pytest.raises(ValueError, match="can't reach its rail"):
        device.draw(frame, run)


# drain extension at a step
def extension_limit(table):
    """Gate pitch at which the wider finger's Activ, Act.c past its gate, ends Gat.d
    short of the narrower finger's gate."""
    return nm(table["Gat.a"] / 2 + table["Act.c"] + table["Gat.d"] + table["Gat.a"] / 2)


@pytest.mark.parametrize("widths", [(740, 420), (420, 740)])
def test_wider_finger_keeps_its_drain_extension(table, frame, widths):
    run = two_fingers(table, frame, "n", widths, PITCH)
    drawn = device.draw(frame, run)
    wide, narrow = sorted(run.fingers, key=lambda finger: -finger.width)
    wide_piece, narrow_piece = finger_piece(drawn, wide), finger_piece(drawn, narrow)
    gate = drawn.poly[wide.device]
    middle = sorted(run.contacts)[1]

    if wide.x < narrow.x:
        assert wide_piece.x1 - gate.x1 == nm(table["Act.c"])
        assert narrow_piece.x0 == middle
    else:
        assert gate.x0 - wide_piece.x0 == nm(table["Act.c"])
        assert narrow_piece.x1 == middle


def test_equal_fingers_meet_midway(table, frame):
    run = two_fingers(table, frame, "n", (420, 420), PITCH)
    first, second = device.draw(frame, run).activ

    assert first.x1 == second.x0 == sorted(run.contacts)[1]


@pytest.mark.parametrize("widths", [(740, 420), (420, 740)])
def test_step_at_the_extension_limit(table, frame, widths):
    pitch = extension_limit(table)
    assert pitch == 430

    drawn = device.draw(frame, two_fingers(table, frame, "n", widths, pitch))
    wide = max(drawn.activ, key=lambda rect: rect.height)
    narrow_gate = min(drawn.poly.values(), key=lambda rect: rect.height)
    assert clearance(wide, narrow_gate) == nm(table["Gat.d"])

    with pytest.raises(ValueError, match="too close for its drain extension"):
        device.draw(frame, two_fingers(table, frame, "n", widths, pitch - frame.grid))


# finger widths
@pytest.mark.parametrize("kind", ["n", "p"])
def test_widest_finger_fits_its_strip(table, frame, kind):
    strip = nm(table.template[f"{kind}_strip_height"])

    low, high = frame.extent(kind, strip, "outer")
    assert high - low == strip
    with pytest.raises(ValueError, match="does not fit"):
        frame.extent(kind, strip + frame.grid, "outer")


@pytest.mark.parametrize("kind", ["n", "p"])
def test_unfolded_device_wider_than_its_strip_fails(table, frame, kind):
    width = {"n": 0.42, "p": 0.42}
    width[kind] = round(table.template[f"{kind}_strip_height"] + table["grid"], 6)
    nmos = Transistor("MN0", "n", "Y", "A", GROUND, width["n"])
    pmos = Transistor("MP0", "p", "Y", "A", POWER, width["p"])
    cell = Cell("wide", ["Y"], ["A"], [Stage("wide", [(nmos, pmos)])])

    with pytest.raises(ValueError, match=f"a {kind.upper()} finger of .* does not fit"):
        place.place(frame, cell)


def test_empty_run_fails(frame):
    with pytest.raises(ValueError, match="at least one finger"):
        device.draw(frame, Run("n", [], 0, 1000))

"""Checks of the diffusion strip against hand calculations from the rule values."""

import pytest

from sg13seq import rules
from sg13seq.layout import device
from sg13seq.layout.device import contact_rows, contacted_pitch, series_strip
from sg13seq.layout.template import Frame


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def frame(table):
    return Frame(table, ratio=1.35)


def um(length):
    return length / 1000


def activ_extent(strip):
    return min(rect.x0 for rect in strip.activ), max(rect.x1 for rect in strip.activ)


def finger_centres(strip):
    return sorted((rect.x0 + rect.x1) / 2 for rect in strip.poly.values())


# Activ length and gate pitch
def test_two_finger_strip_length(frame, table):
    strip = series_strip(frame, "n", [420, 420], [True])
    left, right = activ_extent(strip)

    act_b, gat_a = table["Act.b"], table["Gat.a"]
    cnt_a, cnt_c, cnt_f = table["Cnt.a"], table["Cnt.c"], table["Cnt.f"]
    margin = act_b / 2
    length = 2 * (cnt_c + cnt_a + cnt_f) + 2 * gat_a + (2 * cnt_f + cnt_a)

    assert length == pytest.approx(1.32)
    assert um(left) == pytest.approx(margin)
    assert um(right - left) == pytest.approx(length)
    assert um(right) == pytest.approx(margin + length)


def test_contacted_gate_pitch(frame, table):
    strip = series_strip(frame, "n", [420, 420], [True])

    gat_a, cnt_a, cnt_f = table["Gat.a"], table["Cnt.a"], table["Cnt.f"]
    pitch = gat_a + 2 * cnt_f + cnt_a

    assert pitch == pytest.approx(0.51)
    assert um(contacted_pitch(frame)) == pytest.approx(pitch)
    first, second = finger_centres(strip)
    assert um(second - first) == pytest.approx(pitch)


def test_three_finger_strip_length(frame, table):
    strip = series_strip(frame, "p", [565, 565, 565], [True, False])
    left, right = activ_extent(strip)

    gat_a, gat_b = table["Gat.a"], table["Gat.b"]
    cnt_a, cnt_c, cnt_f = table["Cnt.a"], table["Cnt.c"], table["Cnt.f"]
    length = 2 * (cnt_c + cnt_a + cnt_f) + 3 * gat_a + (2 * cnt_f + cnt_a) + gat_b

    assert um(right - left) == pytest.approx(length)


def test_gate_length_and_end_caps(frame, table):
    strip = series_strip(frame, "n", [420], [])
    [finger] = strip.poly.values()
    [activ] = strip.activ

    assert um(finger.width) == pytest.approx(table["Gat.a"])
    assert um(activ.y0 - finger.y0) == pytest.approx(table["Gat.c"])
    assert um(finger.y1 - activ.y1) == pytest.approx(table["Gat.c"])


def test_activ_is_continuous(frame):
    strip = series_strip(frame, "n", [735, 420, 600], [True, False])

    for before, after in zip(strip.activ, strip.activ[1:]):
        assert before.x1 == after.x0


# diffusion between two fingers
def test_uncontacted_diffusion_spacing(frame, table):
    strip = series_strip(frame, "n", [420, 420], [False])
    first, second = sorted(strip.poly.values(), key=lambda rect: rect.x0)

    assert um(second.x0 - first.x1) == pytest.approx(table["Gat.b"])
    assert len(strip.contacts) == 2


def test_contacted_diffusion_clearance(frame, table):
    strip = series_strip(frame, "n", [420, 420], [True])
    first, second = sorted(strip.poly.values(), key=lambda rect: rect.x0)
    [middle] = [stack for x, stack in strip.contacts.items() if first.x1 < x < second.x0]

    for contact in middle:
        assert um(contact.x0 - first.x1) == pytest.approx(table["Cnt.f"])
        assert um(second.x0 - contact.x1) == pytest.approx(table["Cnt.f"])


def test_end_contacts_inside_activ(frame, table):
    strip = series_strip(frame, "n", [420, 420], [True])
    left, right = activ_extent(strip)
    columns = sorted(strip.contacts)

    assert um(strip.contacts[columns[0]][0].x0 - left) == pytest.approx(table["Cnt.c"])
    assert um(right - strip.contacts[columns[-1]][0].x1) == pytest.approx(table["Cnt.c"])


# finger width limits
def test_finger_wider_than_strip_fails(frame):
    with pytest.raises(ValueError, match="does not fit"):
        series_strip(frame, "n", [420, frame.n_width_max + frame.grid], [True])
    with pytest.raises(ValueError, match="does not fit"):
        series_strip(frame, "p", [frame.p_width_max + frame.grid], [])


def test_widest_finger_fits(frame):
    series_strip(frame, "n", [frame.n_width_max], [])
    series_strip(frame, "p", [frame.p_width_max], [])


def test_contacted_flags_must_match_fingers(frame):
    with pytest.raises(ValueError):
        series_strip(frame, "n", [420, 420], [])


def test_empty_strip_fails(frame):
    with pytest.raises(ValueError):
        device.strip(frame, "n", [], [], 0, 1000)


# contact stacks
@pytest.mark.parametrize("width, count", [(420, 1), (735, 2)])
def test_contact_count(frame, table, width, count):
    cnt_a, cnt_b, cnt_c = table["Cnt.a"], table["Cnt.b"], table["Cnt.c"]
    fits = int((um(width) - 2 * cnt_c + cnt_b) / (cnt_a + cnt_b) + 1e-9)

    assert fits == count
    assert len(contact_rows(frame, "n", width)) == count
    strip = series_strip(frame, "n", [width], [])
    assert all(len(stack) == count for stack in strip.contacts.values())


def test_contact_stack_spacing(frame, table):
    strip = series_strip(frame, "n", [735], [])
    [activ] = strip.activ

    for stack in strip.contacts.values():
        ordered = sorted(stack, key=lambda rect: rect.y0)
        for contact in ordered:
            assert um(contact.width) == pytest.approx(table["Cnt.a"])
            assert um(contact.y0 - activ.y0) >= table["Cnt.c"] - 1e-9
            assert um(activ.y1 - contact.y1) >= table["Cnt.c"] - 1e-9
        for below, above in zip(ordered, ordered[1:]):
            assert um(above.y0 - below.y1) >= table["Cnt.b"] - 1e-9


def test_narrow_side_sets_shared_stack(frame):
    strip = series_strip(frame, "n", [735, 420], [True])
    columns = sorted(strip.contacts)

    assert [len(strip.contacts[x]) for x in columns] == [2, 1, 1]


# pSD over the P strip
def test_p_strip_psd_enclosure(frame, table):
    strip = series_strip(frame, "p", [565, 565], [True])
    left, right = activ_extent(strip)
    [psd] = strip.psd

    assert um(left - psd.x0) == pytest.approx(table["pSD.c"])
    assert um(psd.x1 - right) == pytest.approx(table["pSD.c"])
    for activ in strip.activ:
        assert psd.y0 < activ.y0 and activ.y1 < psd.y1


def test_n_strip_has_no_psd(frame):
    assert series_strip(frame, "n", [420, 420], [True]).psd == []

"""LEF ports: a pin's Metal1 within the side band is written as obstruction."""

import re
from dataclasses import dataclass, field

import pytest

from sg13seq import lef
from sg13seq.layout.template import Rect

BAND = 235


@dataclass
class Cell:
    name: str = "sg13seq_test_1"
    inputs: list = field(default_factory=lambda: ["A"])
    outputs: list = field(default_factory=lambda: ["Y"])

    @property
    def ports(self):
        return self.outputs + self.inputs + ["VDD", "VSS"]


@dataclass
class Layout:
    width: int
    shapes: dict
    height: int = 3780


def abstract(metal1, width=2000):
    layout = Layout(width, {"Metal1": metal1 + [(Rect(0, -220, width, 220), "VSS"),
                                                 (Rect(0, 3560, width, 4000), "VDD")]})
    return lef.text(Cell(), layout, "test", BAND)


def pin_rects(text, pin):
    body = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", text, re.S).group(1)
    return [tuple(map(float, found)) for found in re.findall(r"RECT ([\d.-]+) ([\d.-]+) ([\d.-]+) ([\d.-]+)", body)]


def obstruction(text):
    body = text.split("  OBS\n")[1]
    return [tuple(map(float, found)) for found in re.findall(r"RECT ([\d.-]+) ([\d.-]+) ([\d.-]+) ([\d.-]+)", body)]


def test_band_is_half_m1b_and_half_a_via_landing():
    # 0.18 / 2 + (0.19 + 2 * 0.05) / 2 = 0.235 um
    assert lef.side_band({"M1.b": 180, "V1.a": 190, "V1.c1": 50}) == 235


def test_pin_crossing_the_left_band_is_cut_there():
    text = abstract([(Rect(115, 1970, 1665, 2130), "A"), (Rect(800, 1000, 1000, 1200), "Y")])
    assert pin_rects(text, "A") == [(0.235, 1.97, 1.665, 2.13)]
    assert (0.115, 1.97, 0.235, 2.13) in obstruction(text)


def test_pin_crossing_the_right_band_is_cut_there():
    text = abstract([(Rect(1200, 1120, 1890, 1280), "Y"), (Rect(800, 1000, 1000, 1200), "A")])
    assert pin_rects(text, "Y") == [(1.2, 1.12, 1.765, 1.28)]
    assert (1.765, 1.12, 1.89, 1.28) in obstruction(text)


@pytest.mark.parametrize("x0, port", [(BAND, True), (BAND - 1, True), (BAND + 1, True)])
def test_pin_just_either_side_of_the_band_edge(x0, port):
    text = abstract([(Rect(x0, 1970, 900, 2130), "A"), (Rect(800, 1000, 1000, 1200), "Y")])
    assert pin_rects(text, "A")[0][0] == max(x0, BAND) / 1000
    assert any(rect[0] == x0 / 1000 for rect in obstruction(text)) == (x0 < BAND)


def test_supplies_keep_their_whole_rails():
    text = abstract([(Rect(300, 1970, 900, 2130), "A"), (Rect(800, 1000, 1000, 1200), "Y")])
    assert pin_rects(text, "VSS") == [(0.0, -0.22, 2.0, 0.22)]


def test_pin_wholly_in_the_band_fails():
    with pytest.raises(ValueError, match="pin A of sg13seq_test_1 has no Metal1 outside the side band"):
        abstract([(Rect(115, 1970, 230, 2130), "A"), (Rect(800, 1000, 1000, 1200), "Y")])


def test_split_keeps_the_area():
    rects = [Rect(100, 0, 1900, 160), Rect(1000, 0, 1100, 500)]
    inside, outside = lef._split(rects, BAND, 2000 - BAND)
    area = sum((r.x1 - r.x0) * (r.y1 - r.y0) for r in inside + outside)
    assert area == sum((r.x1 - r.x0) * (r.y1 - r.y0) for r in rects)
    assert outside == [Rect(100, 0, BAND, 160), Rect(2000 - BAND, 0, 1900, 160)]

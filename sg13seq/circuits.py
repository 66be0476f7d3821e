"""Transistor-level descriptions of the sg13seq cells.

A cell is a list of stages in signal order, and a stage is a list of complementary
pairs: each NMOS of the pull-down side is paired with the PMOS that the layout puts
in the same gate column. A static gate pairs devices of the same input, while a
transmission gate or a clocked inverter pairs the two clock phases.
"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICES_FILE = ROOT / "tech" / "devices.toml"

POWER = "VDD"
GROUND = "VSS"

# Smallest device width that the kit's flops use; one contact fits with room to spare.
UNIT_WIDTH = 0.42


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float

    @property
    def terminals(self):
        return (self.drain, self.source)


@dataclass
class Stage:
    name: str
    pairs: list

    def transistors(self):
        for nmos, pmos in self.pairs:
            yield nmos
            yield pmos


@dataclass
class Cell:
    name: str
    outputs: list
    inputs: list
    stages: list
    function: dict = field(default_factory=dict)
    # Routing room at each boundary between stages, in half contacted gate pitches.
    # The generator's fit command finds the smallest that routes.
    spacing: list = field(default_factory=list)

    @property
    def ports(self):
        return self.outputs + self.inputs + [POWER, GROUND]

    def transistors(self):
        for stage in self.stages:
            yield from stage.transistors()

    def nets(self):
        names = set()
        for device in self.transistors():
            names.update((device.drain, device.gate, device.source))
        return names


def mobility_ratio(path=DEVICES_FILE):
    table = tomllib.loads(Path(path).read_text())
    return table["typ_1p20V_25C"]["mobility_ratio"]


class Sizer:
    """First-order sizing: kn = 2 kp per device, and a series stack of m devices
    made m times wider so that the gate matches an inverter of the same drive."""

    def __init__(self, grid, ratio=None):
        self.grid = grid
        self.ratio = mobility_ratio() if ratio is None else ratio

    def _round(self, width):
        steps = round(width / self.grid + 1e-6)
        return max(UNIT_WIDTH, round(steps * self.grid, 6))

    def nmos(self, drive, depth=1):
        return self._round(drive * depth * UNIT_WIDTH)

    def pmos(self, drive, depth=1):
        return self._round(drive * depth * UNIT_WIDTH * self.ratio / 2)


class StageBuilder:
    """Stage constructors, numbering the devices of one cell as the CDL lists them."""

    def __init__(self, sizer):
        self.sizer = sizer
        self.count = {"n": 0, "p": 0}

    def _device(self, kind, drain, gate, source, width):
        name = f"M{kind.upper()}{self.count[kind]}"
        self.count[kind] += 1
        return Transistor(name, kind, drain, gate, source, width)

    def _pair(self, n_terminals, p_terminals, n_width, p_width):
        nmos = self._device("n", n_terminals[0], n_terminals[1], n_terminals[2], n_width)
        pmos = self._device("p", p_terminals[0], p_terminals[1], p_terminals[2], p_width)
        return (nmos, pmos)

    def inverter(self, name, a, y, drive):
        wn, wp = self.sizer.nmos(drive), self.sizer.pmos(drive)
        return Stage(name, [self._pair((y, a, GROUND), (y, a, POWER), wn, wp)])

    def nand2(self, name, a, b, y, drive):
        wn, wp = self.sizer.nmos(drive, 2), self.sizer.pmos(drive)
        middle = f"{name}_n"
        return Stage(name, [
            self._pair((y, a, middle), (y, a, POWER), wn, wp),
            self._pair((middle, b, GROUND), (y, b, POWER), wn, wp),
        ])

    def transmission_gate(self, name, a, y, n_gate, p_gate, drive):
        wn, wp = self.sizer.nmos(drive), self.sizer.pmos(drive)
        return Stage(name, [self._pair((y, n_gate, a), (y, p_gate, a), wn, wp)])

    def clocked_inverter(self, name, a, y, n_clock, p_clock, drive):
        wn, wp = self.sizer.nmos(drive, 2), self.sizer.pmos(drive, 2)
        n_middle, p_middle = f"{name}_n", f"{name}_p"
        return Stage(name, [
            self._pair((y, n_clock, n_middle), (y, p_clock, p_middle), wn, wp),
            self._pair((n_middle, a, GROUND), (p_middle, a, POWER), wn, wp),
        ])

    def clocked_nand2(self, name, a, b, y, n_clock, p_clock, drive):
        """Clocked NAND of a and b into y. Only the a branch is clocked, so b pulls y
        high at once and holds it in either clock phase."""
        wn, wp = self.sizer.nmos(drive, 3), self.sizer.pmos(drive, 2)
        n_upper, n_lower, p_middle = f"{name}_n1", f"{name}_n2", f"{name}_p"
        return Stage(name, [
            self._pair((y, n_clock, n_upper), (y, p_clock, p_middle), wn, wp),
            self._pair((n_upper, a, n_lower), (p_middle, a, POWER), wn, wp),
            self._pair((n_lower, b, GROUND), (y, b, POWER), wn, wp),
        ])


def dfsbp_1(sizer):
    build = StageBuilder(sizer)
    stages = [
        build.inverter("din", "D", "dn", drive=1),
        build.nand2("dgate", "dn", "SET_B", "db", drive=0.5),
        build.transmission_gate("mpass", "db", "m", n_gate="clkn", p_gate="clkp", drive=1),
        build.clocked_nand2("mkeep", "mb", "SET_B", "m", n_clock="clkp", p_clock="clkn",
                            drive=1 / 3),
        build.inverter("mdrive", "m", "mb", drive=1.75),
        build.inverter("clkinv", "CLK", "clkn", drive=1.75),
        build.inverter("clkbuf", "clkn", "clkp", drive=1.75),
        build.transmission_gate("spass", "mb", "s", n_gate="clkp", p_gate="clkn", drive=1),
        build.clocked_inverter("skeep", "sb", "s", n_clock="clkn", p_clock="clkp", drive=0.5),
        build.nand2("sgate", "s", "SET_B", "sb", drive=0.5),
        build.inverter("qdrive", "s", "Q", drive=1.75),
        build.inverter("qndrive", "sb", "Q_N", drive=1.75),
    ]
    return Cell(
        name="sg13seq_dfsbp_1",
        outputs=["Q", "Q_N"],
        inputs=["CLK", "D", "SET_B"],
        stages=stages,
        function={"clocked_on": "CLK", "next_state": "D", "preset": "!SET_B",
                  "Q": "IQ", "Q_N": "IQN"},
        spacing=[0, 2, 2, 1, 1, 2, 2, 2, 2, 0, 0],
    )


CELLS = {
    "sg13seq_dfsbp_1": dfsbp_1,
}


def cell(name, rules):
    if name not in CELLS:
        raise KeyError(f"no circuit description for {name!r}; known cells: {', '.join(sorted(CELLS))}")
    return CELLS[name](Sizer(rules["grid"]))

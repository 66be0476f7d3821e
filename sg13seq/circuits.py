"""Transistor-level descriptions of the sg13seq cells.

A cell is a list of stages in signal order, and a stage is a list of complementary
pairs: each NMOS is paired with the PMOS that the layout puts in the same gate column.
A static gate pairs the two devices of one input. A latch pairs its transmission
gate's N device with its keeper's clocked P device, which takes the same clock phase,
and the other way round, so that every column carries one net on both of its gates.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .paths import CELLS_FILE, ROOT

DEVICES_FILE = ROOT / "tech" / "devices.toml"

POWER = "VDD"
GROUND = "VSS"

# Smallest device width that the kit's flops use; one contact fits with room to spare.
UNIT_WIDTH = 0.42


class CircuitError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    fingers: int = 1

    @property
    def terminals(self):
        return (self.drain, self.source)

    @property
    def finger_width(self):
        return round(self.width / self.fingers, 6)


@dataclass
class Stage:
    name: str
    pairs: list

    def transistors(self):
        for nmos, pmos in self.pairs:
            yield nmos
            yield pmos

    def finger_pairs(self):
        """Each pair repeated once per finger, for the gate order search."""
        found = []
        for nmos, pmos in self.pairs:
            if nmos.fingers != pmos.fingers:
                raise CircuitError(f"{nmos.name} and {pmos.name} of stage {self.name} "
                                   "fold into different finger counts")
            found.extend([(nmos, pmos)] * nmos.fingers)
        return found


@dataclass
class Cell:
    name: str
    outputs: list
    inputs: list
    stages: list
    # Extra routing room at each boundary between stages, in contacted gate pitches.
    spacing: list = None

    def __post_init__(self):
        if self.spacing is None:
            self.spacing = [0] * (len(self.stages) - 1)
        check_spacing(self, self.spacing)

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


def check_spacing(cell, spacing):
    """Room at each stage boundary: one whole, non-negative number per boundary."""
    boundaries = len(cell.stages) - 1
    if len(spacing) != boundaries:
        raise CircuitError(f"{cell.name} has {len(cell.stages)} stages, so its spacing needs "
                           f"{boundaries} entries, not {len(spacing)}")
    for units in spacing:
        if isinstance(units, bool) or not isinstance(units, int) or units < 0:
            raise CircuitError(f"{cell.name} has a spacing entry {units!r}; "
                               "a whole number of contacted pitches is expected")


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


class Folder:
    """Folds a pair wider than its strips into parallel fingers of equal width. Both
    devices take the same finger count, and no finger is narrower than a contact needs."""

    def __init__(self, grid, n_strip, p_strip, narrowest):
        self.grid = grid
        self.strip = {"n": n_strip, "p": p_strip}
        self.narrowest = narrowest

    @classmethod
    def from_rules(cls, rules):
        narrowest = rules["Cnt.a"] + 2 * rules["Cnt.c"]
        return cls(rules["grid"], rules.template["n_strip_height"],
                   rules.template["p_strip_height"], narrowest)

    def _steps(self, width):
        return math.ceil(round(width / self.grid, 6) - 1e-9)

    def fingers(self, n_width, p_width):
        count = max(math.ceil(round(n_width / self.strip["n"], 6) - 1e-9),
                    math.ceil(round(p_width / self.strip["p"], 6) - 1e-9), 1)
        for kind, width in (("n", n_width), ("p", p_width)):
            if count > 1 and max(width / count, self.narrowest) > self.strip[kind] + 1e-9:
                raise CircuitError(f"a {kind.upper()} device of {width:.3f} um does not fold "
                                   f"into {count} fingers of the strip")
        return count

    def folded(self, width, count):
        """Total width of a device drawn as count fingers."""
        if count == 1:
            return width
        finger = max(self._steps(width / count) * self.grid, self.narrowest)
        return round(finger * count, 6)


class StageBuilder:
    """Stage constructors, numbering the devices of one cell as the CDL lists them."""

    def __init__(self, sizer, folder=None):
        self.sizer = sizer
        self.folder = folder
        self.count = {"n": 0, "p": 0}

    def _device(self, kind, drain, gate, source, width, fingers):
        name = f"M{kind.upper()}{self.count[kind]}"
        self.count[kind] += 1
        return Transistor(name, kind, drain, gate, source, width, fingers)

    def _pair(self, n_terminals, p_terminals, n_width, p_width):
        fingers = 1
        if self.folder is not None:
            fingers = self.folder.fingers(n_width, p_width)
            n_width = self.folder.folded(n_width, fingers)
            p_width = self.folder.folded(p_width, fingers)
        nmos = self._device("n", *n_terminals, n_width, fingers)
        pmos = self._device("p", *p_terminals, p_width, fingers)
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

    def nor2(self, name, a, b, y, drive):
        wn, wp = self.sizer.nmos(drive), self.sizer.pmos(drive, 2)
        middle = f"{name}_p"
        return Stage(name, [
            self._pair((y, a, GROUND), (y, a, middle), wn, wp),
            self._pair((y, b, GROUND), (middle, b, POWER), wn, wp),
        ])

    def transmission_gate(self, name, a, y, n_gate, p_gate, drive):
        wn, wp = self.sizer.nmos(drive), self.sizer.pmos(drive)
        return Stage(name, [self._pair((y, n_gate, a), (y, p_gate, a), wn, wp)])

    def mux2(self, name, one, zero, select, select_b, y, drive):
        """Two transmission gates into y: one passes while select is high, zero while
        it is low. Each column pairs the two gates' devices that share a select net."""
        wn, wp = self.sizer.nmos(drive), self.sizer.pmos(drive)
        return Stage(name, [
            self._pair((y, select, one), (y, select, zero), wn, wp),
            self._pair((y, select_b, zero), (y, select_b, one), wn, wp),
        ])

    def latch(self, name, data, node, feedback, on, off, drive, keeper_drive, control=None):
        """A transmission gate from data into node, open while on is high, and a keeper
        that drives node from feedback while it is shut: a clocked inverter, or with a
        control a clocked NAND whose unclocked pull-up lets control win in either phase.

        The keeper's data devices sit next to node and its clock devices next to the
        rails, which gives one gate order shared by both strips for the inverting keeper.
        """
        wn, wp = self.sizer.nmos(drive), self.sizer.pmos(drive)
        depth = 2 if control is None else 3
        kn = self.sizer.nmos(keeper_drive, depth)
        kp = self.sizer.pmos(keeper_drive, 2)
        n_stack, p_stack = f"{name}_n1", f"{name}_p"
        pairs = [
            self._pair((node, on, data), (p_stack, on, POWER), wn, kp),
        ]
        if control is None:
            pairs += [
                self._pair((n_stack, off, GROUND), (node, off, data), kn, wp),
                self._pair((node, feedback, n_stack), (node, feedback, p_stack), kn, kp),
            ]
        else:
            n_lower = f"{name}_n2"
            pairs += [
                self._pair((n_lower, off, GROUND), (node, off, data), kn, wp),
                self._pair((node, feedback, n_stack), (node, feedback, p_stack), kn, kp),
                self._pair((n_stack, control, n_lower), (node, control, POWER), kn,
                           self.sizer.pmos(keeper_drive)),
            ]
        return Stage(name, pairs)


# Keepers are the smallest devices the sizing allows, so that a writing gate always wins.
KEEPER = 1 / 3
OUTPUT = 1.75


def set_master(build):
    """The master of a flop with set, whose forward NAND drives mb high while SET_B is
    low, and the two clock inverters that follow it."""
    return [
        build.latch("master", "d1", "m", "mb", on="clkn", off="clkp", drive=1,
                    keeper_drive=KEEPER),
        build.nand2("mgate", "m", "SET_B", "mb", drive=0.875),
        build.inverter("clkinv", "CLK", "clkn", drive=OUTPUT),
        build.inverter("clkbuf", "clkn", "clkp", drive=OUTPUT),
    ]


def dfsbp_1(build):
    """D flop with active-low set.

    SET_B acts on the master's forward NAND and on the keeper of the slave node s, so
    set wins in either clock phase and never fights D, which needs no gate of its own.
    The slave has two nodes, s and t, each written by its own transmission gate from a
    driven master node, so that Q and Q_N are each one inverter from the slave.
    """
    stages = [
        build.inverter("din", "D", "d1", drive=1),
        *set_master(build),
        build.latch("slave", "mb", "s", "t", on="clkp", off="clkn", drive=1,
                    keeper_drive=KEEPER, control="SET_B"),
        build.inverter("mbuf", "mb", "mbb", drive=1),
        build.latch("slavet", "mbb", "t", "s", on="clkp", off="clkn", drive=1,
                    keeper_drive=KEEPER),
        build.inverter("qdrive", "t", "Q", drive=OUTPUT),
        build.inverter("qndrive", "s", "Q_N", drive=OUTPUT),
    ]
    return Cell(
        name="sg13seq_dfsbp_1",
        **pins("sg13seq_dfsbp_1"),
        stages=stages,
        spacing=[1, 0, 0, 3, 2, 0, 1, 1, 0],
    )


def edfrbp_1(build):
    """D flop with enable E and active-low reset.

    The enable mux chooses D or the flop's own state, taken from Q so that no mux
    diffusion loads a storage node. RESET_B gates the input stage, the master's keeper
    and the slave's storage NAND, as in the kit's flops with reset. The slave keeps the
    kit's one written node s: Q_N is one inverter from s, and Q a buffer of two."""
    stages = [
        build.inverter("einv", "E", "en", drive=1),
        build.mux2("emux", "D", "Q", "E", "en", "x", drive=1),
        build.nand2("dgate", "x", "RESET_B", "db", drive=0.875),
        build.latch("master", "db", "m", "mb", on="clkn", off="clkp", drive=1,
                    keeper_drive=KEEPER, control="RESET_B"),
        build.inverter("mdrive", "m", "mb", drive=OUTPUT),
        build.inverter("clkinv", "CLK", "clkn", drive=OUTPUT),
        build.inverter("clkbuf", "clkn", "clkp", drive=OUTPUT),
        build.latch("slave", "mb", "s", "sb", on="clkp", off="clkn", drive=1,
                    keeper_drive=KEEPER),
        build.nand2("sgate", "s", "RESET_B", "sb", drive=0.875),
        build.inverter("qndrive", "s", "Q_N", drive=OUTPUT),
        build.inverter("qbuf", "s", "sq", drive=1),
        build.inverter("qdrive", "sq", "Q", drive=OUTPUT),
    ]
    return Cell(
        name="sg13seq_edfrbp_1",
        **pins("sg13seq_edfrbp_1"),
        stages=stages,
        spacing=[0, 2, 2, 2, 2, 2, 1, 0, 0, 1, 0],
    )


def sdfsbp_1(build):
    """Scan flop with active-low set.

    SCE selects SCD over D in a mux of two transmission gates, and the input NOR both
    inverts the mux output and holds the master's input low while SET_B is asserted, so
    set never fights the data in either clock phase. SET_B also acts on the master's
    forward NAND and on the slave's keeper. The slave is the kit's single written node s:
    Q_N is one inverter from s, and Q one inverter from its keeper input sb."""
    stages = [
        build.inverter("sceinv", "SCE", "sceb", drive=1),
        build.mux2("smux", "SCD", "D", "SCE", "sceb", "x", drive=1),
        build.nor2("dgate", "x", "set", "d1", drive=0.875),
        build.inverter("setinv", "SET_B", "set", drive=1),
        *set_master(build),
        build.latch("slave", "mb", "s", "sb", on="clkp", off="clkn", drive=1,
                    keeper_drive=KEEPER, control="SET_B"),
        build.inverter("sinv", "s", "sb", drive=1),
        build.inverter("qdrive", "sb", "Q", drive=OUTPUT),
        build.inverter("qndrive", "s", "Q_N", drive=OUTPUT),
    ]
    return Cell(
        name="sg13seq_sdfsbp_1",
        **pins("sg13seq_sdfsbp_1"),
        stages=stages,
        spacing=[1, 1, 2, 1, 0, 2, 0, 0, 0, 0, 0],
    )


def pins(name, cells_file=CELLS_FILE):
    """A drawn cell's outputs and inputs, in port order, from the table of proposed cells,
    which also holds its function."""
    try:
        with open(cells_file, "rb") as handle:
            entry = tomllib.load(handle)[name]
        return {"outputs": list(entry["outputs"]), "inputs": list(entry["inputs"])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CircuitError(f"the cell table {cells_file} cannot be read: {error}") from error
    except KeyError as error:
        raise CircuitError(f"the cell table {cells_file} has no {error.args[0]} for {name}") from None


CELLS = {
    "sg13seq_dfsbp_1": dfsbp_1,
    "sg13seq_edfrbp_1": edfrbp_1,
    "sg13seq_sdfsbp_1": sdfsbp_1,
}


def cell(name, rules):
    if name not in CELLS:
        raise CircuitError(f"no circuit description for {name!r}; known cells: {', '.join(sorted(CELLS))}")
    build = StageBuilder(Sizer(rules["grid"]), Folder.from_rules(rules))
    return CELLS[name](build)

"""Timing roles of a flop's pins, read from its Liberty function.

The characteriser needs to know, for every pin and edge, which levels of the other
inputs and which stored value make that edge matter, and what the flop should hold
afterwards. We find them by evaluating the cell's next-state function over every
assignment, so one description serves every cell of the library.
"""

import itertools
import tomllib
from dataclasses import dataclass, field

from .expression import ExpressionError, evaluate, parse_expression
from .libertyfile import LibertyError, read_liberty
from .paths import CELLS_FILE

STATE = "IQ"


class TimingError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One condition of a measurement: input levels, stored value before and after."""
    levels: tuple
    prior: int
    stored: int

    @property
    def moves(self):
        return self.prior != self.stored

    def level(self, pin):
        return dict(self.levels)[pin]


@dataclass(frozen=True)
class Async:
    pin: str
    active: int
    forces: int


@dataclass
class CellTiming:
    name: str
    inputs: list
    clock: str
    asyncs: list
    data: list
    selects: list
    next_state: tuple = field(repr=False)

    def next_value(self, levels, prior):
        values = dict(levels)
        values[STATE] = prior
        return evaluate(self.next_state, values, 1)

    def idle(self):
        """Every asynchronous pin at its inactive level."""
        return {entry.pin: 1 - entry.active for entry in self.asyncs}

    def assignments(self, excluded):
        pins = [pin for pin in self.data + self.selects if pin not in excluded]
        for bits in itertools.product((0, 1), repeat=len(pins)):
            yield dict(zip(pins, bits))

    def capture_cases(self, pin, level, before_clock):
        """Conditions in which `pin` moving to `level` changes what the clock stores.

        With the edge before the clock the new level is stored, and with it after the
        clock the old one. One case is kept for each stored value, and where the stored
        value is free we start from its complement, so that Q moves."""
        found = {}
        for others in self.assignments([pin]):
            for prior in (1, 0):
                new = self.next_value({**others, pin: level}, prior)
                old = self.next_value({**others, pin: 1 - level}, prior)
                if new == old:
                    continue
                stored = new if before_clock else old
                levels = {**self.idle(), **others, pin: level if before_clock else 1 - level}
                case = Case(tuple(sorted(levels.items())), prior, stored)
                kept = found.get(stored)
                if kept is None or (case.moves and not kept.moves):
                    found[stored] = case
        if not found:
            raise TimingError(f"{self.name}: {pin} never changes what {self.clock} stores")
        return [found[value] for value in sorted(found)]

    def load_case(self, stored):
        """Levels of the data pins that make the clock store `stored`, simplest first."""
        for others in self.assignments([]):
            if self.next_value(others, 1 - stored) == stored and self.next_value(others, stored) == stored:
                return {**self.idle(), **others}
        raise TimingError(f"{self.name}: no data levels store {stored}")

    def held_levels(self, stored, fixed):
        """Levels of the data pins, with the pins of `fixed` at its levels, under which the clock
        keeps `stored`, simplest first."""
        for others in self.assignments(list(fixed)):
            levels = {**others, **fixed}
            if self.next_value(levels, stored) == stored:
                return {**self.idle(), **levels}
        raise TimingError(f"{self.name}: no data levels keep {stored} with {fixed}")

    def async_case(self, entry):
        """Levels in which releasing `entry` lets the clock store the complement of its force."""
        wanted = 1 - entry.forces
        for others in self.assignments([]):
            if self.next_value(others, entry.forces) == wanted:
                levels = {**self.idle(), **others}
                return Case(tuple(sorted(levels.items())), entry.forces, wanted)
        raise TimingError(f"{self.name}: no data levels oppose {entry.pin}")


def describe(name, cells_file=CELLS_FILE):
    try:
        with open(cells_file, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TimingError(f"{cells_file}: {error}") from error
    if name not in table:
        raise TimingError(f"unknown cell {name}, there is no cell {name} in {cells_file}")
    return from_entry(name, table[name], cells_file)


def describe_kit(name, liberty_path, cells=None):
    """A kit flop's roles, read from its Liberty function, or from `cells` already read from it."""
    try:
        cells = cells or read_liberty(liberty_path)
    except LibertyError as error:
        raise TimingError(str(error)) from error
    if name not in cells:
        raise TimingError(f"unknown cell {name}, there is no cell {name} in {liberty_path}")
    cell = cells[name]
    if cell.kind != "ff":
        raise TimingError(f"{name} in {liberty_path} is not a flip-flop")
    return from_entry(name, {"inputs": cell.inputs, "ff": cell.group}, liberty_path)


def from_entry(name, entry, cells_file):
    try:
        inputs = list(entry["inputs"])
        group = entry["ff"]
        clock = group["clocked_on"]
        names = inputs + [STATE]
        next_state = parse_expression(group["next_state"], names)
        asyncs = []
        for kind, forces in (("clear", 0), ("preset", 1)):
            if kind in group:
                tree = parse_expression(group[kind], names)
                asyncs.append(async_pin(name, kind, tree, inputs, forces))
    except KeyError as error:
        raise TimingError(f"{name}: {cells_file} lacks {error}") from error
    except ExpressionError as error:
        raise TimingError(f"{name}: {error}") from error
    if clock not in inputs:
        raise TimingError(f"{name}: clock {clock} is not an input")

    timing = CellTiming(name, inputs, clock, asyncs, [], [], next_state)
    rest = [pin for pin in inputs if pin != clock and pin not in {a.pin for a in asyncs}]
    for pin in rest:
        timing.data.append(pin)
    for pin in rest:
        if not unate(timing, pin):
            timing.selects.append(pin)
            timing.data.remove(pin)
    return timing


def async_pin(name, kind, tree, inputs, forces):
    if tree[0] == "not" and tree[1][0] == "name" and tree[1][1] in inputs:
        return Async(tree[1][1], 0, forces)
    if tree[0] == "name" and tree[1] in inputs:
        return Async(tree[1], 1, forces)
    raise TimingError(f"{name}: {kind} must be one input or its complement")


def unate(timing, pin):
    """True where raising `pin` never lowers the next state."""
    for others in timing.assignments([pin]):
        for prior in (0, 1):
            if timing.next_value({**others, pin: 1}, prior) < timing.next_value({**others, pin: 0}, prior):
                return False
    return True

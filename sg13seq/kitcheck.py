"""Kit-overlap check: no proposed cell may duplicate a cell that the kit already ships.

We read the kit's typical Liberty and compare every cell of the proposed-cell table with
every kit cell. A proposed cell fails when a kit cell has its name, or when a kit cell of
the same drive has the same kind of sequential group and, under some one-to-one mapping
of input pins, the same group and output functions. Functions are compared as exhaustive
truth tables, so two ways of writing one function count as the same function.
"""

import argparse
import itertools
import os
import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_liberty

CELLS_FILE = Path(__file__).resolve().parent / "cells.toml"

DEFAULT_KIT = "ihp-sg13g2"
KITS = {
    "ihp-sg13g2": Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
}

# Sequential groups
SEQUENTIAL = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
FUNCTIONS = {
    "ff": ("clocked_on", "next_state", "clear", "preset", "clocked_on_also", "next_state_also"),
    "latch": ("enable", "data_in", "clear", "preset", "enable_also", "data_in_also"),
}
REQUIRED = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}
PRESET_VARIABLES = ("clear_preset_var1", "clear_preset_var2")
PRESET_VALUES = ("L", "H", "N", "T", "X")

# Proposed-cell table keys
CELL_KEYS = ("drive", "nearest", "inputs", "outputs")


class CheckError(Exception):
    pass


# Boolean expressions

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*(?:\[\d+\])?)|(?P<constant>[01])(?!\w)|(?P<operator>[!'&*|+^()]))")
OPERAND_START = ("name", "constant", "(", "!")


def tokenize(text):
    tokens = []
    position = 0
    while text[position:].strip():
        match = TOKEN.match(text, position)
        if not match:
            where = len(text) - len(text[position:].lstrip())
            raise CheckError(f"bad character {text[where]!r} at position {where} in {text!r}")
        if match["name"]:
            tokens.append(("name", match["name"]))
        elif match["constant"]:
            tokens.append(("constant", int(match["constant"])))
        else:
            tokens.append((match["operator"], None))
        position = match.end()
    return tokens


class ExpressionParser:
    """Liberty precedence, from tightest: ! and postfix ', then ^, then AND, then OR.
    AND is written &, * or by juxtaposition, and OR is written | or +."""

    def __init__(self, text, names):
        self.text = text
        self.names = names
        self.tokens = tokenize(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    @staticmethod
    def describe(token):
        kind, value = token
        return kind if value is None else str(value)

    def fail(self, problem):
        raise CheckError(f"{problem} in {self.text!r}")

    def parse(self):
        if not self.tokens:
            self.fail("empty expression")
        tree = self.disjunction()
        if self.peek() == ")":
            self.fail("unbalanced parenthesis")
        if self.peek() is not None:
            self.fail(f"unexpected {self.describe(self.take())!r}")
        return tree

    def disjunction(self):
        tree = self.conjunction()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.exclusive()
        while True:
            if self.peek() in ("&", "*"):
                self.take()
            elif self.peek() not in OPERAND_START:
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.inversion()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.inversion())
        return tree

    def inversion(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.inversion())
        tree = self.operand()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        kind = self.peek()
        if kind is None:
            self.fail("expression ends early")
        kind, value = self.take()
        if kind == "name":
            if value not in self.names:
                self.fail(f"unknown name {value!r}")
            return ("name", value)
        if kind == "constant":
            return ("constant", value)
        if kind == "(":
            tree = self.disjunction()
            if self.peek() != ")":
                self.fail("unbalanced parenthesis")
            self.take()
            return tree
        if kind == ")":
            self.fail("unbalanced parenthesis")
        self.fail(f"unexpected {kind!r}")


def parse_expression(text, names):
    return ExpressionParser(text, set(names)).parse()


def variable_values(count):
    """Truth tables of `count` free variables, each an integer with one bit per row."""
    rows = 1 << count
    full = (1 << rows) - 1
    values = [sum(1 << row for row in range(rows) if row >> index & 1) for index in range(count)]
    return values, full


def evaluate(tree, values, full):
    kind = tree[0]
    if kind == "name":
        return values[tree[1]]
    if kind == "constant":
        return full if tree[1] else 0
    if kind == "not":
        return full ^ evaluate(tree[1], values, full)
    left = evaluate(tree[1], values, full)
    right = evaluate(tree[2], values, full)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


# Cells

def drive_of(name):
    suffix = name.rpartition("_")[2]
    return int(suffix) if suffix.isdigit() else None


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict
    kind: str = None
    variables: tuple = ()
    group: dict = field(default_factory=dict)
    nearest: str = None
    source: Path = None

    @property
    def drive(self):
        return drive_of(self.name)

    def compile(self, text, what):
        try:
            return parse_expression(text, [*self.inputs, *self.variables])
        except CheckError as error:
            where = f"{self.source}, {self.name}" if self.source else self.name
            raise CheckError(f"{where}, {what}: {error}") from None

    @cached_property
    def group_trees(self):
        return {attribute: self.compile(self.group[attribute], attribute)
                for attribute in FUNCTIONS.get(self.kind, ()) if attribute in self.group}

    @cached_property
    def output_trees(self):
        return [None if function is None else self.compile(function, f"output {pin}")
                for pin, function in self.outputs.items()]

    def truth_tables(self, values, full):
        group = {attribute: evaluate(tree, values, full) for attribute, tree in self.group_trees.items()}
        group.update({variable: self.group.get(variable) for variable in PRESET_VARIABLES})
        outputs = Counter(None if tree is None else evaluate(tree, values, full) for tree in self.output_trees)
        return group, outputs


def comparable(cell, other):
    return (cell.kind in FUNCTIONS and cell.kind == other.kind
            and len(cell.inputs) == len(other.inputs)
            and len(cell.variables) == len(other.variables)
            and len(cell.outputs) == len(other.outputs)
            and set(cell.group_trees) == set(other.group_trees))


def agrees(cell, other, mapping):
    """Whether `other` stores the function of `cell` once each input pin of `cell` is
    wired to the pin of `other` that `mapping` names. State variables pair by position."""
    if not comparable(cell, other):
        return False
    values, full = variable_values(len(cell.inputs) + len(cell.variables))
    own = dict(zip([*cell.inputs, *cell.variables], values))
    wired = {mapping[pin]: own[pin] for pin in cell.inputs}
    wired.update(zip(other.variables, values[len(cell.inputs):]))
    return cell.truth_tables(own, full) == other.truth_tables(wired, full)


def find_mapping(cell, other):
    if not comparable(cell, other):
        return None
    for order in itertools.permutations(other.inputs):
        mapping = dict(zip(cell.inputs, order))
        if agrees(cell, other, mapping):
            return mapping
    return None


# Liberty

def text_of(value):
    if value is None:
        return None
    return str(getattr(value, "value", value)).strip()


def attribute(group, key, where):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise CheckError(f"{where} has {len(values)} {key} attributes")
    return text_of(values[0]) if values else None


def liberty_cell(group, path):
    name = text_of(group.args[0]) if group.args else None
    if not name:
        raise CheckError("a cell group has no name")
    inputs, outputs = [], {}
    for pin_group in group.get_groups("pin"):
        for pin in map(text_of, pin_group.args):
            direction = attribute(pin_group, "direction", f"pin {pin} of {name}")
            if direction == "input":
                inputs.append(pin)
            elif direction == "output":
                outputs[pin] = attribute(pin_group, "function", f"pin {pin} of {name}")

    # Only top-level groups count. A scan flop's test_cell group holds a second ff
    # that describes the flop with scan off, and it must not be compared.
    sequential = [child for child in group.groups if child.group_name in SEQUENTIAL]
    if not sequential:
        return Cell(name, inputs, outputs, source=path)
    if len(sequential) > 1:
        return Cell(name, inputs, outputs, kind="several", source=path)
    [found] = sequential
    where = f"the {found.group_name} group of {name}"
    keys = {item.name for item in found.attributes}
    values = {key: attribute(found, key, where) for key in keys}
    return Cell(name, inputs, outputs, found.group_name, tuple(map(text_of, found.args)), values, source=path)


def parse_library(path):
    """The library group of a Liberty file, or a CheckError that says in one line why not."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"no Liberty file at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"can't read the Liberty file {path}: {error}") from None

    try:
        library = parse_liberty(text)
    except ExceptionWithLineNum as error:
        raise CheckError(f"{path} is not valid Liberty, line {error.line_num + 1}: {error.e!r}") from None
    except LibertyParserError as error:
        raise CheckError(f"{path} is not valid Liberty: {error}") from None
    if library.group_name != "library":
        raise CheckError(f"{path} holds a {library.group_name} group, not a library")
    return library


def read_liberty(path):
    path = Path(path)
    library = parse_library(path)
    cells = {}
    for group in library.get_groups("cell"):
        cell = liberty_cell(group, path)
        cells[cell.name] = cell
    if not cells:
        raise CheckError(f"{path} holds no cells")
    return cells


def kit_liberty(kit):
    if kit not in KITS:
        raise CheckError(f"unknown kit {kit!r}, the known kits are {', '.join(sorted(KITS))}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError(f"PDK_ROOT is not set, so the Liberty of {kit} can't be found")
    return Path(pdk_root) / KITS[kit]


# Proposed-cell table

def names_list(value, what, where):
    if (not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value)
            or len(set(value)) != len(value)):
        raise CheckError(f"{where}: {what} must be a list of distinct names")
    return value


def strings_table(value, what, where):
    if not isinstance(value, dict) or not all(isinstance(item, str) for item in value.values()):
        raise CheckError(f"{where}: {what} must be a table of strings")
    return value


def table_cell(name, entry, path):
    where = f"{path}, {name}"
    if not isinstance(entry, dict):
        raise CheckError(f"{where} is not a table")
    kinds = [kind for kind in FUNCTIONS if kind in entry]
    missing = [key for key in CELL_KEYS if key not in entry]
    unknown = sorted(set(entry) - {*CELL_KEYS, *FUNCTIONS})
    if missing or unknown or len(kinds) != 1:
        raise CheckError(f"{where} needs the keys {', '.join(CELL_KEYS)} and one of ff or latch"
                         + (f", it lacks {', '.join(missing)}" if missing else "")
                         + (f", {', '.join(unknown)} is unknown" if unknown else ""))
    [kind] = kinds

    drive = entry["drive"]
    if type(drive) is not int or drive != drive_of(name):
        raise CheckError(f"{where}: drive {drive!r} does not match the number that ends the name")
    nearest = entry["nearest"]
    if not isinstance(nearest, str) or not nearest:
        raise CheckError(f"{where}: nearest must name a kit flop")
    inputs = names_list(entry["inputs"], "inputs", where)
    outputs = strings_table(entry["outputs"], "outputs", where)
    if not outputs:
        raise CheckError(f"{where}: outputs is empty")

    # Group attributes
    body = entry[kind]
    if not isinstance(body, dict):
        raise CheckError(f"{where}: {kind} is not a table")
    variables = names_list(body.get("variables"), f"{kind} variables", where)
    if len(variables) != 2:
        raise CheckError(f"{where}: {kind} variables must name the two state variables")
    group = strings_table({key: value for key, value in body.items() if key != "variables"}, kind, where)
    unknown = sorted(set(group) - {*FUNCTIONS[kind], *PRESET_VARIABLES})
    if unknown:
        raise CheckError(f"{where}: {kind} has the unknown attributes {', '.join(unknown)}")
    if any(key not in group for key in REQUIRED[kind]):
        raise CheckError(f"{where}: {kind} needs {' and '.join(REQUIRED[kind])}")
    for variable in PRESET_VARIABLES:
        if variable in group and group[variable] not in PRESET_VALUES:
            raise CheckError(f"{where}: {variable} must be one of {', '.join(PRESET_VALUES)}")
    if len({*inputs, *outputs, *variables}) != len(inputs) + len(outputs) + len(variables):
        raise CheckError(f"{where}: inputs, outputs and state variables must have distinct names")

    # Expressions are parsed here, so that a bad one stops the check before any verdict.
    cell = Cell(name, list(inputs), dict(outputs), kind, tuple(variables), group, nearest, path)
    cell.group_trees, cell.output_trees
    return cell


def read_cells(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CheckError(f"no cell table at {path}") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"can't read the cell table {path}: {error}") from None
    if not data:
        raise CheckError(f"{path} names no cells")
    return [table_cell(name, entry, path) for name, entry in data.items()]


# Verdicts

@dataclass
class Verdict:
    cell: str
    nearest: str
    taken: bool = False
    overlaps: list = field(default_factory=list)
    nearest_problem: str = None

    @property
    def passed(self):
        return not (self.taken or self.overlaps or self.nearest_problem)

    def line(self):
        reasons = []
        if self.taken:
            reasons.append("name taken by the kit")
        for kit_cell, mapping in self.overlaps:
            wiring = ", ".join(f"{pin}={kit_pin}" for pin, kit_pin in mapping.items())
            reasons.append(f"same function as {kit_cell} ({wiring})")
        if self.nearest_problem:
            reasons.append(f"nearest shipped flop {self.nearest} {self.nearest_problem}")
        else:
            reasons.append(f"nearest shipped flop {self.nearest}")
        verdict = "new" if self.passed else "FAIL"
        return f"{self.cell}: {verdict}, {', '.join(reasons)}"


def check(cells, kit):
    verdicts = []
    for cell in cells:
        verdict = Verdict(cell.name, cell.nearest, taken=cell.name in kit)
        for other in kit.values():
            if other.drive == cell.drive and comparable(cell, other):
                mapping = find_mapping(cell, other)
                if mapping:
                    verdict.overlaps.append((other.name, mapping))

        nearest = kit.get(cell.nearest)
        if nearest is None:
            verdict.nearest_problem = "is not in the kit"
        elif nearest.kind != "ff":
            verdict.nearest_problem = "is not a flop"
        verdicts.append(verdict)
    return verdicts


def report(verdicts):
    lines = [verdict.line() for verdict in verdicts]
    failed = sum(not verdict.passed for verdict in verdicts)
    if failed:
        lines.append(f"kitcheck: FAIL, {failed} of {len(verdicts)} cells")
    else:
        lines.append(f"kitcheck: PASS, {len(verdicts)} cells")
    return lines


# Command line

class Arguments(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"kitcheck: {message}\n")


def stop(message):
    print(f"kitcheck: {message}", file=sys.stderr)
    return 2


def main(argv=None):
    parser = Arguments(prog="python -m sg13seq.kitcheck",
                       description="Compare the proposed cells with the cells of the kit's typical Liberty.")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--kit", default=DEFAULT_KIT, help=f"kit to compare with (default {DEFAULT_KIT})")
    source.add_argument("--liberty", type=Path, help="Liberty file to compare with instead of the kit's")
    parser.add_argument("--cells", type=Path, default=CELLS_FILE, help="proposed-cell table")
    arguments = parser.parse_args(argv)

    # The table and kit name are checked first, because the kit's Liberty takes seconds to parse.
    try:
        path = arguments.liberty or kit_liberty(arguments.kit)
        cells = read_cells(arguments.cells)
        verdicts = check(cells, read_liberty(path))
    except CheckError as error:
        return stop(error)

    for line in report(verdicts):
        print(line)
    return 0 if all(verdict.passed for verdict in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())

"""Liberty reader: the library group of a file, and each cell's pins, functions and sequential group.

Parsing is left to the liberty-parser package. We add one-line errors that name the file
and line, and a Cell that holds the pin functions as text and compiles them on first use.
"""

import os
from collections import Counter
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_liberty

from . import rules
from .expression import ExpressionError, evaluate, parse_expression

KIT_LIBERTY = Path("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

# Sequential groups
SEQUENTIAL = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
FUNCTIONS = {
    "ff": ("clocked_on", "next_state", "clear", "preset", "clocked_on_also", "next_state_also"),
    "latch": ("enable", "data_in", "clear", "preset", "enable_also", "data_in_also"),
}
REQUIRED = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}
PRESET_VARIABLES = ("clear_preset_var1", "clear_preset_var2")
PRESET_VALUES = ("L", "H", "N", "T", "X")


class LibertyError(ValueError):
    pass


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
        except ExpressionError as error:
            where = f"{self.source}, {self.name}" if self.source else self.name
            raise ExpressionError(f"{where}, {what}: {error}") from None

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


# Groups and attributes

def text_of(value):
    if value is None:
        return None
    return str(getattr(value, "value", value)).strip()


def attribute(group, key, where):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise LibertyError(f"{where} has {len(values)} {key} attributes")
    return text_of(values[0]) if values else None


def liberty_cell(group, path):
    name = text_of(group.args[0]) if group.args else None
    if not name:
        raise LibertyError("a cell group has no name")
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


# Files

def parse_library(path):
    """The library group of a Liberty file, or a LibertyError that says in one line why not."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"no Liberty file at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"can't read the Liberty file {path}: {error}") from None

    try:
        library = parse_liberty(text)
    except ExceptionWithLineNum as error:
        raise LibertyError(f"{path} is not valid Liberty, line {error.line_num + 1}: {error.e!r}") from None
    except LibertyParserError as error:
        raise LibertyError(f"{path} is not valid Liberty: {error}") from None
    if library.group_name != "library":
        raise LibertyError(f"{path} holds a {library.group_name} group, not a library")
    return library


def find_cell(library, name, path):
    """The cell group of that name, or a LibertyError that says the file has no such cell."""
    for group in library.get_groups("cell"):
        if group.args and text_of(group.args[0]).strip('"') == name:
            return group
    raise LibertyError(f"{path} has no cell {name}")


def read_liberty(path):
    path = Path(path)
    library = parse_library(path)
    cells = {}
    for group in library.get_groups("cell"):
        cell = liberty_cell(group, path)
        cells[cell.name] = cell
    if not cells:
        raise LibertyError(f"{path} holds no cells")
    return cells


def kit_liberty(kit=None):
    """The typical Liberty of the kit that the rule table names, which is the only kit we know."""
    try:
        known = rules.kit_name()
    except rules.RulesError as error:
        raise LibertyError(str(error)) from None
    kit = kit or known
    if kit != known:
        raise LibertyError(f"unknown kit {kit!r}, the known kits are {known}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LibertyError(f"PDK_ROOT is not set, so the Liberty of {kit} can't be found")
    return Path(pdk_root) / kit / KIT_LIBERTY

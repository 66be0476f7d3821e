"""Kit-overlap check: no proposed cell may duplicate a cell that the kit already ships.

We read the kit's typical Liberty and compare every cell of the proposed-cell table with
every kit cell. A proposed cell fails when a kit cell has its name, or when a kit cell of
the same drive has the same kind of sequential group and, under some one-to-one mapping
of input pins, the same group and output functions. Functions are compared as exhaustive
truth tables, so two ways of writing one function count as the same function.
"""

import argparse
import itertools
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .expression import ExpressionError, variable_values
from .libertyfile import (FUNCTIONS, PRESET_VALUES, PRESET_VARIABLES, REQUIRED, Cell, LibertyError, drive_of,
                          kit_liberty, read_liberty)
from .paths import CELLS_FILE


# Proposed-cell table keys
CELL_KEYS = ("drive", "nearest", "inputs", "outputs")


class CheckError(Exception):
    pass


# Kit comparison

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
    try:
        cell.group_trees, cell.output_trees
    except ExpressionError as error:
        raise CheckError(str(error)) from None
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
    source.add_argument("--kit", help="kit to compare with (default the one that tech/rules.toml names)")
    source.add_argument("--liberty", type=Path, help="Liberty file to compare with instead of the kit's")
    parser.add_argument("--cells", type=Path, default=CELLS_FILE, help="proposed-cell table")
    arguments = parser.parse_args(argv)

    # The table and kit name are checked first, because the kit's Liberty takes seconds to parse.
    try:
        path = arguments.liberty or kit_liberty(arguments.kit)
        cells = read_cells(arguments.cells)
        verdicts = check(cells, read_liberty(path))
    except (CheckError, LibertyError, ExpressionError) as error:
        return stop(error)

    for line in report(verdicts):
        print(line)
    return 0 if all(verdict.passed for verdict in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())

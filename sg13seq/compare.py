"""Prints our Liberty figures beside those of each cell's nearest shipped flop, one table per corner."""

import argparse
import sys
import tomllib
from pathlib import Path

from . import kitcheck, rules
from .characterise import CONSTRAINT_SLEWS, LOADS, SLEWS

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

# Table entries, counted from 0: the middle of the delay grid and the second point of the constraint grid
DELAY_ENTRY = (3, 3)
CONSTRAINT_ENTRY = (1, 1)


class CompareError(Exception):
    pass


def load(path):
    try:
        return kitcheck.parse_library(path)
    except kitcheck.CheckError as error:
        raise CompareError(str(error)) from None


def find_cell(library, name, path):
    for group in library.get_groups("cell"):
        if group.args and str(group.args[0]).strip('"') == name:
            return group
    raise CompareError(f"{path} has no cell {name}")


def text(value):
    return str(value).strip().strip('"')


def table_entry(timing, name, entry, where):
    groups = timing.get_groups(name)
    if len(groups) != 1:
        raise CompareError(f"{where}: {len(groups)} {name} tables, where one is expected")
    rows = [[float(value) for value in text(row).split(",")] for row in groups[0]["values"]]
    try:
        return rows[entry[0]][entry[1]]
    except IndexError as error:
        raise CompareError(f"{where}: {name} has no entry {entry}") from error


def timing_of(cell, pin, related, kind, where):
    for group in cell.get_groups("pin"):
        if text(group.args[0]) != pin:
            continue
        for timing in group.get_groups("timing"):
            if text(timing["related_pin"]) == related and text(timing["timing_type"]) == kind:
                return timing
    raise CompareError(f"{where}: no {kind} timing of {pin} from {related}")


def capacitance(cell, pin, where):
    for group in cell.get_groups("pin"):
        if text(group.args[0]) == pin:
            return float(group["capacitance"])
    raise CompareError(f"{where}: no pin {pin}")


def figures(cell, where):
    """Clock to Q and Q_N, setup of D and the clock's capacitance, in ps and fF."""
    found = {}
    for node in ("Q", "Q_N"):
        timing = timing_of(cell, node, "CLK", "rising_edge", where)
        for edge in ("rise", "fall"):
            found[f"CLK to {node} {edge}"] = 1000 * table_entry(timing, f"cell_{edge}", DELAY_ENTRY, where)
    setup = timing_of(cell, "D", "CLK", "setup_rising", where)
    for edge in ("rise", "fall"):
        found[f"setup of D {edge}"] = 1000 * table_entry(setup, f"{edge}_constraint", CONSTRAINT_ENTRY, where)
    found["CLK capacitance"] = 1000 * capacitance(cell, "CLK", where)
    return found


def compare(ours_path, corner, cells, kit_root):
    kit_path = Path(kit_root) / KIT_LIBERTY.format(corner=corner)
    ours, kit = load(ours_path), load(kit_path)
    rows = []
    for name, nearest in cells:
        mine = figures(find_cell(ours, name, ours_path), f"{ours_path} {name}")
        theirs = figures(find_cell(kit, nearest, kit_path), f"{kit_path} {nearest}")
        rows.append((name, nearest, mine, theirs))
    return rows


def markdown(corner, rows):
    slew, load = SLEWS[DELAY_ENTRY[0]], LOADS[DELAY_ENTRY[1]]
    lines = [f"At {corner}, delays at {slew} ns clock slew and {load} pF, setup at {CONSTRAINT_SLEWS[1]} ns on "
             "both pins, in ps, and capacitance in fF:", "",
             "| cell | nearest shipped flop | figure | ours | kit's | ours over kit's |",
             "|---|---|---|---|---|---|"]
    for name, nearest, mine, theirs in rows:
        for figure, value in mine.items():
            other = theirs[figure]
            ratio = f"{value / other:.2f}" if abs(other) > 1e-9 else "n/a"
            lines.append(f"| {name} | {nearest} | {figure} | {value:.1f} | {other:.1f} | {ratio} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13seq.compare")
    parser.add_argument("liberty", type=Path, nargs="+", help="our Liberty files, named sg13seq_CORNER.lib")
    arguments = parser.parse_args(argv)
    try:
        kit_root = rules.kit_root("ihp-sg13g2")
        with open(kitcheck.CELLS_FILE, "rb") as handle:
            table = tomllib.load(handle)
        for path in arguments.liberty:
            corner = path.stem.removeprefix("sg13seq_")
            library = load(path)
            names = [text(group.args[0]) for group in library.get_groups("cell")]
            cells = [(name, table[name]["nearest"]) for name in names]
            print(markdown(corner, compare(path, corner, cells, kit_root)))
            print()
    except (CompareError, KeyError, rules.RulesError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Our Liberty figures beside those of each cell's nearest shipped flop, one table per corner.

The kit's flop is shown twice: as our characteriser measured it on its extracted netlist
(`python -m sg13seq.characterise --kit-flops`), and as the kit's own Liberty gives it. Only
the first was measured the way our cells were, so the ratio is taken against it.
"""

import argparse
import json
import sys
import tomllib
from pathlib import Path

from . import kitcheck, libertyfile, rules
from .characterise import CONSTRAINT_SLEWS, KIT_FOLDER, LOADS, SLEWS
from .paths import ROOT
from .reference import CONSTRAINT_POINT, DELAY_POINT

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
BENCH = ROOT / "build" / "characterise" / KIT_FOLDER

# Counted from 0, the grid point of a fast clock ramp and a light load, 0.0966 ns and 0.0234 pF
FAST_POINT = (SLEWS.index(0.0966), LOADS.index(0.0234))
POINTS = (("middle", DELAY_POINT), ("fast", FAST_POINT))

# Units that the figures are read in
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "capacitive_load_unit": "1,pf"}


class CompareError(Exception):
    pass


# Liberty

def load(path):
    try:
        library = libertyfile.parse_library(path)
    except libertyfile.LibertyError as error:
        raise CompareError(str(error)) from None
    for name, wanted in UNITS.items():
        found = [",".join(map(str, value)) if isinstance(value, list) else text(value)
                 for value in library.get_attributes(name)]
        if found != [wanted]:
            raise CompareError(f"{path}: {name} is {' '.join(found) or 'missing'}, where {wanted} is expected")
    return library


def find_cell(library, name, path):
    try:
        return libertyfile.find_cell(library, name, path)
    except libertyfile.LibertyError as error:
        raise CompareError(str(error)) from None


def text(value):
    return libertyfile.text_of(value).strip('"')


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


def mean_leakage(values, where):
    if not values:
        raise CompareError(f"{where}: no leakage states")
    return sum(values) / len(values)


def figures(cell, where):
    """Clock to Q and Q_N, setup of D, the clock's capacitance and the leakage, in ps, fF and pW."""
    found = {}
    for place, point in POINTS:
        for node in ("Q", "Q_N"):
            timing = timing_of(cell, node, "CLK", "rising_edge", where)
            for edge in ("rise", "fall"):
                found[f"CLK to {node} {edge}, {place}"] = 1000 * table_entry(timing, f"cell_{edge}", point, where)
    setup = timing_of(cell, "D", "CLK", "setup_rising", where)
    for edge in ("rise", "fall"):
        found[f"setup of D {edge}"] = 1000 * table_entry(setup, f"{edge}_constraint", CONSTRAINT_POINT, where)
    found["CLK capacitance"] = 1000 * capacitance(cell, "CLK", where)
    states = [float(group["value"]) for group in cell.get_groups("leakage_power")]
    found["leakage"] = mean_leakage(states, where)
    return found


# Our bench's results for a kit flop

def load_bench(folder, corner, name):
    path = Path(folder) / corner / f"{name}.json"
    try:
        result = json.loads(path.read_text())
    except FileNotFoundError:
        raise CompareError(f"no bench results of {name} at {path}, "
                           f"which python -m sg13seq.characterise --kit-flops {name} writes") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"can't read the bench results {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise CompareError(f"{path} is not JSON: {error}") from None
    try:
        return bench_figures(result, name, path)
    except KeyError as error:
        raise CompareError(f"{path} lacks the entry {error}") from None
    except (TypeError, ValueError, IndexError) as error:
        raise CompareError(f"{path} has a malformed entry: {error}") from None


def bench_figures(result, name, path):
    """The figures of `figures` from the characteriser's results of a kit flop."""
    if result["name"] != name or result["plan"] != "kit":
        raise CompareError(f"{path} holds the {result['plan']} plan's results of {result['name']}, "
                           f"not the kit plan's of {name}")
    if result["constraint_point"] != list(CONSTRAINT_POINT):
        raise CompareError(f"{path} has its constraints at {result['constraint_point']}, "
                           f"where the comparison quotes {list(CONSTRAINT_POINT)}")
    found = {}
    for place, (i, j) in POINTS:
        for node in ("Q", "Q_N"):
            arcs = [arc for arc in result["arcs"]
                    if arc["pin"] == node and arc["related"] == "CLK" and arc["type"] == "rising_edge"]
            if len(arcs) != 1:
                raise CompareError(f"{path} has {len(arcs)} arcs from CLK to {node}, where one is expected")
            for edge in ("rise", "fall"):
                found[f"CLK to {node} {edge}, {place}"] = 1000 * float(arcs[0][f"cell_{edge}"][i][j])
    for edge in ("rise", "fall"):
        found[f"setup of D {edge}"] = 1000 * float(result["constraints"]["D"]["setup_rising"][edge])
    rise, fall = result["capacitance"]["CLK"]
    found["CLK capacitance"] = 1000 * (float(rise) + float(fall)) / 2
    found["leakage"] = mean_leakage([float(entry["value"]) for entry in result["leakage"]], path)
    return found


# Table

def compare(ours_path, kit_path, bench, corner, cells):
    """Rows of our cell, its nearest kit flop and the three sets of figures."""
    measured = {nearest: load_bench(bench, corner, nearest) for _, nearest in cells}
    ours, kit = load(ours_path), load(kit_path)
    rows = []
    for name, nearest in cells:
        mine = figures(find_cell(ours, name, ours_path), f"{ours_path} {name}")
        theirs = figures(find_cell(kit, nearest, kit_path), f"{kit_path} {nearest}")
        rows.append((name, nearest, mine, measured[nearest], theirs))
    return rows


def unit(figure):
    if figure.startswith("CLK capacitance"):
        return "fF", ".2f"
    if figure.startswith("leakage"):
        return "pW", ".0f"
    return "ps", ".0f"


def ratio(figure, value, other):
    if not figure.startswith("CLK to"):
        return ""
    return f"{value / other:.2f}" if abs(other) > 1e-9 else "n/a"


def markdown(corner, rows, bench):
    middle = f"{SLEWS[DELAY_POINT[0]]} ns clock slew and {LOADS[DELAY_POINT[1]]} pF"
    fast = f"{SLEWS[FAST_POINT[0]]} ns and {LOADS[FAST_POINT[1]]} pF"
    lines = [f"At {corner}, delays at the middle of the grid ({middle}) and at the fast point ({fast}), "
             f"setup at {CONSTRAINT_SLEWS[CONSTRAINT_POINT[0]]} ns on both pins, and leakage as the mean of "
             f"the states that each source lists. The kit flop on our bench is read from {shown(bench)}.", "",
             "| cell | kit flop | figure | ours | kit flop on our bench | kit's Liberty "
             "| ours over our bench's kit flop |",
             "|---|---|---|---|---|---|---|"]
    for name, nearest, mine, measured, theirs in rows:
        for figure, value in mine.items():
            symbol, style = unit(figure)
            columns = " | ".join(format(number, style) for number in (value, measured[figure], theirs[figure]))
            lines.append(f"| {name} | {nearest} | {figure} ({symbol}) | {columns} | "
                         f"{ratio(figure, value, measured[figure])} |")
    return "\n".join(lines)


# Command line

GENERATOR = "python -m sg13seq.compare"


def shown(path):
    """A path inside the checkout as written from its top, so the report reads the same in any clone."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_table(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CompareError(f"no cell table at {path}") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"can't read the cell table {path}: {error}") from None


def nearest(table, name, path):
    entry = table.get(name)
    if not isinstance(entry, dict) or not isinstance(entry.get("nearest"), str):
        raise CompareError(f"unknown cell {name} in {path}, the cell table names no nearest flop for it")
    return entry["nearest"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13seq.compare")
    parser.add_argument("liberty", type=Path, nargs="+", help="our Liberty files, named sg13seq_CORNER.lib")
    parser.add_argument("--kit-results", type=Path, default=BENCH,
                        help="the characteriser's results of the kit flops, in CORNER/NAME.json")
    parser.add_argument("--out", type=Path, help="also write the tables as a report with its generator named")
    arguments = parser.parse_args(argv)
    tables = []
    try:
        kit_root = rules.kit_root(rules.kit_name())
        table = read_table(kitcheck.CELLS_FILE)
        for path in arguments.liberty:
            corner = path.stem.removeprefix("sg13seq_")
            library = load(path)
            names = [text(group.args[0]) for group in library.get_groups("cell")]
            cells = [(name, nearest(table, name, path)) for name in names]
            kit_path = kit_root / KIT_LIBERTY.format(corner=corner)
            rows = compare(path, kit_path, arguments.kit_results, corner, cells)
            tables.append(markdown(corner, rows, arguments.kit_results))
            print(tables[-1])
            print()
        if arguments.out:
            sources = " ".join(shown(path) for path in arguments.liberty)
            report = [f"<!-- Generated by {GENERATOR} {sources} --kit-results {shown(arguments.kit_results)}; "
                    "do not edit. -->", "# Kit comparison", "",
                    "Our Liberty beside the kit's nearest shipped flop, characterised by our own bench on its "
                    "`signoff extract` netlist, and beside the kit's own Liberty. Only the first two columns come "
                    "from one bench, and the ratio is taken between them.", ""]
            arguments.out.parent.mkdir(parents=True, exist_ok=True)
            arguments.out.write_text("\n".join(report + ["\n\n".join(tables)]) + "\n")
    except (CompareError, rules.RulesError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Command line of the generator: python -m sg13seq cell NAME, or all."""

import argparse
import sys
import time
from pathlib import Path

from . import cdl, circuits, gds, kitcell, lef, rules
from .layout import build
from .layout.route import RoutingError
from .paths import ROOT



def build_cell(name, table):
    start = time.monotonic()
    cell = circuits.cell(name, table)
    layout = build.build(table, cell)
    generator = f"python -m sg13seq cell {name}"
    out = ROOT / "build"
    for folder in ("gds", "cdl", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    gds.write(table, layout, out / "gds" / f"{name}.gds")
    (out / "cdl" / f"{name}.cdl").write_text(cdl.text(cell, table, generator))
    band = lef.side_band(build.Frame(table).rule)
    (out / "lef" / f"{name}.lef").write_text(lef.text(cell, layout, generator, band))
    sites = layout.width // build.Frame(table).site
    print(f"{name}: {layout.width / 1000:.2f} um ({sites} sites) by {layout.height / 1000:.2f} um, "
          f"{layout.router}, room {layout.spacing}, {time.monotonic() - start:.1f} s")


def stop(message):
    print(f"sg13seq: {message}", file=sys.stderr)
    return 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13seq")
    parser.add_argument("--rules", type=Path, default=rules.RULES_FILE, help="the rule table to build with")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("cell", help="build one cell's GDS, CDL and LEF")
    one.add_argument("name")
    commands.add_parser("all", help="build every cell of the library")
    arguments = parser.parse_args(argv)

    if arguments.command != "all" and arguments.name not in circuits.CELLS:
        return stop(f"unknown cell {arguments.name}, the known cells are {', '.join(sorted(circuits.CELLS))}")

    # The template is checked on every run, because rules.load compares only the rule
    # values and layers with the kit.
    try:
        problems = kitcell.check_template(arguments.rules)
    except rules.RulesError as error:
        return stop(error)
    if problems:
        for problem in problems:
            print(f"sg13seq: the row template of {arguments.rules} does not match the kit, {problem}",
                  file=sys.stderr)
        return 2
    try:
        table = rules.load(arguments.rules)
    except rules.RulesError as error:
        return stop(error)

    names = list(circuits.CELLS) if arguments.command == "all" else [arguments.name]
    for name in names:
        try:
            build_cell(name, table)
        except (RoutingError, circuits.CircuitError) as error:
            print(f"sg13seq: {name} was not built: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

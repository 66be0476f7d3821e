"""Command line of the generator: python -m sg13seq cell NAME, all, or fit NAME."""

import argparse
import os
import sys
import time
from pathlib import Path

from . import cdl, circuits, gds, lef, rules
from .layout import build, fit

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ["sg13seq_dfsbp_1"]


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
    (out / "lef" / f"{name}.lef").write_text(lef.text(cell, layout, generator))
    sites = layout.width // build.Frame(table).site
    print(f"{name}: {layout.width / 1000:.2f} um ({sites} sites) by {layout.height / 1000:.2f} um, "
          f"{time.monotonic() - start:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13seq")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("cell", help="build one cell's GDS, CDL and LEF")
    one.add_argument("name")
    commands.add_parser("all", help="build every cell of the library")
    search = commands.add_parser("fit", help="find the least routing room between a cell's stages")
    search.add_argument("name")
    search.add_argument("--workers", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)

    if arguments.command == "fit":
        cell = circuits.cell(arguments.name, rules.load())
        print(fit.fit(arguments.name, cell.spacing, arguments.workers))
        return 0

    table = rules.load()
    names = LIBRARY if arguments.command == "all" else [arguments.name]
    for name in names:
        build_cell(name, table)
    return 0


if __name__ == "__main__":
    sys.exit(main())

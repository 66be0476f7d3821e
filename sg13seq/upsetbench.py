"""signoff's bench of one cell's critical-charge margin, at the corner that signoff names.

The study's lowest node-condition of the cell and that of its nearest shipped flop are
struck again, with bisection and sweep, on the netlist that signoff extracted and with
signoff's models. The bench prints the margin and the cross-check misses of the cell.
"""

import argparse
import os
import sys
import time
from pathlib import Path

from . import characterise, kitcheck, libertyfile, rules, timing, upset
from .paths import ROOT


def signoff_corner(environment):
    try:
        name = environment["SIGNOFF_CORNER"]
        return characterise.Corner(name, f"mos_{environment['SIGNOFF_PROCESS']}",
                                   float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise upset.UpsetError(f"{error.args[0]} is not set; the bench runs under signoff") from None
    except ValueError as error:
        raise upset.UpsetError(f"a SIGNOFF_ setting does not read: {error}") from None


def restrike(item, corner, row, head, netlist):
    """The row's node-condition struck again, with its result beside the sweep's."""
    jobs = upset.plan_cell(item, corner, *upset.kinds_of(item), head=head, netlist=netlist,
                           only={(row["node"], row["condition"])})
    outcomes = {}
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "upset" / "bench"))
    for job in jobs:
        outcomes[job.kind] = upset.run_job(job, folder / item.name / job.kind)
    rows, figures = upset.assemble(item, corner, jobs, outcomes)
    found = [entry for entry in rows if entry["key"] == row["key"]]
    if not found:
        raise upset.UpsetError(f"{item.name}: the bench did not strike {row['key']}")
    return found[0], figures


def value(result):
    """A charge for the margin; a node above the top counts at the top, which understates it."""
    return upset.TOP_FC if result.above else result.upset


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13seq.upsetbench")
    parser.add_argument("cell")
    parser.add_argument("--study", type=Path, default=ROOT / "build" / "upset")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        corner = signoff_corner(os.environ)
        head = [f".include {Path(os.environ['SIGNOFF_HEADER']).resolve()}"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        kit = upset.nearest_flop(arguments.cell)
        rows, _ = upset.read_study(arguments.study, corner.name, arguments.cell)
        kit_rows, _ = upset.read_study(arguments.study, corner.name, kit)
        ours, _ = restrike(upset.subject(arguments.cell, arguments.netlists), corner, upset.lowest(rows)[0],
                           head, netlist)
        theirs, _ = restrike(upset.subject(kit, arguments.netlists), corner, upset.lowest(kit_rows)[0],
                             head, arguments.netlists / f"{kit}.spice")
    except KeyError as error:
        print(f"upsetbench: {error.args[0]} is not set; the bench runs under signoff", file=sys.stderr)
        return 2
    except (upset.UpsetError, characterise.CharacteriseError, timing.TimingError, rules.RulesError,
            kitcheck.CheckError, libertyfile.LibertyError) as error:
        print(f"upsetbench: {error}", file=sys.stderr)
        return 2
    misses = sum(row["miss"] for row in rows) + int(ours["miss"])
    print(f"bench: {arguments.cell} {ours['node']} {ours['condition']} {ours['bisection'].shown()}, "
          f"sweep {ours['sweep'].held} to {ours['sweep'].upset} fC; {kit} {theirs['node']} {theirs['condition']} "
          f"{theirs['bisection'].shown()}; {time.monotonic() - started:.0f} s")
    print(f"qcrit_fc = {value(ours['bisection']):.4g}")
    print(f"kit_qcrit_fc = {value(theirs['bisection']):.4g}")
    print(f"qcrit_margin_fc = {value(ours['bisection']) - value(theirs['bisection']):.4g}")
    print(f"crosscheck_misses = {misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

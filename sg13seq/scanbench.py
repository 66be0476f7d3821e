"""Runs the scan chain block's shift and count bench in Icarus Verilog on a netlist of the block.

The bench, our cell models and the kit's are compiled with the netlist under -gspecify, so
each of our flops changes its outputs a clock-to-Q after the edge, behind every clock tree
buffer, and a shift register does not race in zero delay. With --planted the netlist is
first copied and patched with a deliberate test bug, and the bench must then fail.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import rules
from .paths import ROOT

BENCH = ROOT / "block" / "scan_chain" / "scan_chain_tb.v"
MODELS = ROOT / "verilog"
KIT_MODELS = Path("libs.ref/sg13g2_stdcell/verilog")
TOP = "scan_chain_tb"
VERDICT = re.compile(rf"^{TOP}: (PASS, (\d+) checks|FAIL, (\d+) of (\d+) checks failed)$")
TOOLS = ("iverilog", "vvp", "patch")


class BenchError(Exception):
    pass


@dataclass
class Result:
    passed: bool
    summary: str
    failures: list


# Kit models

def strip_specify(text, where):
    """The kit's models without their specify blocks, which hold only zero delays and which
    Icarus refuses under -gspecify (an ifnone on an edge-sensitive path)."""
    kept = []
    inside = False
    blocks = 0
    for number, line in enumerate(text.splitlines(keepends=True), 1):
        word = line.strip()
        if word == "specify":
            if inside:
                raise BenchError(f"{where}, line {number}: specify inside a specify block")
            inside = True
            blocks += 1
        elif word == "endspecify":
            if not inside:
                raise BenchError(f"{where}, line {number}: endspecify without specify")
            inside = False
        elif not inside:
            kept.append(line)
    if inside:
        raise BenchError(f"{where}: the last specify block is not closed")
    if blocks == 0:
        raise BenchError(f"{where}: no specify block, so this is not the kit's model file")
    return "".join(kept)


def kit_models(work):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set, so the kit's Verilog models can't be found")
    try:
        folder = Path(pdk_root) / rules.kit_name() / KIT_MODELS
    except rules.RulesError as error:
        raise BenchError(str(error)) from None
    cells = folder / "sg13g2_stdcell.v"
    primitives = folder / "sg13g2_udp.v"
    for path in (cells, primitives):
        if not path.is_file():
            raise BenchError(f"no kit model file at {path}")
    copy = work / "sg13g2_stdcell.v"
    copy.write_text(strip_specify(cells.read_text(), cells))
    return [copy, primitives]


# Netlist

def planted_copy(netlist, patch, work):
    if not patch.is_file():
        raise BenchError(f"no patch at {patch}")
    copy = work / netlist.name
    shutil.copyfile(netlist, copy)
    applied = subprocess.run(["patch", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                              "-i", str(patch.resolve()), str(copy)],
                             capture_output=True, text=True)
    if applied.returncode != 0:
        message = (applied.stdout + applied.stderr).strip().splitlines()
        raise BenchError(f"{patch} does not apply to {netlist}: {message[-1] if message else 'no message'}")
    return copy


# Verdict

def verdict(output):
    """PASS or FAIL from the bench's own last line, which must agree with its failure lines."""
    lines = output.splitlines()
    failures = [line for line in lines if line.startswith(f"{TOP}: FAIL at ")]
    verdicts = [line for line in lines if line.startswith(f"{TOP}: PASS") or line.startswith(f"{TOP}: FAIL,")]
    if not verdicts:
        raise BenchError("the bench printed no verdict, so it did not run to its end")
    if len(verdicts) > 1:
        raise BenchError(f"the bench printed {len(verdicts)} verdicts")
    match = VERDICT.match(verdicts[0])
    if not match:
        raise BenchError(f"unparsed verdict: {verdicts[0]}")
    if match.group(2) is not None:
        if failures:
            raise BenchError(f"the bench says PASS after {len(failures)} failed checks")
        if int(match.group(2)) == 0:
            raise BenchError("the bench says PASS after no check")
        return Result(True, verdicts[0], [])
    failed, total = int(match.group(3)), int(match.group(4))
    if failed != len(failures) or failed == 0 or failed > total:
        raise BenchError(f"the verdict counts {failed} of {total} failed checks where "
                         f"{len(failures)} were printed")
    return Result(False, verdicts[0], failures)


# Run

def run(netlist, work, patch=None):
    netlist = Path(netlist)
    work = Path(work)
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not netlist.is_file():
        raise BenchError(f"no netlist at {netlist}")
    models = sorted(MODELS.glob("sg13seq_*.v"))
    if not models:
        raise BenchError(f"no sg13seq models in {MODELS}")

    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    if patch is not None:
        netlist = planted_copy(netlist, Path(patch), work)

    program = work / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", TOP, "-o", str(program),
                               str(BENCH), str(netlist), *map(str, models), *map(str, kit_models(work))],
                              capture_output=True, text=True)
    (work / "iverilog.txt").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        errors = [line for line in compiled.stderr.splitlines() if "warning" not in line]
        raise BenchError(f"iverilog failed on {netlist}: {errors[0] if errors else 'no message'}")

    simulated = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=work)
    (work / "vvp.txt").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp ended with status {simulated.returncode}")
    return verdict(simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13seq.scanbench",
                                     description="The scan chain block's shift and count bench.")
    parser.add_argument("netlist", help="the block's netlist, such as the flow's 6_final.v")
    parser.add_argument("--planted", metavar="PATCH", help="a deliberate test bug that the bench must catch")
    parser.add_argument("--work", help="the run folder, emptied first (default build/block/bench/NAME)")
    arguments = parser.parse_args(argv)

    name = "planted" if arguments.planted else "netlist"
    work = Path(arguments.work) if arguments.work else ROOT / "build" / "block" / "bench" / name
    try:
        result = run(arguments.netlist, work, arguments.planted)
    except BenchError as error:
        print(f"scanbench: {error}", file=sys.stderr)
        return 2

    for line in result.failures[:5]:
        print(line)
    if len(result.failures) > 5:
        print(f"... and {len(result.failures) - 5} more failed checks")
    if arguments.planted:
        caught = not result.passed
        print(f"scanbench: {'caught' if caught else 'MISSED'} {arguments.planted}: {result.summary}")
        return 0 if caught else 1
    print(f"scanbench: {arguments.netlist}: {result.summary}")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())

"""The library's flip-flop map file in the flow's own synthesis, with every kit flop dont_use."""

import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from sg13seq import libertyfile

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dff_map"
MAP_FILE = ROOT / "lib" / "sg13seq_dff_map.v"
OUR_LIBERTY = ROOT / "lib" / "sg13seq_typ_1p20V_25C.lib"
INSTANCE = re.compile(r"^\s*(sg13\w+)\s+\S+\s*\(", re.M)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set, so the flow's synthesis can't run"
    return Path(home)


@pytest.fixture(scope="module")
def sequential():
    kit = libertyfile.read_liberty(libertyfile.kit_liberty())
    ours = libertyfile.read_liberty(OUR_LIBERTY)
    return {name for name, cell in {**kit, **ours}.items() if cell.kind in ("ff", "latch")}


def synthesise(design, work, map_file=MAP_FILE):
    """The flow's synth step on one design of tests/cases/dff_map, and its netlist's cell counts."""
    home = flow_home()
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "--no-print-directory", "-f", str(home / "Makefile"),
               f"DESIGN_CONFIG={CASES / 'config.mk'}", f"DESIGN={design}", f"REPOSITORY={ROOT}",
               f"DFF_MAP_FILE={map_file}", f"WORK_HOME={work}", "NUM_CORES=1", "synth"]
    done = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    (work / "synth.txt").write_text(done.stdout + done.stderr)
    netlist = work / "results" / "ihp-sg13g2" / design / "base" / "1_2_yosys.v"
    if done.returncode != 0:
        return None, done.stdout + done.stderr
    return Counter(INSTANCE.findall(netlist.read_text())), done.stdout


def registers(counts, sequential):
    return {cell: count for cell, count in counts.items() if cell in sequential}


# Mapping

def test_counter_registers_are_ours(tmp_path, sequential):
    counts, log = synthesise("counter", tmp_path)
    assert counts is not None, log[-2000:]
    assert registers(counts, sequential) == {"sg13seq_edfrbp_1": 8}


def test_each_register_kind_takes_its_cell(tmp_path, sequential):
    # group sizes 3, 2, 4, 1, 5 and 6, so that a kind mapped to the wrong cell changes a count
    counts, log = synthesise("registers", tmp_path)
    assert counts is not None, log[-2000:]
    assert registers(counts, sequential) == {
        "sg13seq_edfrbp_1": 3 + 2,
        "sg13seq_dfsbp_1": 4 + 1,
        "sg13g2_dfrbp_1": 5 + 6,
    }
    assert counts["sg13g2_mux2_1"] == 1


def test_set_and_reset_together_stop_the_synthesis(tmp_path):
    counts, log = synthesise("set_and_reset", tmp_path)
    assert counts is None
    assert "cannot be legalized" in log


def test_without_the_map_file_no_register_takes_the_enable_flop(tmp_path, sequential):
    # The flow's dfflibmap alone, with the same dont_use list, takes no enable cell. It
    # turns each reset register into our set flop between inverters and the enable into logic.
    counts, log = synthesise("counter", tmp_path, map_file="")
    assert counts is not None, log[-2000:]
    assert registers(counts, sequential) == {"sg13seq_dfsbp_1": 8}


def test_garbled_map_file_fails(tmp_path):
    garbled = tmp_path / "garbled_map.v"
    garbled.write_text(MAP_FILE.read_text().replace("endmodule", "", 1))
    counts, log = synthesise("counter", tmp_path / "work", map_file=garbled)
    assert counts is None


def test_missing_map_file_fails(tmp_path):
    counts, log = synthesise("counter", tmp_path, map_file=tmp_path / "nosuch_map.v")
    assert counts is None


# Map file

def test_module_names_are_what_the_flow_reads():
    # the flow lists the modules with this expression and legalises every register to them
    names = re.findall(r"^[ \t]*module[ \t]+([A-Za-z_$][A-Za-z0-9_$]*)", MAP_FILE.read_text(), re.M | re.I)
    assert sorted(names) == sorted(["$_DFFE_PN0P_", "$_DFFE_PP_", "$_DFF_PN1_", "$_DFFE_PN1P_",
                                    "$_DFF_PN0_", "$_DFF_P_"])

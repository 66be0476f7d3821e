"""The kit-overlap check, on small cases of our own and on the kit's typical Liberty."""

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import tomllib

import pytest

from sg13seq import circuits, expression, kitcheck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kitcheck"

NEAREST = {
    "sg13seq_edfrbp_1": "sg13g2_dfrbp_1",
    "sg13seq_dfsbp_1": "sg13g2_dfrbp_1",
    "sg13seq_sdfsbp_1": "sg13g2_sdfrbp_1",
    "sg13seq_edfrbp_2": "sg13g2_dfrbp_2",
    "sg13seq_dfsbp_2": "sg13g2_dfrbp_2",
    "sg13seq_sdfsbp_2": "sg13g2_sdfrbp_2",
    "sg13seq_dfbbp_1": "sg13g2_dfrbp_1",
    "sg13seq_sedfxbp_1": "sg13g2_sdfrbp_1",
    "sg13seq_sdfbbp_2": "sg13g2_sdfbbp_1",
}


# The kit's Liberty takes seconds to parse, so it is read once.
@pytest.fixture(scope="session")
def kit():
    return kitcheck.read_liberty(kitcheck.kit_liberty())


@pytest.fixture(scope="module")
def verdicts(kit):
    cells = kitcheck.read_cells(CASES / "against_kit.toml")
    return {verdict.cell: verdict for verdict in kitcheck.check(cells, kit)}


def truth(text, names="ABC"):
    values, full = expression.variable_values(len(names))
    return expression.evaluate(expression.parse_expression(text, names), dict(zip(names, values)), full)


# Expressions
@pytest.mark.parametrize("text, same", [
    ("A B", "A&B"), ("A*B", "A&B"), ("A(B)", "A&B"), ("A+B", "A|B"), ("A'", "!A"),
    ("(A+B)'", "!(A|B)"), ("A^B&C", "(A^B)&C"), ("A|B&C", "A|(B&C)"), ("!A B", "(!A)&B"),
    ("A&1|0", "A"), ("A''", "A"),
])
def test_expression_syntax(text, same):
    assert truth(text) == truth(same)


@pytest.mark.parametrize("text, message", [
    ("A&X", "unknown name 'X'"), ("(A&B", "unbalanced parenthesis"), ("A&B)", "unbalanced parenthesis"),
    ("A&&B", "unexpected '&'"), ("A^", "ends early"), ("", "empty expression"), ("A#B", "bad character '#'"),
    ("10", "bad character '1'"),
])
def test_expression_errors(text, message):
    with pytest.raises(expression.ExpressionError, match=message):
        expression.parse_expression(text, "AB")


# Table against circuits
@pytest.mark.parametrize("name", sorted(circuits.CELLS))
def test_table_pins_are_wired_in_the_circuit(name, table):
    circuit = circuits.cell(name, table)
    devices = list(circuit.transistors())
    channels = {net for device in devices for net in (device.drain, device.source)}
    [proposed] = [cell for cell in kitcheck.read_cells(kitcheck.CELLS_FILE) if cell.name == name]
    assert circuit.inputs == proposed.inputs and circuit.outputs == list(proposed.outputs)
    assert set(circuit.inputs) <= channels | {device.gate for device in devices}
    assert set(circuit.outputs) <= channels


def test_a_cell_missing_from_the_table_fails(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text("[sg13seq_dfsbp_1]\ninputs = [\"CLK\"]\n")
    with pytest.raises(circuits.CircuitError, match="no outputs for sg13seq_dfsbp_1"):
        circuits.pins("sg13seq_dfsbp_1", table)
    with pytest.raises(circuits.CircuitError, match="no nosuch"):
        circuits.pins("nosuch", table)


def test_every_list_of_drawn_cells_is_the_circuit_list():
    drawn = list(circuits.CELLS)
    makefile = (ROOT / "Makefile").read_text()
    [line] = [line for line in makefile.splitlines() if line.startswith("CELLS :=")]
    assert line.split(":=")[1].split() == drawn
    with open(ROOT / "signoff" / "sg13seq.toml", "rb") as handle:
        assert tomllib.load(handle)["library"]["cells"] == drawn


# Against the kit
def test_plan_cells_pass(kit):
    lines = kitcheck.report(kitcheck.check(kitcheck.read_cells(kitcheck.CELLS_FILE), kit))
    assert lines == [f"{name}: new, nearest shipped flop {nearest}" for name, nearest in NEAREST.items()] \
        + ["kitcheck: PASS, 9 cells"]


def test_kit_sequential_cells_match_only_themselves(kit):
    compared = [cell for cell in kit.values() if cell.kind in kitcheck.FUNCTIONS]
    assert len(compared) == 14
    for cell in compared:
        renamed = dataclasses.replace(cell, name=f"sgt_{cell.name}", nearest="sg13g2_dfrbp_1")
        [verdict] = kitcheck.check([renamed], kit)
        assert [name for name, _ in verdict.overlaps] == [cell.name]


def test_same_function_overlaps(verdicts):
    assert verdicts["sgt_scan_1"].overlaps == [
        ("sg13g2_sdfrbp_1", {"TE": "SCE", "TI": "SCD", "CK": "CLK", "RN": "RESET_B", "DATA": "D"})]
    assert [name for name, _ in verdicts["sgt_sbb_1"].overlaps] == ["sg13g2_sdfbbp_1"]
    assert [name for name, _ in verdicts["sgt_latch_1"].overlaps] == ["sg13g2_dlhq_1"]


@pytest.mark.parametrize("name", ["sgt_scan_4", "sgt_scanspare_1", "sgt_sbbvar_1", "sgt_testcell_1", "sgt_latchff_1"])
def test_near_misses_pass(verdicts, name):
    assert verdicts[name].passed, verdicts[name].line()


def test_kit_name_fails(verdicts):
    verdict = verdicts["sg13g2_dfrbp_2"]
    assert verdict.line() == "sg13g2_dfrbp_2: FAIL, name taken by the kit, nearest shipped flop sg13g2_dfrbp_2"


@pytest.mark.parametrize("name, problem", [("sgt_nearnone_1", "sg13g2_nosuch_1 is not in the kit"),
                                           ("sgt_nearlatch_1", "sg13g2_dlhq_1 is not a flop")])
def test_nearest_must_be_a_kit_flop(verdicts, name, problem):
    assert verdicts[name].line() == f"{name}: FAIL, nearest shipped flop {problem}"


# Small Liberty files
@pytest.mark.parametrize("proposed, library, status", [
    ("true", "true", 1), ("true", "inverted", 0), ("inverted", "true", 0), ("inverted", "inverted", 1)])
def test_output_polarity(run_main, proposed, library, status):
    result = run_main(kitcheck.main, "--cells", CASES / f"polarity_{proposed}.toml", "--liberty", CASES / f"polarity_{library}.lib")
    last = "kitcheck: PASS, 1 cells" if status == 0 else "kitcheck: FAIL, 1 of 1 cells"
    assert (result[0], result[1].splitlines()[-1]) == (status, last)


# IQN equals !IQ in every state but clear and preset together, which this flop lacks.
@pytest.mark.xfail(strict=True, reason="state variables are free in the truth tables, so IQN and !IQ differ")
def test_second_state_variable_matches_the_complement(run_main):
    result = run_main(kitcheck.main, "--cells", CASES / "complement_written.toml", "--liberty", CASES / "polarity_inverted.lib")
    assert result[0] == 1


@pytest.mark.parametrize("arguments, message", [
    (["--liberty", CASES / "missing.lib"], "no Liberty file at .*missing.lib"),
    (["--liberty", CASES / "garbled.lib"], "garbled.lib is not valid Liberty, line 9"),
    (["--kit", "nokit"], "unknown kit 'nokit', the known kits are ihp-sg13g2"),
    (["--liberty", CASES / "bad_function.lib", "--cells", CASES / "polarity_true.toml"],
     "tst_flop_1, next_state: unbalanced parenthesis in '\\(D'"),
    (["--liberty", CASES / "polarity_true.lib", "--cells", CASES / "bad_expression.toml"],
     "sgt_dfq_1, output Q: unknown name 'EN'"),
    (["--liberty", CASES / "polarity_true.lib", "--cells", CASES / "wrong_drive.toml"],
     "drive 2 does not match the number that ends the name"),
    (["--liberty", CASES / "polarity_true.lib", "--cells", CASES / "garbled.lib"], "can't read the cell table"),
    (["--kit", "ihp-sg13g2", "--liberty", CASES / "polarity_true.lib"], "not allowed with argument --kit"),
])
def test_input_problems_stop(run_main, arguments, message):
    status, out, err = run_main(kitcheck.main, *arguments)
    assert (status, out) == (2, "")
    assert len(err.splitlines()) == 1
    assert err.startswith("kitcheck: ")
    assert re.search(message, err), err


def test_unset_pdk_root_stops(run_main, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    status, out, err = run_main(kitcheck.main)
    assert (status, out, err) == (2, "", "kitcheck: PDK_ROOT is not set, so the Liberty of ihp-sg13g2 can't be found\n")


def test_module_runs(tmp_path):
    result = subprocess.run([sys.executable, "-m", "sg13seq.kitcheck", "--kit", "nokit"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert (result.returncode, result.stdout) == (2, "")
    assert result.stderr == "kitcheck: unknown kit 'nokit', the known kits are ihp-sg13g2\n"

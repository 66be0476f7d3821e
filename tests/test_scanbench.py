"""The shift and count bench of the scan chain block, on its source netlist and on planted copies."""

from pathlib import Path

import pytest

from sg13seq import scanbench

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "block" / "scan_chain" / "scan_chain.v"
SWAP = ROOT / "tests" / "cases" / "scan_chain" / "swap_two_links.patch"
TOP = scanbench.TOP


# Whole bench

def test_source_netlist_passes(tmp_path):
    result = scanbench.run(SOURCE, tmp_path / "run")
    assert result.passed, result.failures[:3]
    assert result.failures == []


def test_swapped_links_are_caught(tmp_path):
    result = scanbench.run(SOURCE, tmp_path / "run", SWAP)
    assert not result.passed
    assert any("shifts the pattern" in line for line in result.failures)
    assert SOURCE.read_text().count(".SCD(chain3),") == 1


def test_planted_command_line(tmp_path, run_main):
    status, out, err = run_main(scanbench.main, "--planted", SWAP, "--work", tmp_path / "run", SOURCE)
    assert status == 0, err
    assert "caught" in out


@pytest.mark.parametrize("original, changed, failed_check", [
    # without RESET_B the counter never clears, so the first check fails
    (".RESET_B(rst_n),", ".RESET_B(1'b1),", "RESET_B clears the counter"),
    (".E(enable),", ".E(1'b1),", "holds while disabled"),
])
def test_broken_netlist_is_caught(tmp_path, original, changed, failed_check):
    netlist = tmp_path / "broken.v"
    netlist.write_text(SOURCE.read_text().replace(original, changed))
    result = scanbench.run(netlist, tmp_path / "run")
    assert not result.passed
    assert any(failed_check in line for line in result.failures)


# Inputs that stop the bench

def test_missing_netlist_fails(tmp_path, run_main):
    status, out, err = run_main(scanbench.main, "--work", tmp_path / "run", tmp_path / "nosuch.v")
    assert (status, out) == (2, "")
    assert err.startswith("scanbench: no netlist") and err.count("\n") == 1, err


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.v"
    netlist.write_text(SOURCE.read_text().replace("endmodule", ""))
    with pytest.raises(scanbench.BenchError, match="iverilog failed"):
        scanbench.run(netlist, tmp_path / "run")


def test_patch_that_does_not_apply_fails(tmp_path):
    netlist = tmp_path / "renamed.v"
    netlist.write_text(SOURCE.read_text().replace("chain3", "link3_q"))
    with pytest.raises(scanbench.BenchError, match="does not apply"):
        scanbench.run(netlist, tmp_path / "run", SWAP)


def test_missing_patch_fails(tmp_path):
    with pytest.raises(scanbench.BenchError, match="no patch"):
        scanbench.run(SOURCE, tmp_path / "run", tmp_path / "nosuch.patch")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(scanbench.BenchError, match="PDK_ROOT"):
        scanbench.run(SOURCE, tmp_path / "run")


# Verdict

def test_pass_verdict():
    result = scanbench.verdict(f"some line\n{TOP}: PASS, 535 checks\n")
    assert result.passed and result.summary.endswith("535 checks")


def test_fail_verdict_counts_its_lines():
    output = "\n".join([f"{TOP}: FAIL at 1.0 ns: one", f"{TOP}: FAIL at 2.0 ns: two",
                        f"{TOP}: FAIL, 2 of 9 checks failed"])
    result = scanbench.verdict(output)
    assert not result.passed
    assert len(result.failures) == 2


@pytest.mark.parametrize("output, message", [
    ("", "no verdict"),
    (f"{TOP}: FAIL at 1.0 ns: one\n", "no verdict"),
    (f"{TOP}: PASS, 3 checks\n{TOP}: PASS, 3 checks\n", "2 verdicts"),
    (f"{TOP}: FAIL at 1.0 ns: one\n{TOP}: PASS, 3 checks\n", "PASS after 1 failed"),
    (f"{TOP}: PASS, 0 checks\n", "no check"),
    (f"{TOP}: PASS, many checks\n", "unparsed"),
    (f"{TOP}: FAIL at 1.0 ns: one\n{TOP}: FAIL, 2 of 9 checks failed\n", "where 1 were printed"),
    (f"{TOP}: FAIL, 0 of 9 checks failed\n", "where 0 were printed"),
])
def test_verdicts_that_do_not_decide_fail(output, message):
    with pytest.raises(scanbench.BenchError, match=message):
        scanbench.verdict(output)


# Kit models

def test_specify_blocks_are_stripped():
    text = "module a;\n  specify\n    (A => X) = 0;\n  endspecify\nendmodule\n"
    assert scanbench.strip_specify(text, "models") == "module a;\nendmodule\n"


@pytest.mark.parametrize("text, message", [
    ("module a;\nendmodule\n", "no specify block"),
    ("specify\nspecify\nendspecify\n", "inside a specify block"),
    ("endspecify\n", "without specify"),
    ("specify\n(A => X) = 0;\n", "not closed"),
])
def test_unbalanced_models_fail(text, message):
    with pytest.raises(scanbench.BenchError, match=message):
        scanbench.strip_specify(text, "models")

"""The cross-check's judge, waveform reader and exit codes, on synthetic waves and the ideal flop."""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from sg13seq import characterise, crosscheck, timing
from sg13seq.crosscheck import CrossCheckError, Expectation, Waves

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crosscheck"
IDEAL = ROOT / "tests" / "cases" / "characterise"
VDD = 1.2
CLOCK_AT = 1.0
REFERENCE = 0.3


def edge(time, at, start, end, ramp=0.05):
    share = np.clip((time - at) / ramp + 0.5, 0, 1)
    return (start + (end - start) * share) * VDD


def waves(q, qn, time):
    return Waves(time, {"v(q)": q, "v(q_n)": qn, "i(vvdd)": np.zeros_like(time)})


@pytest.fixture
def time():
    return np.linspace(0, 3, 3001)


# Judge

@pytest.mark.parametrize("final, passed", [(0.89, False), (0.91, True)])
def test_final_value(time, final, passed):
    q = edge(time, 1.3, 0, final)
    qn = edge(time, 1.3, 1, 0)
    expectation = Expectation(stored=1, moves=True, watch_from=CLOCK_AT, pushout=False)
    assert crosscheck.judge(waves(q, qn, time), expectation, VDD).passed is passed


@pytest.mark.parametrize("node", ["v(q)", "v(q_n)"])
@pytest.mark.parametrize("height, passed", [(0.11, False), (0.09, True)])
def test_glitch(time, node, height, passed):
    q = np.full_like(time, VDD)
    qn = np.zeros_like(time)
    bump = height * VDD * np.exp(-(((time - 1.5) / 0.05) ** 2))
    if node == "v(q)":
        q = q - bump
    else:
        qn = qn + bump
    expectation = Expectation(stored=1, moves=False, watch_from=0.5)
    assert crosscheck.judge(waves(q, qn, time), expectation, VDD).passed is passed


def test_glitch_before_the_inputs_are_set_is_ignored(time):
    q = VDD - 0.5 * VDD * np.exp(-(((time - 0.2) / 0.05) ** 2))
    expectation = Expectation(stored=1, moves=False, watch_from=0.5)
    assert crosscheck.judge(waves(q, np.zeros_like(time), time), expectation, VDD).passed


@pytest.mark.parametrize("node", ["v(q)", "v(q_n)"])
@pytest.mark.parametrize("pushout, passed", [(1.11, False), (1.09, True)])
def test_pushout(time, node, pushout, passed):
    late = CLOCK_AT + pushout * REFERENCE
    on_time = CLOCK_AT + REFERENCE
    q = edge(time, late if node == "v(q)" else on_time, 0, 1)
    qn = edge(time, late if node == "v(q_n)" else on_time, 1, 0)
    expectation = Expectation(stored=1, moves=True, watch_from=0.9, clock_at=CLOCK_AT,
                              reference=(REFERENCE, REFERENCE))
    assert crosscheck.judge(waves(q, qn, time), expectation, VDD).passed is passed


def test_pushout_counts_the_last_crossing(time):
    q = edge(time, 1.3, 0, 1) - edge(time, 1.4, 0, 1) + edge(time, 1.5, 0, 1)
    qn = edge(time, 1.3, 1, 0)
    expectation = Expectation(stored=1, moves=True, watch_from=0.9, clock_at=CLOCK_AT,
                              reference=(REFERENCE, REFERENCE))
    verdict = crosscheck.judge(waves(q, qn, time), expectation, VDD)
    assert not verdict.passed and verdict.reason.startswith("Q delay")


# Waveforms and decks

def test_missing_waves_fail(tmp_path):
    with pytest.raises(CrossCheckError, match="cannot be read"):
        crosscheck.read_waves(tmp_path / "waves.txt", ["v(q)"])


@pytest.mark.parametrize("text", [
    "",
    " time v(q_n) v(q)\n 0 0 1\n 1e-9 0 1\n",
    " time v(q) v(q_n)\n 0 0 1\n 1e-9 0\n",
    " time v(q) v(q_n)\n 0 0 1\n 1e-9 0 x\n",
    " time v(q) v(q_n)\n 0 0 1\n",
    " time v(q) v(q_n)\n 0 0 1\n 1e-9 0 nan\n",
    " time v(q) v(q_n)\n 1e-9 0 1\n 0 0 1\n",
])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(CrossCheckError):
        crosscheck.read_waves(path, ["v(q)", "v(q_n)"])


def test_narrow_pulse_keeps_its_width(time):
    points = crosscheck.pwl(0, [(1.0, 0.8, 1), (1.3, 0.8, 0)])
    level = np.interp(time, *zip(*points))
    rises = crosscheck.crossings(time, level, 0.5, True)
    falls = crosscheck.crossings(time, level, 0.5, False)
    assert max(level) == pytest.approx((0.3 + 0.8) / 1.6, abs=1e-3)
    assert falls[0] - rises[0] == pytest.approx(0.3, abs=2e-3)


def test_ngspice_failure_fails(tmp_path):
    deck = "* no circuit\n.tran 10p 1n\n.control\nrun\nquit\n.endc\n.end\n"
    with pytest.raises(CrossCheckError):
        crosscheck.simulate(deck, tmp_path / "run", ["v(q)"], 1.0)


# Exit codes

def ideal_arguments(tmp_path, results, *more):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    shutil.copy(IDEAL / "ideal_flop.sp", netlists / "ideal_flop.spice")
    return [str(results), "--cells", "ideal_flop", "--netlists", str(netlists),
            "--cells-file", str(IDEAL / "cells.toml"), "--out", str(tmp_path / "out"), "--workers", "2", *more]


def test_missing_results_exit_2(tmp_path, capsys):
    code = crosscheck.main(ideal_arguments(tmp_path, tmp_path / "nowhere"))
    assert code == 2
    assert "cannot run" in capsys.readouterr().err


def test_missing_netlist_exits_2(tmp_path, capsys):
    arguments = ideal_arguments(tmp_path, CASES / "moved", "--figures", "setup")
    (tmp_path / "netlists" / "ideal_flop.spice").unlink()
    assert crosscheck.main(arguments) == 2
    assert "netlist cannot be read" in capsys.readouterr().err


def test_missing_section_exits_2(tmp_path, capsys):
    results = tmp_path / "results" / "typ_1p20V_25C"
    results.mkdir(parents=True)
    (results / "ideal_flop.json").write_text(json.dumps({"name": "ideal_flop", "constraints": {}}))
    code = crosscheck.main(ideal_arguments(tmp_path, tmp_path / "results", "--figures", "setup"))
    assert code == 2
    assert "lack constraints.D" in capsys.readouterr().err


def test_moved_setup_disagrees(tmp_path, capsys):
    # The ideal flop's setup at (1,1) is near 0.5 ns, and the case holds it 30 % high.
    code = crosscheck.main(ideal_arguments(tmp_path, CASES / "moved", "--figures", "setup"))
    output = capsys.readouterr()
    assert code == 1, output.err
    assert "disagreement: ideal_flop setup D rise (1,1)" in output.err
    report = (tmp_path / "out" / "report.md").read_text()
    assert "| ideal_flop | typ_1p20V_25C | setup D rise | (1,1) | 0.6500 |" in report


def test_unknown_cell_exits_2(tmp_path, run_main):
    arguments = ideal_arguments(tmp_path, CASES / "moved", "--figures", "setup")
    arguments[arguments.index("ideal_flop")] = "nosuch"
    status, out, err = run_main(crosscheck.main, *arguments)
    assert (status, out) == (2, "")
    assert err == f"crosscheck: unknown cell nosuch, there is no cell nosuch in {IDEAL / 'cells.toml'}\n"


def test_missing_results_exit_2_with_one_line(tmp_path, run_main):
    status, out, err = run_main(crosscheck.main, tmp_path / "nowhere", "--out", tmp_path / "out")
    assert (status, out) == (2, "")
    assert err == f"crosscheck: there are no results in {tmp_path / 'nowhere' / 'typ_1p20V_25C'}\n"


# Pin capacitance

def capacitance(tmp_path, cell, table_ff=(10.0, 10.0)):
    """The capacitance check of D on one of the ideal loads: its larger rise and fall in fF, and its verdict."""
    corner = characterise.corners()["typ_1p20V_25C"]
    roles = timing.describe("ideal_flop", IDEAL / "cells.toml")
    results = {"capacitance": {"D": [value / 1000 for value in table_ff]}}
    check = crosscheck.CellChecks(cell, corner, results, roles).capacitance_check("D", {"D": 0}, 0)
    netlist = (CASES / "capacitors.sp").resolve()
    ports = crosscheck.subckt_ports(netlist, cell)
    found = {}
    for bench in check.runs():
        text = crosscheck.deck(cell, corner, netlist, ports, roles.inputs, bench)
        found[bench.name], _ = crosscheck.simulate(text, tmp_path / bench.name, crosscheck.columns(roles.inputs),
                                                   bench.stop)
    larger = [1000 * value for value in check.measure(found, corner.vdd)]
    return larger, check.decide(found, corner.vdd)[2]


def test_capacitance_of_a_plain_capacitor(tmp_path):
    larger, verdict = capacitance(tmp_path, "plain_load")
    assert larger == pytest.approx([10.0, 10.0], rel=0.01)
    assert verdict == "agrees"


@pytest.mark.parametrize("cell", ["clock_high_load", "clock_low_load"])
def test_capacitance_takes_the_larger_clock_level(tmp_path, cell):
    larger, verdict = capacitance(tmp_path, cell, (15.0, 15.0))
    assert larger == pytest.approx([15.0, 15.0], rel=0.01)
    assert verdict == "agrees"


@pytest.mark.parametrize("table_ff, verdict", [((10.4, 10.0), "agrees"), ((10.6, 10.0), "disagrees"),
                                              ((10.0, 9.6), "agrees"), ((10.0, 9.4), "disagrees")])
def test_capacitance_tolerance(tmp_path, table_ff, verdict):
    assert capacitance(tmp_path, "plain_load", table_ff)[1] == verdict


def test_capacitance_missing_from_the_results_fails():
    corner = characterise.corners()["typ_1p20V_25C"]
    roles = timing.describe("ideal_flop", IDEAL / "cells.toml")
    checks = crosscheck.CellChecks("ideal_flop", corner, {"capacitance": {}}, roles)
    with pytest.raises(CrossCheckError, match="lack capacitance.D"):
        checks.capacitance_check("D", {"D": 0}, 0)


# State stored by an asynchronous pin, and the print step

def test_prior_stored_by_a_reset_pulse():
    corner = characterise.corners()["typ_1p20V_25C"]
    roles = timing.describe("sg13seq_edfrbp_1")
    [reset] = roles.asyncs
    checks = crosscheck.CellChecks("sg13seq_edfrbp_1", corner, {}, roles, step=0.002)
    bench = checks.prepared("loaded", 0, {"D": 0, "E": 1, "RESET_B": 1}, loaded_by=reset)
    assert roles.next_value(bench.start, 0) == 1
    [(clock_fall, _, _)] = [edge for edge in bench.edges["CLK"] if edge[2] == 0]
    (asserted, _, low), (released, _, high) = sorted(bench.edges["RESET_B"])
    assert (low, high) == (0, 1)
    assert clock_fall < asserted < released < bench.inputs_at
    assert bench.edges["D"] == [(bench.inputs_at, crosscheck.INPUT_RAMP, 0)]
    assert ".tran 2p " in crosscheck.deck("sg13seq_edfrbp_1", corner, Path("x.spice"), [], roles.inputs, bench)


def test_reset_cannot_store_a_one():
    corner = characterise.corners()["typ_1p20V_25C"]
    roles = timing.describe("sg13seq_edfrbp_1")
    checks = crosscheck.CellChecks("sg13seq_edfrbp_1", corner, {}, roles)
    with pytest.raises(CrossCheckError, match="RESET_B cannot store 1"):
        checks.prepared("loaded", 1, {}, loaded_by=roles.asyncs[0])


def test_setup_is_judged_after_a_clock_load_and_after_a_reset():
    corner = characterise.corners()["typ_1p20V_25C"]
    roles = timing.describe("sg13seq_edfrbp_1")
    results = {"constraints": {"D": {"setup_rising": {edge: [[0.2] * 4] * 4 for edge in ("rise", "fall")}}}}
    checks = crosscheck.CellChecks("sg13seq_edfrbp_1", corner, results, roles)
    rising = checks.capture_check("setup", "D", "rise")
    assert [condition.label for condition in rising.conditions] == ["", "after RESET_B"]
    assert sorted(bench.name for bench in rising.runs()) == sorted(
        f"setup.D.rise.1{suffix}.{role}" for suffix in ("", ".RESET_B") for role in ("reference", "above", "below"))
    falling = checks.capture_check("setup", "D", "fall")
    assert [condition.label for condition in falling.conditions] == [""]
    with pytest.raises(CrossCheckError, match="no case of setup D fall starts from the value that RESET_B stores"):
        checks.capture_check("setup", "D", "fall", loaded_by=roles.asyncs[0])


@pytest.mark.parametrize("value, least, expected", [(0.01, 0.002, 0.002), (0.1, 0.002, 0.005), (0.04, 0.002, 0.002),
                                                    (0.041, 0.002, 0.00205), (-0.1, 0.002, 0.005)])
def test_margin_is_the_least_or_the_share_whichever_is_larger(value, least, expected):
    assert crosscheck.margin(value, least) == pytest.approx(expected)

import json
import math
import shutil
from pathlib import Path

import pytest

from sg13seq import characterise, timing, upset, upsetbench, upsetreport

CASES = Path(__file__).parent / "cases" / "upset"
TYPICAL = characterise.corners()["typ_1p20V_25C"]

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def row(node, charge, condition="clk1.q0", held=None, miss=False):
    result = upset.Result(held if held is not None else (charge * 0.96 if charge else 64.0), charge, 8, True)
    return {"key": f"{node}|{condition}|", "node": node, "condition": condition, "kinds": "np", "level": 1,
            "bisection": result, "sweep": result, "miss": miss}


# Lowest node

def test_lowest_picks_the_least_charge_in_either_order():
    heavy, light = row("s", 12.0), row("m", 7.5)
    assert upset.lowest([heavy, light])[0]["node"] == "m"
    assert upset.lowest([light, heavy])[0]["node"] == "m"


def test_lowest_ranks_a_node_above_the_top_last():
    never, light = row("q", None), row("m", 30.0)
    assert [entry["node"] for entry in upset.lowest([never, light], 2)] == ["m", "q"]
    assert [entry["node"] for entry in upset.lowest([light, never], 2)] == ["m", "q"]


# Brackets

def strikes(*pairs, down=True):
    return [upset.Strike(charge, upset_, down) for charge, upset_ in pairs]


def test_a_node_that_never_upsets_reads_as_above_the_top():
    result = upset.bracket(strikes((64.0, False)), "q", upset.SERIES_LIMIT, upset.BRACKET)
    assert result.above and result.value == math.inf
    assert result.shown() == "above 64 fC"
    assert upsetreport.charge(result) == "> 64"


def test_a_series_one_strike_past_its_limit_fails():
    series = strikes(*[(64.0 / 2 ** k, k < 9) for k in range(upset.SERIES_LIMIT + 1)])
    with pytest.raises(upset.UpsetError, match="past the limit"):
        upset.bracket(series, "m", upset.SERIES_LIMIT)
    upset.bracket(series[:upset.SERIES_LIMIT], "m", upset.SERIES_LIMIT)


def test_a_bracket_wider_than_five_percent_fails():
    with pytest.raises(upset.UpsetError, match="wider than"):
        upset.bracket(strikes((64.0, True), (9.4, False), (10.0, True)), "m", 9, upset.BRACKET)
    assert upset.bracket(strikes((64.0, True), (9.6, False), (10.0, True)), "m", 9, upset.BRACKET).upset == 10.0


def test_a_charge_that_held_above_one_that_upset_fails():
    with pytest.raises(upset.UpsetError, match="held while"):
        upset.bracket(strikes((64.0, True), (12.0, False), (10.0, True)), "m", 9)


def test_a_series_with_no_strike_at_the_top_fails():
    with pytest.raises(upset.UpsetError, match="none held"):
        upset.bracket(strikes((32.0, False)), "m", 9)


# Cross-check misses

def test_a_bisection_twice_the_sweep_is_a_miss_and_one_inside_is_not():
    swept = upset.Result(9.51, 11.31, 7, True)
    assert upset.is_miss(upset.Result(20.0, 20.75, 8, True), swept)
    assert not upset.is_miss(upset.Result(9.93, 10.37, 8, True), swept)


def test_the_widened_edges_of_the_sweep():
    swept = upset.Result(10.0, 11.9, 7, True)
    assert not upset.is_miss(upset.Result(9.0, 9.51, 8, True), swept)
    assert upset.is_miss(upset.Result(9.0, 9.49, 8, True), swept)
    assert not upset.is_miss(upset.Result(12.0, 12.49, 8, True), swept)
    assert upset.is_miss(upset.Result(12.0, 12.51, 8, True), swept)


def test_above_against_a_number_is_a_miss_either_way():
    above, found = upset.Result(64.0, None, 1, True), upset.Result(9.5, 10.0, 8, True)
    assert upset.is_miss(above, found) and upset.is_miss(found, above)
    assert not upset.is_miss(above, upset.Result(64.0, None, 1, True))


# Directions

def test_directions_follow_the_diffusion_and_the_level():
    assert upset.ways({"n"}) == [upset.DOWN]
    assert upset.ways({"p"}) == [upset.UP]
    assert upset.ways({"n", "p"}, 1) == [upset.DOWN]
    assert upset.ways({"n", "p"}, 0) == [upset.UP]
    assert upset.ways({"n", "p"}, None) is None
    assert upset.ways(set()) == [upset.DOWN, upset.UP]
    with pytest.raises(upset.UpsetError):
        upset.ways({"x"})


# ngspice output

DONE = "@ done 3"


def test_a_run_without_its_end_line_fails():
    with pytest.raises(upset.UpsetError, match="stopped before"):
        upset.parse("@ strike m|a| 64 1 1\n@ series m|a| 1\n", "case")


def test_a_garbled_strike_line_fails():
    with pytest.raises(upset.UpsetError, match="unreadable"):
        upset.parse(f"@ strike m|a| 64 maybe 1\n@ series m|a| 1\n{DONE}\n", "case")


def test_an_error_line_fails():
    with pytest.raises(upset.UpsetError, match="undecided"):
        upset.parse(f"@ error m|a| undecided: Q ends at 0.6 V\n{DONE}\n", "case")


def test_a_series_whose_count_disagrees_with_its_strikes_fails():
    with pytest.raises(upset.UpsetError, match="counted"):
        upset.parse(f"@ strike m|a| 64 1 1\n@ series m|a| 2\n{DONE}\n", "case")


def test_a_run_reads_back():
    log = upset.parse(f"@ level clk1.q0 m 1.2\n@ strike m|a| 64 0 1\n@ series m|a| 1\n{DONE}\n", "case")
    assert log.runs == 3 and log.levels[("clk1.q0", "m")] == 1.2
    assert log.strikes["m|a|"][0] == upset.Strike(64.0, False, True)


# Hand calculation on an RC node

def rc_subject(tmp_path):
    description = timing.from_entry("rcnode", {"inputs": ["CLK", "D"],
                                               "ff": {"clocked_on": "CLK", "next_state": "D"}}, "case")
    return upset.Subject("rcnode", description, CASES / "rcnode.spice", tmp_path / "none.gds",
                         tmp_path / "none.cdl")


def rc_plan(tmp_path, monkeypatch, nodes, limit=None):
    kinds = {"q": frozenset("np"), "q_n": frozenset("np"), "x": frozenset("n"), "y": frozenset("n")}
    monkeypatch.setattr(upset, "function_levels", lambda item, condition: {"q": 1, "q_n": 0})
    if limit is not None:
        original = upset.bisection
        monkeypatch.setattr(upset, "bisection",
                            lambda *arguments, **options: original(*arguments, **options, limit=limit))
    item = rc_subject(tmp_path)
    jobs = upset.plan_cell(item, TYPICAL, kinds, kinds, only={(node, "clk1.q1") for node in nodes})
    outcomes = {job.kind: upset.run_job(job, tmp_path / job.kind) for job in jobs}
    return upset.assemble(item, TYPICAL, jobs, outcomes)


@needs_ngspice
def test_critical_charge_of_a_capacitor_is_c_times_half_vdd(tmp_path, monkeypatch):
    rows, figures = rc_plan(tmp_path, monkeypatch, ["x", "y"])
    found = {entry["node"]: entry for entry in rows}

    # 10 fF pulled from VDD to VDD/2 by a pulse that its 10 us keeper cannot follow
    expected = 10.0 * TYPICAL.vdd / 2
    assert found["x"]["bisection"].down
    assert abs(found["x"]["bisection"].upset - expected) / expected < 0.10
    assert found["x"]["sweep"].held < expected <= found["x"]["sweep"].upset
    assert not found["x"]["miss"]

    # 200 fF would need 120 fC
    assert found["y"]["bisection"].above and found["y"]["sweep"].above
    assert figures["node_conditions"] == 2


@needs_ngspice
def test_a_series_that_needs_one_strike_past_its_limit_fails(tmp_path, monkeypatch):
    with pytest.raises(upset.UpsetError, match="no bracket after 7 strikes"):
        rc_plan(tmp_path, monkeypatch, ["x"], limit=upset.SERIES_LIMIT - 2)


# Report and bench

def study_file(folder, corner, cell, rows):
    path = Path(folder) / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    serial = [{**entry, "bisection": {"held_fc": entry["bisection"].held, "upset_fc": entry["bisection"].upset,
                                      "strikes": 8, "direction": "down"},
               "sweep": {"held_fc": entry["sweep"].held, "upset_fc": entry["sweep"].upset, "strikes": 7,
                         "direction": "down"}} for entry in rows]
    path.write_text(json.dumps({"rows": serial, "figures": {}}))


def test_margin_is_ours_less_the_kits(tmp_path):
    study_file(tmp_path, "typ", "sg13seq_dfsbp_1", [row("s", 12.0), row("m", 9.0)])
    study_file(tmp_path, "typ", "sg13g2_dfrbp_1", [row("net6", 10.0), row("net5", 14.0)])
    [entry] = upsetreport.summarise(tmp_path, ["sg13seq_dfsbp_1"], ["typ"])
    assert entry["margin"] == pytest.approx(-1.0)
    assert upsetreport.target_misses([entry]) == [entry]
    upsetreport.write([entry], tmp_path / "upset.md")
    text = (tmp_path / "upset.md").read_text()
    assert text.startswith("<!-- Generated by python -m sg13seq.upsetreport")
    assert "| sg13seq_dfsbp_1 | typ | 9 | sg13g2_dfrbp_1 | 10 | -1 | 0 |" in text


def test_a_garbled_study_fails(tmp_path):
    (tmp_path / "typ").mkdir()
    (tmp_path / "typ" / "sg13seq_dfsbp_1.json").write_text("{\"rows\": [")
    with pytest.raises(upset.UpsetError, match="cannot be read"):
        upset.read_study(tmp_path, "typ", "sg13seq_dfsbp_1")
    with pytest.raises(upset.UpsetError, match="no study"):
        upset.read_study(tmp_path, "slow", "sg13seq_dfsbp_1")


def test_the_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert upsetbench.main(["sg13seq_dfsbp_1"]) == 2
    assert "not set" in capsys.readouterr().err


def test_an_unknown_cell_fails():
    with pytest.raises(upset.UpsetError, match="unknown cell nosuch"):
        upset.nearest_flop("nosuch")


# Conditions

def test_every_data_input_is_held_at_the_complement_of_the_stored_value():
    found = upset.conditions(timing.describe("sg13seq_sdfsbp_1"))
    assert len(found) == 8
    for condition in found:
        hold = dict(condition.hold)
        assert hold["D"] == hold["SCD"] == 1 - condition.stored
        assert hold["SET_B"] == 1
    assert {(c.clock, c.stored, dict(c.hold)["SCE"]) for c in found} == {
        (clock, stored, select) for clock in (0, 1) for stored in (0, 1) for select in (0, 1)}


def test_the_enable_flop_is_struck_at_both_levels_of_e():
    found = upset.conditions(timing.describe("sg13seq_edfrbp_1"))
    assert sorted(c.label for c in found) == sorted(
        f"clk{clock}.q{stored}.E{level}" for clock in (0, 1) for stored in (0, 1) for level in (0, 1))
    for condition in found:
        load = dict(condition.load)
        assert load["E"] == 1 and load["D"] == condition.stored and load["RESET_B"] == 1


# Command lines

def test_study_of_an_unknown_cell_exits_2(tmp_path, run_main):
    status, out, err = run_main(upset.main, "--cells", "nosuch", "--corners", "typ_1p20V_25C",
                                "--netlists", tmp_path, "--out", tmp_path / "out")
    assert (status, out) == (2, "")
    assert err.startswith("upset: unknown cell nosuch, ") and err.count("\n") == 1, err


def test_study_without_a_netlist_exits_2(tmp_path, run_main):
    status, out, err = run_main(upset.main, "--cells", "sg13seq_dfsbp_1", "--corners", "typ_1p20V_25C",
                                "--netlists", tmp_path, "--out", tmp_path / "out")
    assert (status, out) == (2, "")
    assert err == f"upset: there is no extracted netlist {tmp_path / 'sg13seq_dfsbp_1.spice'}\n"


@pytest.fixture
def signoff_settings(monkeypatch, tmp_path):
    settings = {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
                "SIGNOFF_TEMP": "25", "SIGNOFF_HEADER": str(tmp_path / "header.sp"),
                "SIGNOFF_NETLIST": str(tmp_path / "cell.spice"), "SIGNOFF_DIR": str(tmp_path / "bench")}
    for name, setting in settings.items():
        monkeypatch.setenv(name, setting)


def test_bench_of_an_unknown_cell_exits_2(signoff_settings, tmp_path, run_main):
    status, out, err = run_main(upsetbench.main, "nosuch", "--study", tmp_path / "study")
    assert (status, out) == (2, "")
    assert err.startswith("upsetbench: unknown cell nosuch, ") and err.count("\n") == 1, err


def test_bench_without_a_study_exits_2(signoff_settings, tmp_path, run_main):
    status, out, err = run_main(upsetbench.main, "sg13seq_dfsbp_1", "--study", tmp_path / "study")
    assert (status, out) == (2, "")
    assert err.startswith("upsetbench: ") and "no study" in err and err.count("\n") == 1, err


def test_report_of_an_unknown_cell_exits_2(tmp_path, run_main):
    status, out, err = run_main(upsetreport.main, "--cells", "nosuch", "--corners", "typ_1p20V_25C",
                                "--study", tmp_path, "--out", tmp_path / "upset.md")
    assert (status, out) == (2, "")
    assert err.startswith("upsetreport: unknown cell nosuch, ") and err.count("\n") == 1, err


def test_report_without_a_study_exits_2(tmp_path, run_main):
    status, out, err = run_main(upsetreport.main, "--cells", "sg13seq_dfsbp_1", "--corners", "typ_1p20V_25C",
                                "--study", tmp_path, "--out", tmp_path / "upset.md")
    assert (status, out) == (2, "")
    assert err.startswith("upsetreport: ") and "no study" in err and err.count("\n") == 1, err


def test_a_margin_against_a_node_above_the_top_is_a_target_miss_in_either_order():
    never, found = upset.Result(64.0, None, 1, True), upset.Result(9.6, 10.0, 8, True)
    for ours, kit in ((never, found), (found, never)):
        assert upsetreport.margin(ours, kit) is None
        assert upsetreport.target_misses([{"margin": upsetreport.margin(ours, kit)}])
    assert upsetreport.margin(found, upset.Result(11.0, 11.5, 8, True)) == pytest.approx(-1.5)
    assert upsetreport.margin(upset.Result(11.0, 11.5, 8, True), found) == pytest.approx(1.5)
    assert upsetbench.value(never) == upset.TOP_FC and upsetbench.value(found) == 10.0

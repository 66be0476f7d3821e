"""Tests of the characteriser: its searches on an ideal flop, the tables it picks and the output it reads."""

import json
import math
import re
from pathlib import Path

import pytest

from sg13seq import characterise as ch
from sg13seq import timing

CASES = Path(__file__).parent / "cases" / "characterise"
CELLS = CASES / "cells.toml"
NETLIST = CASES / "ideal_flop.sp"
CORNER = ch.Corner("test", "mos_tt", 1.2, 25)

# The ideal flop's time constants, from its netlist
MASTER_TAU = 1e3 * 100e-15 * 1e9
SLAVE_TAU = 10e3 * 10e-15 * 1e9


def plan():
    return ch.Plan("ideal_flop", CORNER, cells_file=CELLS)


def search(folder, kind="setup", **options):
    flop = plan()
    before = kind == "setup"
    conditions = flop.priors(flop.timing.capture_cases("D", 1, before))
    program, count = flop.constraint_searches(f"{kind}rise", "D", 1, before, conditions, points={(0, 0)},
                                              **options)
    job = ch.Job("ideal_flop", CORNER, "test", flop.inputs, flop.outputs, program)
    return ch.run_job(job, NETLIST, folder / "run")


# Searches on the ideal flop

def test_setup_matches_the_hand_calculation(tmp_path):
    # Q is the master's level at the clock edge, reached through the slave's RC. A 10 %
    # pushout of Q's crossing of VDD/2 needs the master at 1 - exp(-0.7625) of VDD, which
    # an RC charge reaches after ln(16) time constants.
    outcome = search(tmp_path)
    assert outcome.values[("setuprise.0.0.0", "value")] == pytest.approx(MASTER_TAU * math.log(16), rel=0.02)
    reference = outcome.values[("rsetuprise00", "reference")] * 1e9
    assert reference == pytest.approx(SLAVE_TAU * math.log(2), rel=0.03)


def test_hold_of_the_ideal_flop_is_near_zero(tmp_path):
    outcome = search(tmp_path, kind="hold")
    assert abs(outcome.values[("holdrise.0.0.0", "value")]) < 0.016


def test_search_one_transient_past_its_limit_fails(tmp_path):
    needed = int(search(tmp_path).values[("setuprise.0.0.0", "count")])
    assert search(tmp_path, limit=needed).values[("setuprise.0.0.0", "count")] == needed
    with pytest.raises(ch.CharacteriseError, match=f"limit no result after {needed - 1} transients"):
        search(tmp_path, limit=needed - 1)


def test_bracket_that_only_passes_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="no-edge passes at the low end"):
        search(tmp_path, bracket=(0.35, 0.5))


def test_bracket_that_only_fails_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="no-edge fails at the high end"):
        search(tmp_path, bracket=(-0.5, 0.1))


# Glitch limit

GLITCH_DECK = """* a still output with a bump that depends on the offset
.param vdd=1.2 offset=0 {high} {low}
vq Q 0 pwl(0 {rest} 1n {rest} 1.05n {{{rest} + {sign}*(offset < 0.1 ? high : low)*vdd}} 1.1n {rest})
vqn Q_N 0 pwl(0 {other} 1n {other})
"""


def glitch_search(folder, high, low, stored):
    rest, other = (1.2, 0) if stored else (0, 1.2)
    text = GLITCH_DECK.format(high=f"high={high}", low=f"low={low}", rest=rest, other=other,
                              sign=-1 if stored else 1)
    check = ch.Check(stored, False, 1.0, 0.5)
    found = ch.Search("glitch.0.0.0", {}, {"offset": (0.0, 1)}, 2.0, check, 0.0, 0.3, "0.2", "0.02")
    text += "\n".join(ch.control(found.program(1.2)))
    return ch.run_deck(text, folder / "run", "glitch").values[("glitch.0.0.0", "value")]


@pytest.mark.parametrize("stored", [0, 1])
def test_glitch_just_past_a_tenth_of_vdd_fails_at_its_offset(tmp_path, stored):
    # the bump is 10.5 % of VDD below an offset of 0.1 ns and 9.5 % above it
    value = glitch_search(tmp_path, 0.105, 0.095, stored)
    assert 0.1 <= value <= 0.1 + ch.RESOLUTION_NS


def test_glitch_under_the_limit_passes_everywhere(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="no-edge passes at the low end"):
        glitch_search(tmp_path, 0.095, 0.09, 0)


# Worse of two stored levels

def case_values(order):
    tables = [lambda i, j: 0.1 * i + 0.01 * j, lambda i, j: 0.3 - 0.1 * i]
    return {(f"setuprise.{index}.{i}.{j}", "value"): tables[case](i, j)
            for index, case in enumerate(order) for i in range(4) for j in range(4)}


def test_table_takes_the_worse_case_in_either_order():
    ordered = ch.search_table(case_values([0, 1]), "setuprise", 2)
    assert ordered == ch.search_table(case_values([1, 0]), "setuprise", 2)
    assert ordered[0][0] == pytest.approx(0.3)
    assert ordered[3][3] == pytest.approx(0.33)


def test_worse_of_unequal_tables_both_orders():
    low, high = [[1.0, 5.0]], [[3.0, 2.0]]
    assert ch.worse(low, high) == ch.worse(high, low) == [[3.0, 5.0]]


def test_slower_clock_level_is_kept_for_each_figure_in_both_orders():
    # delay, slew and energy of an asynchronous arc with the clock low and high
    low, high = [0.50, 0.20, 0.030], [0.55, 0.18, 0.031]
    assert ch.worse(low, high) == ch.worse(high, low) == [0.55, 0.20, 0.031]


def pulse_values(order):
    # storing 0 needs the wider pulse at the first slew and storing 1 at the others
    widths = {0: [0.1407, 0.30, 0.45, 0.60], 1: [0.1370, 0.31, 0.47, 0.62]}
    return {(f"clocklow.{index}.{i}.0", "value"): width
            for index, stored in enumerate(order) for i, width in enumerate(widths[stored])}


def test_pulse_width_takes_the_wider_stored_value_in_either_order():
    first = ch.pulse_widths(pulse_values([0, 1]), ["clocklow"], 2)
    assert first == ch.pulse_widths(pulse_values([1, 0]), ["clocklow"], 2)
    assert first == pytest.approx([0.1407, 0.31, 0.47, 0.62])


def test_pulse_width_of_a_missing_stored_value_fails():
    values = pulse_values([0, 1])
    del values[("clocklow.1.2.0", "value")]
    with pytest.raises(KeyError):
        ch.pulse_widths(values, ["clocklow"], 2)


def test_tables_of_different_shapes_fail():
    with pytest.raises(ch.CharacteriseError, match="different shapes"):
        ch.worse([[1.0, 2.0]], [[1.0]])
    with pytest.raises(ch.CharacteriseError, match="different shapes"):
        ch.worse([1.0, 2.0], 3.0)


# Reading ngspice's output

def test_parse_reads_values_and_count():
    values, runs = ch.parse("noise\n@ clk.0.0 qd1 1.5E-09\n@ done 3\n", "case")
    assert values == {("clk.0.0", "qd1"): 1.5e-09}
    assert runs == 3


@pytest.mark.parametrize("text, message", [
    ("@ clk.0.0 qd1 1.5E-09\n", "stopped before the end"),
    ("@ clk.0.0 qd1 abc\n@ done 1\n", "is not a number"),
    ("@ clk.0.0 qd1 1E+99\n@ done 1\n", "was not measured"),
    ("@ clk.0.0 qd1\n@ done 1\n", "unreadable line"),
    ("@ error setuprise.0.1.1 limit no result after 12 transients\n@ done 1\n", "limit no result"),
    ("@ clk.0.0 qd1 1E-9\n@ done x\n", "unreadable transient count"),
    ("", "stopped before the end"),
])
def test_parse_refuses_missing_or_garbled_output(text, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.parse(text, "case")


def test_inner_nets_are_the_device_and_capacitor_nets_that_are_not_ports():
    assert ch.nets(NETLIST, "ideal_flop") == ["m", "s"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="cannot be read"):
        ch.subckt_ports(tmp_path / "none.spice", "ideal_flop")


def test_netlist_without_the_cell_fails():
    with pytest.raises(ch.CharacteriseError, match="no subcircuit nokit_flop"):
        ch.subckt_ports(NETLIST, "nokit_flop")


@pytest.mark.parametrize("section, settle", [("mos_tt", 1.0), ("mos_ss", 1.6)])
def test_settle_time_of_each_known_process(section, settle):
    assert ch.Corner("test", section, 1.2, 25).settle == settle


def test_settle_time_of_an_unknown_process_fails():
    with pytest.raises(ch.CharacteriseError, match="no settle time for the process section mos_ff"):
        ch.Corner("fast", "mos_ff", 1.32, -40).settle


def test_unreadable_corners_fail(tmp_path):
    broken = tmp_path / "limits.toml"
    broken.write_text("[[corner]]\nname = 'typ'\n")
    with pytest.raises(ch.CharacteriseError, match="cannot be read"):
        ch.corners(broken)


# Waveforms and measurements

def test_spare_edges_come_first_so_a_pulse_is_the_last_pair():
    waves = ch.Waves(["CLK"], {"CLK": 0})
    waves.edge("CLK", 2.0, 0.1, 1)
    waves.edge("CLK", 2.05, 0.1, 0)
    values = waves.parameters(5.0)
    assert [values[f"clk_t{k}"] for k in (3, 4)] == [2.0, 2.05]
    assert [values[f"clk_v{k}"] for k in range(5)] == [0, 0, 0, 1, 0]
    assert values["clk_t1"] < values["clk_t2"] < 2.0 - 0.05


def test_too_many_edges_fail():
    waves = ch.Waves(["D"], {"D": 0}, edges=2)
    for when in (1.0, 2.0, 3.0):
        waves.edge("D", when, 0.02, 1)
    with pytest.raises(ch.CharacteriseError, match="room for 2"):
        waves.parameters(5.0)


def test_ramp_is_the_slew_over_the_threshold_span():
    assert ch.ramp(0.6) == pytest.approx(1.0)


def test_crossings_give_delay_and_slew_in_both_senses():
    values = {("p", "qd1"): 1.3e-9, ("p", "ql1"): 1.25e-9, ("p", "qh1"): 1.4e-9,
              ("p", "qd2"): 3.3e-9, ("p", "ql2"): 3.4e-9, ("p", "qh2"): 3.2e-9}
    assert ch.crossings(values, "p", "q", 1, 1.0, True) == pytest.approx((0.3, 0.15))
    assert ch.crossings(values, "p", "q", 2, 3.0, False) == pytest.approx((0.3, 0.2))
    with pytest.raises(ch.CharacteriseError, match="wrong way"):
        ch.crossings(values, "p", "q", 1, 1.0, False)


def test_energy_removes_what_charged_the_rising_output():
    # 1 pC drawn at 1.2 V is 1.2 pJ, and 0.1 pF raised by 1.1 V from 1.2 V takes 0.132 pJ
    values = {("p", "e1"): -1e-12, ("p", "qa1"): 0.05, ("p", "qb1"): 1.15, ("p", "na1"): 1.2, ("p", "nb1"): 0.0}
    assert ch.energy(values, "p", 1, 1.2, 0.1) == pytest.approx(1.2 - 0.132)
    swapped = {("p", "e1"): -1e-12, ("p", "na1"): 0.05, ("p", "nb1"): 1.15, ("p", "qa1"): 1.2, ("p", "qb1"): 0.0}
    assert ch.energy(swapped, "p", 1, 1.2, 0.1) == pytest.approx(1.2 - 0.132)


def pwl_points(text, values):
    """Times and levels of a PWL source, its brace expressions evaluated with the given parameters."""
    points = [eval(token.strip("{}"), {"min": min, "max": max}, values)
              for token in text[text.index("pwl(") + 4:-1].split()]
    return points[0::2], points[1::2]


def test_pulse_source_is_clipped_only_where_its_ramps_overlap():
    # a spare edge well before a slow ramp must leave the ramp as asked
    text = ch.source("D", 4)
    values = {"d_v0": 0, "d_v1": 0, "d_v2": 0, "d_v3": 0, "d_v4": 1, "vdd": 1.2,
              "d_t1": 0.1, "d_t2": 0.2, "d_t3": 0.3, "d_t4": 2.0,
              "d_r1": 0.02, "d_r2": 0.02, "d_r3": 0.02, "d_r4": 2.1}
    times, levels = pwl_points(text, values)
    assert times == sorted(times)
    assert times[-2] == pytest.approx((2.0 - 1.05) * 1e-9)
    assert times[-1] == pytest.approx((2.0 + 1.05) * 1e-9)
    assert levels[-2] == pytest.approx(0.0) and levels[-1] == pytest.approx(1.2)


def test_narrow_pulse_is_clipped_at_the_crossing_of_its_ramps():
    text = ch.source("CLK", 4)
    values = {"clk_v0": 0, "clk_v1": 0, "clk_v2": 0, "clk_v3": 1, "clk_v4": 0, "vdd": 1.2,
              "clk_t1": 0.1, "clk_t2": 0.2, "clk_t3": 2.0, "clk_t4": 2.5,
              "clk_r1": 0.02, "clk_r2": 0.02, "clk_r3": 1.0, "clk_r4": 1.0}
    times, levels = pwl_points(text, values)
    # the ramps cross at 2.25 ns, three quarters of the way up
    assert times[-3] == pytest.approx(2.25e-9)
    assert levels[-3] == pytest.approx(0.75 * 1.2)
    assert levels[-1] == pytest.approx(0.0)


def test_warm_start_uses_a_plane_inside_the_grid():
    results = {(0, 0): "a", (0, 1): "b", (1, 0): "c"}
    guess, step = ch.warm_start(results, 1, 1)
    assert guess == "b + c - a"
    assert step == "0.25 * abs(c - a)"
    assert ch.warm_start({}, 0, 0, default=0.1)[0] == "0.1"


# Timing roles

def test_select_pin_is_searched_at_each_stored_level():
    roles = timing.describe("sg13seq_edfrbp_1")
    assert roles.selects == ["E"] and roles.data == ["D"]
    cases = roles.capture_cases("E", 0, True)
    assert sorted(case.stored for case in cases) == [0, 1]
    assert not any(case.moves for case in cases)


def test_clock_pulses_are_searched_storing_each_value():
    flop = ch.Plan("sg13seq_dfsbp_1", CORNER)
    low = [pulse for pulse in flop.pulses() if pulse.name == "clocklow"]
    assert [(pulse.index, pulse.stored, pulse.levels["D"], pulse.prior_levels["D"]) for pulse in low] == \
        [(0, 0, 0, 1), (1, 1, 1, 0)]
    program = "\n".join(flop.pulse_job().program)
    for index in (0, 1):
        for i in range(len(ch.CONSTRAINT_SLEWS)):
            assert f"* search clocklow.{index}.{i}.0\n" in program


def test_set_pulses_keep_the_opposite_value_at_both_clock_levels():
    flop = ch.Plan("sg13seq_dfsbp_1", CORNER)
    pulses = [pulse for pulse in flop.pulses() if pulse.pin == "SET_B"]
    assert [(pulse.name, pulse.index, pulse.clock_high, pulse.stored) for pulse in pulses] == \
        [("async0", 0, 0, 1), ("async1", 0, 1, 1)]
    assert all(pulse.prior_levels["D"] == 0 for pulse in pulses)


# The kit flops' plan

def kit_plan():
    return ch.KitPlan("ideal_flop", CORNER, timing.describe("ideal_flop", CELLS), netlist=NETLIST)


def test_kit_plan_keeps_the_clock_grid_d_at_the_constraint_point_and_the_clock_toggles():
    clock, constraint, static = kit_plan().jobs()
    assert (clock.name, constraint.name, static.name) == ("clock", "constraint_D", "static")
    assert clock.program == ch.Plan("ideal_flop", CORNER, cells_file=CELLS, netlist=NETLIST).clock_job().program
    searches = [line for line in constraint.program if line.startswith("* search ")]
    assert searches == [f"* search {kind}{edge}.0.1.1" for edge in ("rise", "fall") for kind in ("setup", "hold")]
    assert sorted({label.rpartition(".")[0] for label in static.times}) == ["toggle.CLK.x"]
    assert len([line for line in static.program if line.startswith('echo "@ leak.')]) == 8


def test_kit_plan_of_a_flop_without_d_fails(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text('[other]\ninputs = ["CLK", "DIN"]\n[other.ff]\nclocked_on = "CLK"\nnext_state = "DIN"\n')
    with pytest.raises(ch.CharacteriseError, match="other: D is not a data pin"):
        ch.KitPlan("other", CORNER, timing.describe("other", table))


def point_values(order):
    found = {0: 0.12, 1: 0.15}
    return {(f"setuprise.{index}.1.1", "value"): found[case] for index, case in enumerate(order)}


def test_constraint_point_takes_the_worse_case_in_either_order():
    assert ch.point_value(point_values([0, 1]), "setuprise", 2, (1, 1)) == 0.15
    assert ch.point_value(point_values([1, 0]), "setuprise", 2, (1, 1)) == 0.15


def test_constraint_point_of_a_missing_case_fails():
    with pytest.raises(KeyError):
        ch.point_value(point_values([0]), "setuprise", 2, (1, 1))


def static_outcome(job, vdd):
    """A static job's readings with 3.0 fF on the rising clock, 2.6 fF on the falling one and 100 pW in every state."""
    values = {}
    for label in job.times:
        for event, charge in ((1, -3.0e-15 * vdd), (2, 2.6e-15 * vdd)):
            values[(label, f"c{event}")] = charge
            values[(label, f"e{event}")] = -1e-15
            for name in ("qa", "qb", "na", "nb"):
                values[(label, f"{name}{event}")] = 0.0
    for label in re.findall(r'echo "@ (leak\.[01]+\.[01]) leak', "\n".join(job.program)):
        values[(label, "leak")] = -100e-12 / vdd
    return ch.Outcome(values, 0, 0.0, 0.0)


def test_kit_results_of_the_ideal_flop(tmp_path):
    # The ideal flop's switches have no stored state at an operating point, so the static
    # job's readings are made up and only the clock and constraint jobs are run.
    flop = kit_plan()
    clock, constraint, static = flop.jobs()
    outcomes = [ch.run_job(job, NETLIST, tmp_path / job.name) for job in (clock, constraint)]
    outcomes.append(static_outcome(static, CORNER.vdd))
    cell = json.loads(json.dumps(ch.serialisable(ch.assemble_kit(flop, [clock, constraint, static], outcomes))))
    assert (cell["name"], cell["plan"], cell["constraint_point"]) == ("ideal_flop", "kit", [1, 1])
    assert [(arc["pin"], arc["related"], arc["type"]) for arc in cell["arcs"]] == \
        [("Q", "CLK", "rising_edge"), ("Q_N", "CLK", "rising_edge")]
    assert all(len(arc["cell_rise"]) == 7 and len(arc["cell_fall"][6]) == 7 for arc in cell["arcs"])
    assert 0 < cell["arcs"][0]["cell_rise"][3][3] < 1
    for kind in ("setup_rising", "hold_rising"):
        assert sorted(cell["constraints"]["D"][kind]) == ["fall", "rise"]
    assert 0 < cell["constraints"]["D"]["setup_rising"]["rise"] < 1
    assert cell["capacitance"] == {"CLK": pytest.approx([0.003, 0.0026])}
    assert [entry["value"] for entry in cell["leakage"]] == pytest.approx([100.0] * 8)


def test_kit_flop_without_a_netlist_fails(tmp_path, run_main):
    assert run_main(ch.main, "--kit-flops", "sg13g2_dfrbp_1", "--netlists", tmp_path) == \
        (2, "", f"characterise: there is no extracted netlist {tmp_path / 'sg13g2_dfrbp_1.spice'}\n")


def test_unknown_kit_flop_fails(tmp_path, run_main):
    (tmp_path / "nokit_dff.spice").write_text(".subckt nokit_dff Q Q_N CLK D VDD VSS\n.ends\n")
    status, out, err = run_main(ch.main, "--kit-flops", "nokit_dff", "--netlists", tmp_path)
    assert (status, out) == (2, "")
    assert re.fullmatch(r"characterise: unknown cell nokit_dff, there is no cell nokit_dff in \S+\.lib\n", err), err


def test_cell_named_twice_fails(run_main):
    assert run_main(ch.main, "--cells", "sg13seq_dfsbp_1", "--kit-flops", "sg13seq_dfsbp_1") == \
        (2, "", "characterise: sg13seq_dfsbp_1 named more than once\n")


def test_unknown_cell_of_ours_is_named_before_its_netlist(tmp_path, run_main):
    status, out, err = run_main(ch.main, "--cells", "nosuch", "--netlists", tmp_path)
    assert (status, out) == (2, "")
    assert err.startswith("characterise: unknown cell nosuch"), err


def test_no_cell_at_all_fails(run_main):
    status, out, err = run_main(ch.main)
    assert (status, out) == (2, "")
    assert "name at least one cell with --cells or --kit-flops" in err


def test_unknown_cell_fails():
    with pytest.raises(timing.TimingError, match="no cell nokit_dff"):
        timing.describe("nokit_dff")


def test_clear_of_more_than_one_pin_fails(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text('[bad]\ninputs = ["CLK", "D", "R"]\n[bad.ff]\nclocked_on = "CLK"\nnext_state = "D"\n'
                     'clear = "!R & D"\n')
    with pytest.raises(timing.TimingError, match="clear must be one input"):
        timing.describe("bad", table)


def test_garbled_function_fails(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text('[bad]\ninputs = ["CLK", "D"]\n[bad.ff]\nclocked_on = "CLK"\nnext_state = "D &"\n')
    with pytest.raises(timing.TimingError):
        timing.describe("bad", table)


# Pin capacitance at every clock and select level

def test_scan_flop_toggles_every_input_at_both_scan_enable_levels():
    flop = ch.Plan("sg13seq_sdfsbp_1", CORNER)
    middle = [len(ch.SLEWS) // 2]
    found = {(pin, clock_level, tag): (levels, stored, list(indices))
             for pin, clock_level, tag, levels, stored, indices in flop.toggles()}
    assert sorted(found) == sorted([("CLK", None, ""), ("CLK", None, "SCE1"), ("SET_B", 0, ""), ("SET_B", 0, "SCE0"),
                                    *[(pin, level, tag) for pin in ("D", "SCD") for level in (0, 1)
                                      for tag in ("", "SCE1")],
                                    ("SCE", 0, ""), ("SCE", 1, "")])
    assert found[("SCD", 0, "SCE1")] == ({"SET_B": 1, "D": 0, "SCD": 0, "SCE": 1}, 0, middle)
    assert found[("SET_B", 0, "")][0] == {"SET_B": 1, "D": 0, "SCD": 1, "SCE": 1}
    assert found[("SET_B", 0, "SCE0")] == ({"SET_B": 1, "D": 1, "SCD": 0, "SCE": 0}, 1, middle)
    assert found[("SCD", 1, "")][2] == list(range(len(ch.SLEWS)))


def test_enable_flop_toggles_with_the_enable_low_keep_the_state():
    flop = ch.Plan("sg13seq_edfrbp_1", CORNER)
    for pin, clock_level, tag, levels, stored, _ in flop.toggles():
        assert flop.timing.next_value(levels, stored) == stored
        if tag:
            assert (tag, levels["E"]) == ("E0", 0)


def toggle_values(flop, larger):
    """Readings of the scan flop's static job with 6 fF on the toggles at the (clock level, select tag)
    `larger` and 2 fF elsewhere."""
    job = flop.static_job()
    values = static_outcome(job, CORNER.vdd).values
    for label in job.times:
        parts = label.split(".")
        charge = 6e-15 if (parts[2], "".join(parts[3:-1])) == larger else 2e-15
        values[(label, "c1")], values[(label, "c2")] = -charge * CORNER.vdd, charge * CORNER.vdd
    return job, values


@pytest.mark.parametrize("larger", [("0", "SCE1"), ("1", "SCE1"), ("0", ""), ("1", "")])
def test_capacitance_is_the_larger_clock_and_select_level_in_every_order(tmp_path, larger):
    netlist = tmp_path / "sg13seq_sdfsbp_1.spice"
    netlist.write_text(".subckt sg13seq_sdfsbp_1 CLK D SCD SCE SET_B Q Q_N VDD VSS\n.ends\n")
    flop = ch.Plan("sg13seq_sdfsbp_1", CORNER, netlist=netlist)
    job, values = toggle_values(flop, larger)
    capacitance, passive, _ = ch.static_figures(flop, job, values)
    assert capacitance["SCD"] == pytest.approx([0.006, 0.006])
    assert capacitance["SCE"] == pytest.approx([0.006 if larger[1] == "" else 0.002] * 2)
    assert [entry["when"] for entry in passive["SCD"]] == ["!CLK", "CLK"]


# Priors stored by an asynchronous pin, and the print step of timed searches

def test_priors_repeat_the_cases_that_an_asynchronous_pin_can_store():
    enable = ch.Plan("sg13seq_edfrbp_1", CORNER)
    rising = enable.priors(enable.timing.capture_cases("D", 1, True))
    assert [(case.prior, entry and entry.pin) for case, entry in rising] == [(0, None), (0, "RESET_B")]
    falling = enable.priors(enable.timing.capture_cases("D", 0, True))
    assert [(case.prior, entry) for case, entry in falling] == [(1, None)]
    setting = ch.Plan("sg13seq_dfsbp_1", CORNER)
    falling = setting.priors(setting.timing.capture_cases("D", 0, True))
    assert [(case.prior, entry and entry.pin) for case, entry in falling] == [(1, None), (1, "SET_B")]


def test_reset_pulse_follows_the_clock_pulse_and_ends_before_the_inputs_move():
    flop = ch.Plan("sg13seq_edfrbp_1", CORNER)
    [reset] = flop.timing.asyncs
    ready = ch.SETTING + CORNER.settle
    waves = flop.waves(flop.timing.load_case(1), {"D": 0, "E": 1, "RESET_B": 1}, ready=ready, loaded_by=reset)
    assert waves.start["D"] == 1
    clock = sorted(waves.changes["CLK"])
    reset_edges = sorted(waves.changes["RESET_B"])
    assert [level for _, _, level in clock] == [1, 0]
    assert [level for _, _, level in reset_edges] == [0, 1]
    assert clock[1][0] < reset_edges[0][0] < reset_edges[1][0] < ready
    assert waves.changes["D"] == [(ready, ch.FAST, 0)]


def test_setup_tables_count_the_searches_after_a_reset():
    flop = ch.Plan("sg13seq_edfrbp_1", CORNER)
    job = flop.constraint_job("D", points={(0, 0)})
    searches = [line for line in job.program if line.startswith("* search ")]
    assert searches == ["* search setuprise.0.0.0", "* search setuprise.1.0.0", "* search holdrise.0.0.0",
                        "* search setupfall.0.0.0", "* search holdfall.0.0.0", "* search holdfall.1.0.0"]


@pytest.mark.parametrize("moves, pushout, fine", [(True, True, True), (True, False, False), (False, True, False)])
def test_only_timed_searches_print_at_the_delay_step(moves, pushout, fine):
    check = ch.Check(1, moves, 5.0, 4.0, "r", pushout)
    search = ch.Search("s.0.0.0", {}, {"x": (5.0, -1)}, 12.0, check, -1.0, 1.0, "0", "0.01")
    steps = {line.split()[1] for line in search.program(1.2) if line.startswith("tran ")}
    assert steps == ({f"{ch.FINE_STEP}n"} if fine else {f"{ch.number(12.0 / ch.STEPS)}n"})

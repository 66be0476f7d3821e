"""Tests of the characteriser: its searches on an ideal flop, the tables it picks and the output it reads."""

import math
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
    cases = flop.timing.capture_cases("D", 1, before)
    program, count = flop.constraint_searches(f"{kind}rise", "D", 1, before, cases, points={(0, 0)}, **options)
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

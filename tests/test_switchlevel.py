"""The switch-level evaluator on small gates, our flops and the kit's flops."""

import functools
import itertools
from pathlib import Path

import pytest

from sg13seq import rules
from sg13seq.switchlevel import SwitchLevelError, held_levels, levels, read_cell, simulate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "switchlevel"
GATES = CASES / "gates.cdl"
GARBLED = CASES / "garbled.cdl"


def kit_schematic():
    return rules.kit_root(rules.kit_name()) / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


# Storage nodes of each flop, as (inverted data, data) in the master and (Q, Q_N side) in the slave
FLOPS = {
    "sg13seq_dfsbp_1": (("m", "mb"), ("s", "t")),
    "sg13seq_edfrbp_1": (("m", "mb"), ("s", "sb")),
    "sg13seq_sdfsbp_1": (("m", "mb"), ("s", "sb")),
    "sg13g2_dfrbp_1": (("net6", "net4"), ("net5", "net2")),
    "sg13g2_sdfrbp_1": (("net6", "net4"), ("net5", "net2")),
}


@functools.cache
def flop(cell):
    path = kit_schematic() if cell.startswith("sg13g2_") else ROOT / "cdl" / f"{cell}.cdl"
    return read_cell(path, cell)


def select_pin(circuit):
    return next((pin for pin in ("E", "SCE") if pin in circuit.inputs), None)


def load_steps(circuit, value, phase):
    load = {pin: 1 for pin in ("SET_B", "RESET_B", "E") if pin in circuit.inputs}
    if "SCE" in circuit.inputs:
        load.update(SCE=0, SCD=1 - value)
    load.update(D=value, CLK=0)
    steps = [load, {"CLK": 1}]
    if phase == "low":
        steps.append({"CLK": 0})
    return steps


def hold_step(circuit, value, select):
    hold = {pin: 1 - value for pin in ("D", "SCD") if pin in circuit.inputs}
    if select is not None:
        hold[select_pin(circuit)] = select
    return hold


def flop_cases():
    for cell in FLOPS:
        selects = (0, 1) if select_pin(flop(cell)) else (None,)
        for value, phase, select in itertools.product((0, 1), ("high", "low"), selects):
            yield pytest.param(cell, value, phase, select, id=f"{cell}-{value}-{phase}-{select}")


# Gates

@pytest.mark.parametrize("a", [0, 1])
def test_inverter(a):
    assert levels(GATES, "inv", [{"A": a}]) == {"Y": 1 - a, "A": a, "VDD": 1, "VSS": 0}


@pytest.mark.parametrize("a, b", itertools.product((0, 1), repeat=2))
def test_nand2(a, b):
    result = levels(GATES, "nand2", [{"A": a, "B": b}])
    assert result["Y"] == 1 - (a & b)


def test_nand2_inner_node_keeps_its_charge():
    result = levels(GATES, "nand2", [{"A": 0, "B": 1}, {"B": 0}])
    assert result["mid"] == 0
    assert levels(GATES, "nand2", [{"A": 0, "B": 0}])["mid"] is None


def test_fight_is_undetermined():
    assert levels(GATES, "fight", [{"A": 0, "B": 1}])["Y"] is None
    assert levels(GATES, "fight", [{"A": 1, "B": 1}])["Y"] == 0


def test_undriven_input_leaves_its_fanout_undetermined():
    assert levels(GATES, "nand2", [{"A": 1}])["Y"] is None
    assert levels(GATES, "nand2", [{"A": 0}])["Y"] == 1


# Latches

@pytest.mark.parametrize("cell", ["tg_latch", "dynamic_latch"])
@pytest.mark.parametrize("value", [0, 1])
def test_latch_holds_after_its_gate_closes(cell, value):
    load = [{"D": value, "G": 1}, {"G": 0}]
    result = held_levels(GATES, cell, load, {"D": 1 - value})
    assert result["x"] == value
    assert result["Q"] == 1 - value


def test_latch_follows_while_open():
    steps = [{"D": 0, "G": 1}, {"D": 1}]
    assert levels(GATES, "tg_latch", steps)["Q"] == 0


def test_latch_starts_undetermined():
    result = levels(GATES, "tg_latch", [{"D": 1, "G": 0}])
    assert result["x"] is None
    assert result["Q"] is None


# Flops

@pytest.mark.parametrize("cell, value, phase, select", flop_cases())
def test_flop_keeps_its_value(cell, value, phase, select):
    circuit = flop(cell)
    result = simulate(circuit, load_steps(circuit, value, phase) + [hold_step(circuit, value, select)])
    assert result["Q"] == value
    assert result["Q_N"] == 1 - value

    # The master follows the new data in the low phase unless the enable recirculates Q.
    master, slave = FLOPS[cell]
    recirculates = select_pin(circuit) == "E" and select == 0
    master_data = value if phase == "high" or recirculates else 1 - value
    assert [result[net] for net in master] == [1 - master_data, master_data]
    assert [result[net] for net in slave] == [value, 1 - value]


# Oscillation

def test_enabled_ring_does_not_settle():
    assert levels(GATES, "ring_enable", [{"EN": 0}])["c"] == 1
    with pytest.raises(SwitchLevelError, match="does not settle"):
        levels(GATES, "ring_enable", [{"EN": 0}, {"EN": 1}])


def test_ring_without_a_way_in_stays_undetermined():
    result = levels(GATES, "ring", [{}])
    assert [result[net] for net in "abc"] == [None, None, None]


# Errors

def test_missing_file():
    with pytest.raises(SwitchLevelError, match="missing"):
        levels(CASES / "absent.cdl", "inv", [{"A": 0}])


def test_missing_cell():
    with pytest.raises(SwitchLevelError, match="no subcircuit nor3"):
        levels(GATES, "nor3", [{"A": 0}])


@pytest.mark.parametrize("step, message", [
    ({"C": 0}, "C is not a pin"),
    ({"Y": 0}, "Y is not an input"),
    ({"A": 2}, "not 0 or 1"),
])
def test_bad_step(step, message):
    with pytest.raises(SwitchLevelError, match=message):
        levels(GATES, "inv", [{"A": 0}, step])


@pytest.mark.parametrize("cell, message", [
    ("no_bulk", "MN0 is not read as drain"),
    ("bad_parameter", "garbled parameter l"),
    ("resistor", "only MOS devices"),
])
def test_garbled_device_line(cell, message):
    with pytest.raises(SwitchLevelError, match=message):
        read_cell(GARBLED, cell)

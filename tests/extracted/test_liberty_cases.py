"""Liberty figures measured again in the conditions where probes found them wrong, against the committed Liberty."""

import pytest

from sg13seq import compare, crosscheck
from sg13seq.paths import ROOT

CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
FINE_STEP = 0.001
FINE_MARGIN = 0.002


def committed(corner_name, cell):
    path = ROOT / "lib" / f"sg13seq_{corner_name}.lib"
    return compare.find_cell(compare.load(path), cell, path), f"{path}, {cell}"


def pin_capacitance(corner_name, cell, pin):
    group, where = committed(corner_name, cell)
    for pin_group in group.get_groups("pin"):
        if compare.text(pin_group.args[0]) == pin:
            return [float(pin_group[f"{edge}_capacitance"]) for edge in ("rise", "fall")]
    raise compare.CompareError(f"{where}: no pin {pin}")


def constraint(corner_name, cell, pin, kind, edge, point):
    """One entry of a setup or hold table, in the results' shape that the cross-check reads."""
    group, where = committed(corner_name, cell)
    timing_group = compare.timing_of(group, pin, "CLK", f"{kind}_rising", where)
    value = compare.table_entry(timing_group, f"{edge}_constraint", point, where)
    i, j = point
    return {"constraints": {pin: {f"{kind}_rising": {edge: {i: {j: value}}}}}}


# Scan data with scan enabled

@pytest.mark.pending_row("release:view:liberty:scd_capacitance")
@pytest.mark.parametrize("corner_name", CORNERS)
def test_scan_data_capacitance_in_shift(judged, corner_name):
    cell = "sg13seq_sdfsbp_1"
    results = {"capacitance": {"SCD": pin_capacitance(corner_name, cell, "SCD")}}

    def make(corner, roles):
        checks = crosscheck.CellChecks(cell, corner, results, roles)
        return checks.capacitance_check("SCD", {"SET_B": 1, "D": 0, "SCD": 0, "SCE": 1}, 0)

    judged(cell, corner_name, make)


# First capture after a reset, and a hold at the slowest ramps

@pytest.mark.pending_row("release:view:liberty:setup_after_reset")
def test_setup_after_reset(judged):
    cell, point = "sg13seq_edfrbp_1", (0, 3)
    results = constraint("typ_1p20V_25C", cell, "D", "setup", "rise", point)

    def make(corner, roles):
        [reset] = roles.asyncs
        checks = crosscheck.CellChecks(cell, corner, results, roles, least=FINE_MARGIN, step=FINE_STEP)
        return checks.capture_check("setup", "D", "rise", at_point=point, loaded_by=reset)

    judged(cell, "typ_1p20V_25C", make)


@pytest.mark.pending_row("release:view:liberty:setup_after_reset")
def test_hold_at_a_fine_step(judged):
    cell, point = "sg13seq_dfsbp_1", (3, 3)
    results = constraint("typ_1p20V_25C", cell, "D", "hold", "fall", point)

    def make(corner, roles):
        checks = crosscheck.CellChecks(cell, corner, results, roles, least=FINE_MARGIN, step=FINE_STEP)
        return checks.capture_check("hold", "D", "fall", at_point=point)

    judged(cell, "typ_1p20V_25C", make)

"""Tests of the comparison of our Liberty figures with the kit's."""

from pathlib import Path

import pytest

from sg13seq import compare

FLOPS = Path(__file__).parent / "cases" / "verilog" / "flops.lib"


def test_figures_come_from_the_stated_entries():
    library = compare.load(FLOPS)
    cell = compare.find_cell(library, "sg13seq_dfsbp_1", FLOPS)
    found = compare.figures(cell, "case")
    timing = compare.timing_of(cell, "Q", "CLK", "rising_edge", "case")
    rows = [[float(value) for value in compare.text(row).split(",")]
            for row in timing.get_groups("cell_rise")[0]["values"]]
    assert found["CLK to Q rise"] == pytest.approx(1000 * rows[3][3])
    assert found["CLK to Q rise"] != pytest.approx(1000 * rows[3][2])
    setup = compare.timing_of(cell, "D", "CLK", "setup_rising", "case")
    rows = [[float(value) for value in compare.text(row).split(",")]
            for row in setup.get_groups("fall_constraint")[0]["values"]]
    assert found["setup of D fall"] == pytest.approx(1000 * rows[1][1])


def test_ratio_is_ours_over_the_kits():
    rows = [("ours", "theirs", {"CLK capacitance": 4.0}, {"CLK capacitance": 2.0})]
    assert "| ours | theirs | CLK capacitance | 4.0 | 2.0 | 2.00 |" in compare.markdown("typ", rows)


def test_missing_cell_fails():
    with pytest.raises(compare.CompareError, match="no cell nokit_dff"):
        compare.find_cell(compare.load(FLOPS), "nokit_dff", FLOPS)


def test_missing_file_exits_2(tmp_path, capsys):
    assert compare.main([str(tmp_path / "sg13seq_typ_1p20V_25C.lib")]) == 2
    assert "no Liberty file" in capsys.readouterr().err

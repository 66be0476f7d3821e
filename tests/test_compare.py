"""Tests of the comparison of our Liberty figures with the kit flop's, on our bench and in the kit's Liberty."""

import json
import re
import shutil
from pathlib import Path

import pytest

from sg13seq import characterise, compare

CASES = Path(__file__).parent / "cases" / "compare"
OURS = CASES / "sg13seq_typ_1p20V_25C.lib"
KIT = CASES / "sg13g2_stdcell_typ_1p20V_25C.lib"
BENCH = CASES / "bench"
CORNER = "typ_1p20V_25C"
CELLS = [("sg13seq_dfsbp_1", "sg13g2_dfrbp_1")]
LIBERTY = Path(__file__).parent.parent / "lib" / "sg13seq_typ_1p20V_25C.lib"


def rows(bench=BENCH):
    return compare.compare(OURS, KIT, bench, CORNER, CELLS)


def bench_copy(folder, change):
    """The case's bench results with one change made to them."""
    target = folder / CORNER / "sg13g2_dfrbp_1.json"
    target.parent.mkdir(parents=True)
    result = json.loads((BENCH / CORNER / "sg13g2_dfrbp_1.json").read_text())
    change(result)
    target.write_text(json.dumps(result))
    return folder


# Points of the grid

def test_fast_point_is_the_second_slew_and_load():
    assert compare.FAST_POINT == (1, 1)
    assert (characterise.SLEWS[1], characterise.LOADS[1]) == (0.0966, 0.0234)


# Three columns

def test_each_column_comes_from_its_source():
    [(name, nearest, ours, bench, kit)] = rows()
    assert (name, nearest) == CELLS[0]
    assert ours["CLK to Q rise, middle"] == pytest.approx(533.0)
    assert bench["CLK to Q rise, middle"] == pytest.approx(433.0)
    assert kit["CLK to Q rise, middle"] == pytest.approx(333.0)
    assert (ours["CLK to Q_N fall, fast"], bench["CLK to Q_N fall, fast"], kit["CLK to Q_N fall, fast"]) == \
        pytest.approx((471.0, 371.0, 271.0))
    assert (ours["setup of D rise"], bench["setup of D rise"], kit["setup of D rise"]) == \
        pytest.approx((161.0, 171.0, 201.0))
    assert (ours["setup of D fall"], bench["setup of D fall"], kit["setup of D fall"]) == \
        pytest.approx((151.0, 131.0, 181.0))
    assert (ours["CLK capacitance"], bench["CLK capacitance"], kit["CLK capacitance"]) == \
        pytest.approx((3.2, 2.8, 2.7))
    assert (ours["leakage"], bench["leakage"], kit["leakage"]) == pytest.approx((450.0, 340.0, 567.0))


def test_table_sets_the_columns_side_by_side_with_the_ratio_to_our_bench():
    table = compare.markdown(CORNER, rows(), BENCH)
    assert "| sg13seq_dfsbp_1 | sg13g2_dfrbp_1 | CLK to Q rise, middle (ps) | 533 | 433 | 333 | 1.23 |" in table
    assert "| sg13seq_dfsbp_1 | sg13g2_dfrbp_1 | CLK to Q rise, fast (ps) | 511 | 411 | 311 | 1.24 |" in table
    assert "| sg13seq_dfsbp_1 | sg13g2_dfrbp_1 | CLK capacitance (fF) | 3.20 | 2.80 | 2.70 |  |" in table
    assert "| sg13seq_dfsbp_1 | sg13g2_dfrbp_1 | leakage (pW) | 450 | 340 | 567 |  |" in table
    assert len([line for line in table.splitlines() if line.startswith("| sg13seq_dfsbp_1 ")]) == 12


@pytest.mark.parametrize("ours, bench, shown", [(4.0, 2.0, "2.00"), (2.0, 4.0, "0.50")])
def test_ratio_is_ours_over_our_bench_in_both_orders(ours, bench, shown):
    assert compare.ratio("CLK to Q rise, middle", ours, bench) == shown
    assert compare.ratio("CLK capacitance", ours, bench) == ""


# Missing or garbled input

def test_missing_bench_result_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no bench results of sg13g2_dfrbp_1 at .*--kit-flops"):
        rows(tmp_path)


def test_missing_bench_result_exits_2_with_one_line(tmp_path, run_main):
    status, out, err = run_main(compare.main, LIBERTY, "--kit-results", tmp_path)
    assert (status, out) == (2, "")
    assert re.fullmatch(r"compare: no bench results of sg13g2_\w+ at \S+\.json, which python -m "
                        r"sg13seq\.characterise --kit-flops sg13g2_\w+ writes\n", err), err


def test_bench_result_that_is_not_json_fails(tmp_path):
    target = tmp_path / CORNER / "sg13g2_dfrbp_1.json"
    target.parent.mkdir()
    target.write_text('{"name": "sg13g2_dfrbp_1", ')
    with pytest.raises(compare.CompareError, match="is not JSON"):
        rows(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda result: result.pop("leakage"), "lacks the entry 'leakage'"),
    (lambda result: result["arcs"][0].update(cell_rise=[[0.4]]), "malformed entry: list index out of range"),
    (lambda result: result["arcs"].append(result["arcs"][0]), "has 2 arcs from CLK to Q, where one is expected"),
    (lambda result: result.update(constraint_point=[2, 2]), r"constraints at \[2, 2\], where the comparison quotes"),
    (lambda result: result.update(plan="full"), "holds the full plan's results of sg13g2_dfrbp_1"),
    (lambda result: result.update(leakage=[]), "no leakage states"),
])
def test_garbled_bench_result_fails(tmp_path, change, message):
    with pytest.raises(compare.CompareError, match=message):
        rows(bench_copy(tmp_path, change))


def test_liberty_in_other_units_fails(tmp_path):
    other = tmp_path / KIT.name
    other.write_text(KIT.read_text().replace('"1pW"', '"1nW"'))
    with pytest.raises(compare.CompareError, match="leakage_power_unit is 1nW, where 1pW is expected"):
        compare.compare(OURS, other, BENCH, CORNER, CELLS)


def test_missing_kit_cell_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="has no cell sg13g2_dfrbp_1"):
        compare.compare(OURS, OURS, BENCH, CORNER, CELLS)


def test_missing_file_exits_2(tmp_path, run_main):
    path = tmp_path / "sg13seq_typ_1p20V_25C.lib"
    assert run_main(compare.main, path) == (2, "", f"compare: no Liberty file at {path}\n")


def test_unknown_cell_exits_2(tmp_path, run_main):
    path = tmp_path / OURS.name
    shutil.copy(OURS, path)
    path.write_text(path.read_text().replace("sg13seq_dfsbp_1", "nokit_dff"))
    status, out, err = run_main(compare.main, path)
    assert (status, out) == (2, "")
    assert err == f"compare: unknown cell nokit_dff in {path}, the cell table names no nearest flop for it\n"


def test_report_names_its_generator_and_reads_the_same_from_any_clone(tmp_path):
    out = tmp_path / "kit_comparison.md"
    status = compare.main([str(CASES / "sg13seq_typ_1p20V_25C.lib"), "--kit-results", str(CASES / "bench"),
                           "--out", str(out)])
    assert status == 0
    text = out.read_text()
    assert text.startswith("<!-- Generated by python -m sg13seq.compare ")
    assert str(compare.ROOT) not in text

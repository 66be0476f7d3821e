"""Tests of the Liberty writer on a small set of results written here."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from sg13seq import characterise as ch
from sg13seq import kitcheck, liberty, libertyfile, timing

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(__file__).parent / "cases" / "characterise" / "cells.toml"
LIBERTY_CASES = Path(__file__).parent / "cases" / "liberty"
CORNER = ch.Corner("typ_1p20V_25C", "mos_tt", 1.2, 25)
LEF = "MACRO ideal_flop\n  SIZE 4.8 BY 3.78 ;\nEND ideal_flop\n"


def grid(rows, columns, base):
    return [[base + 0.01 * i + 0.001 * j for j in range(columns)] for i in range(rows)]


def results(name="ideal_flop", inputs=("CLK", "D")):
    delay = {key: grid(7, 7, base) for base, key in
             enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power"))}
    constraint = {"rise": grid(4, 4, 0.1), "fall": grid(4, 4, 0.2)}
    return {
        "name": name, "inputs": list(inputs), "outputs": ["Q", "Q_N"],
        "arcs": [{"pin": node, "related": "CLK", "type": "rising_edge", "sense": "non_unate", **delay}
                 for node in ("Q", "Q_N")],
        "constraints": {"D": {"setup_rising": constraint, "hold_rising": constraint}},
        "pulse": {"CLK": {"rise": [0.3, 0.4, 0.5, 0.6], "fall": [0.31, 0.41, 0.51, 0.61]}},
        "capacitance": {pin: [0.003, 0.0032] if pin == "CLK" else [0.0018, 0.0019] for pin in inputs},
        "passive": {"D": [{"when": "CLK", "rise": [0.001] * 7, "fall": [0.002] * 7}]},
        "leakage": [{"when": "!CLK&!D&!Q&Q_N", "value": 400.0}, {"when": "CLK&D&Q&!Q_N", "value": 600.0}],
    }


def library_cells(tmp_path, names):
    """Our cells of `names`, written with made-up tables and their real functions."""
    cells = []
    for name in names:
        (tmp_path / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 4.8 BY 3.78 ;\nEND {name}\n")
        cells.append(results(name, timing.describe(name).inputs))
    text = liberty.write(CORNER, cells, tmp_path, timing.CELLS_FILE, "a test")
    path = tmp_path / "ours.lib"
    path.write_text(text)
    return path


def cell_group(path, name):
    [found] = [group for group in libertyfile.parse_library(path).get_groups("cell")
               if libertyfile.text_of(group.args[0]) == name]
    return found


def signal_types(test_cell):
    return {libertyfile.text_of(pin.args[0]): libertyfile.attribute(pin, "signal_type", "a test_cell pin")
            for pin in test_cell.get_groups("pin")}


def written(tmp_path, cell=None):
    (tmp_path / "ideal_flop.lef").write_text(LEF)
    text = liberty.write(CORNER, [cell or results()], tmp_path, CELLS, "a test")
    path = tmp_path / "test.lib"
    path.write_text(text)
    return text, path


def test_library_reads_back_with_the_kit_thresholds(tmp_path):
    text, path = written(tmp_path)
    library = libertyfile.parse_library(path)
    assert [group.args[0] for group in library.get_groups("cell")] == ["ideal_flop"]
    for key, value in (("slew_lower_threshold_pct_rise", 20), ("slew_upper_threshold_pct_fall", 80),
                       ("input_threshold_pct_rise", 50), ("nom_voltage", 1.2)):
        assert float(library[key]) == value
    assert "area : 18.1440;" in text
    assert "cell_leakage_power : 500;" in text


def test_table_rows_are_the_first_index(tmp_path):
    text, _ = written(tmp_path)
    setup = text[text.index("timing_type : setup_rising"):]
    rise = setup[setup.index("rise_constraint"):setup.index("fall_constraint")]
    # rows follow the data slew, and the second row starts 10 ps above the first
    assert '"0.1, 0.101, 0.102, 0.103"' in rise and '"0.11, 0.111, 0.112, 0.113"' in rise


def test_lef_without_size_fails(tmp_path):
    (tmp_path / "ideal_flop.lef").write_text("MACRO ideal_flop\nEND ideal_flop\n")
    with pytest.raises(liberty.LibertyError, match="has no SIZE"):
        liberty.write(CORNER, [results()], tmp_path, CELLS, "a test")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot be read"):
        liberty.write(CORNER, [results()], tmp_path, CELLS, "a test")


def test_cell_without_leakage_fails(tmp_path):
    cell = results()
    cell["leakage"] = []
    with pytest.raises(liberty.LibertyError, match="no leakage states"):
        written(tmp_path, cell)


def test_cell_missing_from_the_functions_fails(tmp_path):
    cell = results()
    cell["name"] = "nokit_dff"
    with pytest.raises(liberty.LibertyError, match="unknown cell nokit_dff"):
        written(tmp_path, cell)


def test_missing_or_garbled_results_exit_2(tmp_path, capsys):
    arguments = ["--cells-file", str(CELLS), "--results", str(tmp_path)]
    assert liberty.main(["typ_1p20V_25C", "--cells", "ideal_flop", *arguments]) == 2
    assert "cannot be read" in capsys.readouterr().err
    folder = tmp_path / "typ_1p20V_25C"
    folder.mkdir()
    (folder / "ideal_flop.json").write_text("{not json")
    assert liberty.main(["typ_1p20V_25C", "--cells", "ideal_flop", *arguments]) == 2


def test_unknown_corner_exits_2(tmp_path, capsys):
    assert liberty.main(["nokit_corner", "--cells", "ideal_flop", "--results", str(tmp_path)]) == 2
    assert "unknown corner" in capsys.readouterr().err


def test_unknown_cell_is_named_before_its_results(tmp_path, capsys):
    assert liberty.main(["typ_1p20V_25C", "--cells", "nosuch", "--results", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.startswith("liberty: unknown cell nosuch,") and err.count("\n") == 1, err


def test_results_without_a_pin_capacitance_fail(tmp_path):
    cell = results()
    del cell["capacitance"]["D"]
    with pytest.raises(KeyError):
        written(tmp_path, cell)


# Scan view

OURS = ("sg13seq_dfsbp_1", "sg13seq_edfrbp_1", "sg13seq_sdfsbp_1")


def test_scan_flop_has_a_test_cell_with_scan_roles_and_its_own_ff(tmp_path):
    path = library_cells(tmp_path, OURS)
    [test_cell] = cell_group(path, "sg13seq_sdfsbp_1").get_groups("test_cell")
    assert signal_types(test_cell) == {"Q": "test_scan_out", "Q_N": "test_scan_out_inverted", "CLK": None,
                                       "D": None, "SCD": "test_scan_in", "SCE": "test_scan_enable",
                                       "SET_B": None}
    [ff] = test_cell.get_groups("ff")
    assert [libertyfile.text_of(arg) for arg in ff.args] == ["IQ", "IQN"]
    assert {key: libertyfile.attribute(ff, key, "the test_cell ff") for key in ("clocked_on", "next_state", "preset")} \
        == {"clocked_on": "CLK", "next_state": "D", "preset": "!SET_B"}
    [top] = cell_group(path, "sg13seq_sdfsbp_1").get_groups("ff")
    assert libertyfile.attribute(top, "next_state", "the ff") == "(SCD&SCE)|(D&!SCE)"


@pytest.mark.parametrize("name", ["sg13seq_dfsbp_1", "sg13seq_edfrbp_1"])
def test_flops_without_a_scan_select_have_no_test_cell(tmp_path, name):
    path = library_cells(tmp_path, OURS)
    assert cell_group(path, name).get_groups("test_cell") == []


def test_test_cell_is_all_that_a_scan_flop_adds(monkeypatch):
    function = liberty.functions(timing.CELLS_FILE)["sg13seq_sdfsbp_1"]
    cell = results("sg13seq_sdfsbp_1", timing.describe("sg13seq_sdfsbp_1").inputs)
    scan = liberty.cell_text(cell, function, 18.144)
    # only the group's own braces sit at the cell's indent
    start = scan.index("    test_cell () {")
    end = scan.index("    }", start)
    monkeypatch.setattr(liberty, "scan_group", lambda cell, function: [])
    assert scan[:start] + scan[end + 1:] == liberty.cell_text(cell, function, 18.144)


@pytest.mark.parametrize("next_state, scan", [
    ("(SCD&SCE)|(D&!SCE)", ("SCD", "SCE", "D")),
    ("(SCE&SCD)|(!SCE&D)", ("SCD", "SCE", "D")),
    ("(SCD&SCE)|(((D&E)|(IQ&!E))&!SCE)", ("SCD", "SCE", "(D&E)|(IQ&!E)")),
    ("(D&SCE)|(IQ&!SCE)", None),
    ("D", None),
])
def test_scan_pins_come_from_the_function(next_state, scan):
    inputs = ["CLK", "D", "E", "SCD", "SCE"]
    function = {"variables": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": next_state}
    found = liberty.scan_pins(function, inputs)
    if scan is None:
        assert found is None
    else:
        data, enable, scan_off = found
        assert (data, enable, liberty.scan_off_text(function, inputs, scan_off)) == scan


def test_scan_off_function_that_is_not_written_out_fails():
    # with SCE low the state is D&E, which no bracket of this spelling holds by itself
    function = {"variables": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "(SCD&SCE)|(D&E&!SCE)"}
    inputs = ["CLK", "D", "E", "SCD", "SCE"]
    data, enable, scan_off = liberty.scan_pins(function, inputs)
    with pytest.raises(liberty.LibertyError, match="scan-off part"):
        liberty.scan_off_text(function, inputs, scan_off)


def test_garbled_scan_function_fails():
    cell = results("sg13seq_sdfsbp_1", timing.describe("sg13seq_sdfsbp_1").inputs)
    function = {**liberty.functions(timing.CELLS_FILE)["sg13seq_sdfsbp_1"], "next_state": "(SCD&SCE)|(D&"}
    with pytest.raises(liberty.LibertyError, match="sg13seq_sdfsbp_1"):
        liberty.cell_text(cell, function, 18.144)


def test_kit_overlap_check_reads_the_top_ff_of_a_scan_flop(tmp_path, capsys):
    # A proposed flop that names the scan flop as its nearest passes only if the scan flop
    # reads as one ff, and a proposed copy of its scan function must still be caught.
    path = library_cells(tmp_path, ["sg13seq_sdfsbp_1"])
    assert libertyfile.read_liberty(path)["sg13seq_sdfsbp_1"].group["next_state"] == "(SCD&SCE)|(D&!SCE)"
    arguments = ["--liberty", str(path), "--cells"]
    assert kitcheck.main([*arguments, str(LIBERTY_CASES / "beside_scan_flop.toml")]) == 0
    assert "kitcheck: PASS, 1 cells" in capsys.readouterr().out
    assert kitcheck.main([*arguments, str(LIBERTY_CASES / "copy_of_scan_flop.toml")]) == 1
    assert "same function as sg13seq_sdfsbp_1" in capsys.readouterr().out


def test_committed_libraries_mark_only_the_scan_flop():
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        path = ROOT / "lib" / f"sg13seq_{corner}.lib"
        cells = {libertyfile.text_of(group.args[0]): group for group in libertyfile.parse_library(path).get_groups("cell")}
        assert {name for name, group in cells.items() if group.get_groups("test_cell")} == {"sg13seq_sdfsbp_1"}


def test_openroad_reads_the_scan_flop_as_a_scan_cell():
    # a missing openroad fails here, because the check cannot be made without it
    assert shutil.which("openroad"), "openroad is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    result = subprocess.run(["openroad", "-exit", "-no_init", "block/scan_cell/read_test_cell.tcl"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        assert (f"{corner} sg13seq_sdfsbp_1: scan cell, Q test_scan_out, Q_N test_scan_out_inverted, "
                "SCD test_scan_in, SCE test_scan_enable") in lines
        for name in ("sg13seq_dfsbp_1", "sg13seq_edfrbp_1"):
            assert f"{corner} {name}: not a scan cell" in lines
    assert "scan_replace: flop sg13seq_dfsbp_1 becomes sg13seq_sdfsbp_1" in lines

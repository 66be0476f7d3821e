"""Tests of the Liberty writer on a small set of results written here."""

from pathlib import Path

import pytest

from sg13seq import characterise as ch
from sg13seq import kitcheck, liberty

CELLS = Path(__file__).parent / "cases" / "characterise" / "cells.toml"
CORNER = ch.Corner("typ_1p20V_25C", "mos_tt", 1.2, 25)
LEF = "MACRO ideal_flop\n  SIZE 4.8 BY 3.78 ;\nEND ideal_flop\n"


def grid(rows, columns, base):
    return [[base + 0.01 * i + 0.001 * j for j in range(columns)] for i in range(rows)]


def results():
    delay = {key: grid(7, 7, base) for base, key in
             enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power"))}
    constraint = {"rise": grid(4, 4, 0.1), "fall": grid(4, 4, 0.2)}
    return {
        "name": "ideal_flop", "inputs": ["CLK", "D"], "outputs": ["Q", "Q_N"],
        "arcs": [{"pin": node, "related": "CLK", "type": "rising_edge", "sense": "non_unate", **delay}
                 for node in ("Q", "Q_N")],
        "constraints": {"D": {"setup_rising": constraint, "hold_rising": constraint}},
        "pulse": {"CLK": {"rise": [0.3, 0.4, 0.5, 0.6], "fall": [0.31, 0.41, 0.51, 0.61]}},
        "capacitance": {"CLK": [0.003, 0.0032], "D": [0.0018, 0.0019]},
        "passive": {"D": [{"when": "CLK", "rise": [0.001] * 7, "fall": [0.002] * 7}]},
        "leakage": [{"when": "!CLK&!D&!Q&Q_N", "value": 400.0}, {"when": "CLK&D&Q&!Q_N", "value": 600.0}],
    }


def written(tmp_path, cell=None):
    (tmp_path / "ideal_flop.lef").write_text(LEF)
    text = liberty.write(CORNER, [cell or results()], tmp_path, CELLS, "a test")
    path = tmp_path / "test.lib"
    path.write_text(text)
    return text, path


def test_library_reads_back_with_the_kit_thresholds(tmp_path):
    text, path = written(tmp_path)
    library = kitcheck.parse_library(path)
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
    with pytest.raises(liberty.LibertyError, match="nokit_dff is not in"):
        written(tmp_path, cell)


def test_missing_or_garbled_results_exit_1(tmp_path, capsys):
    assert liberty.main(["typ_1p20V_25C", "--cells", "ideal_flop", "--results", str(tmp_path)]) == 1
    assert "cannot be read" in capsys.readouterr().err
    folder = tmp_path / "typ_1p20V_25C"
    folder.mkdir()
    (folder / "ideal_flop.json").write_text("{not json")
    assert liberty.main(["typ_1p20V_25C", "--cells", "ideal_flop", "--results", str(tmp_path)]) == 1


def test_unknown_corner_exits_1(tmp_path, capsys):
    assert liberty.main(["nokit_corner", "--cells", "ideal_flop", "--results", str(tmp_path)]) == 1
    assert "unknown corner" in capsys.readouterr().err


def test_results_without_a_pin_capacitance_fail(tmp_path):
    cell = results()
    del cell["capacitance"]["D"]
    with pytest.raises(KeyError):
        written(tmp_path, cell)

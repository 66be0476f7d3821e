import importlib.util
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from sg13seq import kitcell, rules
from sg13seq.rules import RulesError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tech" / "measure_kit.py"
RULES = ROOT / "tech" / "rules.toml"
FLOP = "sg13g2_dfrbp_1"

spec = importlib.util.spec_from_file_location("measure_kit", SCRIPT)
measure_kit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure_kit)


def rewrite(path, pattern, replacement):
    text, count = re.subn(pattern, replacement, RULES.read_text(), flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} matched {count} lines of {RULES}"
    path.write_text(text)
    return path


def run_check(capsys, *arguments):
    code = measure_kit.main(["--check", *arguments])
    return code, capsys.readouterr()


@pytest.fixture
def kit_files():
    table = tomllib.loads(RULES.read_text())
    return kitcell.kit_paths(table["kit"])


# Real table

def test_check_passes_on_table():
    result = subprocess.run([sys.executable, str(SCRIPT), "--check"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    for key in tomllib.loads(RULES.read_text())["template"]:
        assert re.search(rf"^{key} = ", result.stdout, re.MULTILINE), key


@pytest.mark.parametrize("key", ["nwell_bottom", "n_strip_height", "p_strip_height"])
@pytest.mark.parametrize("beyond, passes", [(-0.0005, True), (0.0001, False)])
def test_tolerance_is_half_grid(tmp_path, capsys, key, beyond, passes):
    table = tomllib.loads(RULES.read_text())
    tolerance = table["rules"]["grid"] / 2
    shifted = round(table["template"][key]["value"] + tolerance + beyond, 6)
    rules = rewrite(tmp_path / "rules.toml", rf"^({key} = \{{ value = )[0-9.]+",
                    rf"\g<1>{shifted}")

    code, output = run_check(capsys, "--rules", str(rules))

    if passes:
        assert code == 0, output.err
    else:
        assert code != 0
        assert key in output.err
        assert "psd_region_top" not in output.err


def test_strip_heights_of_flop(kit_files):
    gds, _ = kit_files
    measured = kitcell.measure_cell(gds, FLOP)

    assert measured["n_strip_height"] == pytest.approx(0.74, abs=1e-9)
    assert measured["p_strip_height"] == pytest.approx(1.12, abs=1e-9)


def test_unknown_cell_fails(tmp_path, capsys):
    rules = rewrite(tmp_path / "rules.toml", r'^(psd_region_top = .*cell = )"[^"]+"',
                    r'\g<1>"sg13g2_nocell_1"')
    code, output = run_check(capsys, "--rules", str(rules))
    assert code != 0
    assert re.search(r"psd_region_top: .*sg13g2_nocell_1", output.err)


def test_key_without_measurement_fails(tmp_path, capsys):
    rules = rewrite(tmp_path / "rules.toml", r"^(\[template\]\n)",
                    rf'\g<1>nwell_gap = {{ value = 0.1, cell = "{FLOP}" }}\n')
    code, output = run_check(capsys, "--rules", str(rules))
    assert code != 0
    assert "nwell_gap" in output.err


# Kit location

def test_unset_pdk_root_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, output = run_check(capsys)
    assert code != 0
    assert "PDK_ROOT is not set" in output.err


def test_unknown_kit_fails(tmp_path, capsys):
    rules = rewrite(tmp_path / "rules.toml", r'^kit = ".*"$', 'kit = "nokit"')
    code, output = run_check(capsys, "--rules", str(rules))
    assert code != 0
    assert "kit 'nokit' is not installed" in output.err


@pytest.mark.parametrize("damage", ["missing gds", "garbled gds", "missing lef"])
def test_damaged_kit_fails(tmp_path, monkeypatch, capsys, kit_files, damage):
    gds, lef = kit_files
    library = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    (library / "gds").mkdir(parents=True)
    (library / "lef").mkdir()
    fake_gds = library / "gds" / gds.name
    fake_lef = library / "lef" / lef.name
    shutil.copy(gds, fake_gds)
    shutil.copy(lef, fake_lef)

    # Damage one copy
    if damage == "missing gds":
        fake_gds.unlink()
    elif damage == "garbled gds":
        fake_gds.write_text("not a stream file\n")
    else:
        fake_lef.unlink()

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code, output = run_check(capsys)
    assert code != 0
    assert (fake_lef if damage == "missing lef" else fake_gds).name in output.err


def test_measuring_missing_gds_raises(tmp_path):
    with pytest.raises(kitcell.KitError, match="missing"):
        kitcell.measure_cell(tmp_path / "absent.gds", FLOP)


# Extremes over several shapes

N_COLUMN = ((5, 0), (1400, 250, 1530, 1490))
P_COLUMN = ((5, 0), (1400, 1900, 1530, 3420))

BASE_SHAPES = [
    ((189, 4), (0, 0, 2000, 3780)),
    ((8, 0), (0, -220, 2000, 220)),
    ((8, 0), (500, 220, 700, 900)),
    ((1, 0), (0, -150, 2000, 150)),
    ((1, 0), (800, 150, 1000, 700)),
    ((14, 0), (-70, -180, 2070, 180)),
    N_COLUMN,
    P_COLUMN,
]

# two fingers of unequal width on each poly column
N_FINGERS = [((1, 0), (1200, 300, 1800, 600)), ((1, 0), (1200, 700, 1800, 1440))]
P_FINGERS = [((1, 0), (1200, 1950, 1800, 2150)), ((1, 0), (1200, 2250, 1800, 3370))]

PAIRED_SHAPES = [
    [((31, 0), (-240, 1800, 1000, 4200)), ((31, 0), (-100, 1700, 2100, 4100))],
    [((14, 0), (-120, 1600, 900, 3000)), ((14, 0), (1000, 1900, 2070, 3500))],
    N_FINGERS,
    P_FINGERS,
]

EXPECTED = {
    "cell_height": 3.78,
    "rail_width": 0.44,
    "tap_activ_half": 0.15,
    "psd_tap_half": 0.18,
    "nwell_above_top": 0.42,
    "psd_region_bottom": 1.6,
    "psd_region_top": 3.5,
    "psd_past_side": 0.12,
    "n_strip_height": 0.74,
    "p_strip_height": 1.12,
}


def write_cell(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny_1")
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("reverse", [False, True])
def test_extremes_over_several_shapes(tmp_path, reverse):
    shapes = list(BASE_SHAPES)
    for pair in PAIRED_SHAPES:
        shapes += reversed(pair) if reverse else pair
    gds = write_cell(tmp_path / "tiny.gds", shapes)

    measured = kitcell.measure_cell(gds, "tiny_1")

    assert measured == pytest.approx(EXPECTED, abs=1e-9)


def wells():
    return [shape for pair in PAIRED_SHAPES[:2] for shape in pair]


# Fingers as (left, bottom, height). KLayout hands out the gates of a merged region in
# an order of its own, by their top edges here, so the cases swap positions as well as
# the order of the shapes in the file.
@pytest.mark.parametrize("fingers", [
    [(1050, 300, 500), (1500, 300, 740), (1050, 2000, 600), (1500, 2000, 1120)],
    [(1050, 300, 740), (1500, 600, 500), (1050, 2000, 1120), (1500, 2600, 600)],
], ids=["widest last", "widest first"])
def test_widest_finger_is_taken(tmp_path, fingers):
    shapes = [shape for shape in BASE_SHAPES if shape[0] != (5, 0)] + wells()
    for left, bottom, height in fingers:
        shapes.append(((1, 0), (left, bottom, left + 280, bottom + height)))
        shapes.append(((5, 0), (left + 75, bottom - 50, left + 205, bottom + height + 50)))
    gds = write_cell(tmp_path / "tiny.gds", shapes)

    measured = kitcell.measure_cell(gds, "tiny_1")

    assert measured["n_strip_height"] == pytest.approx(0.74, abs=1e-9)
    assert measured["p_strip_height"] == pytest.approx(1.12, abs=1e-9)


def test_width_runs_along_poly(tmp_path):
    across = [((1, 0), (1100, 2300, 1900, 3300)), ((5, 0), (1050, 2700, 1950, 2830))]
    shapes = [shape for shape in BASE_SHAPES if shape != P_COLUMN] + wells() + N_FINGERS + across
    gds = write_cell(tmp_path / "tiny.gds", shapes)

    assert kitcell.measure_cell(gds, "tiny_1")["p_strip_height"] == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("fingers, extra, message", [
    (N_FINGERS, [], "has no P finger"),
    (P_FINGERS, [], "has no N finger"),
    ([], [], r"has no gate \(GatPoly over Activ\)"),
    (N_FINGERS + P_FINGERS, [((1, 0), (100, 1500, 400, 1900)), ((5, 0), (200, 1450, 330, 1950))],
     "crosses the edge of pSD or NWell"),
])
def test_missing_or_unclear_finger_fails(tmp_path, fingers, extra, message):
    gds = write_cell(tmp_path / "tiny.gds", BASE_SHAPES + wells() + fingers + extra)

    with pytest.raises(kitcell.KitError, match=message):
        kitcell.measure_cell(gds, "tiny_1")


def test_cell_without_poly_fails(tmp_path):
    shapes = [shape for shape in BASE_SHAPES if shape[0] != (5, 0)]
    gds = write_cell(tmp_path / "tiny.gds", shapes + wells() + N_FINGERS + P_FINGERS)

    with pytest.raises(kitcell.KitError, match=r"has no GatPoly \(5/0\)"):
        kitcell.measure_cell(gds, "tiny_1")


# Template check of the generator

def test_check_template_passes_on_table():
    assert kitcell.check_template() == []


def test_check_template_names_changed_value(tmp_path):
    table = rewrite(tmp_path / "rules.toml", r"^(nwell_bottom = \{ value = )[0-9.]+", r"\g<1>1.90")

    problems = kitcell.check_template(table)

    assert len(problems) == 1, problems
    assert problems[0].startswith("nwell_bottom: the table has 1.9, every row cell measures 1.75")


@pytest.mark.parametrize("count", [83, 85])
def test_check_template_names_other_count(tmp_path, count):
    table = rewrite(tmp_path / "rules.toml", r"^(nwell_past_side = .*count = )84", rf"\g<1>{count}")

    problems = kitcell.check_template(table)

    assert problems == [f"nwell_past_side: the table counts {count} row cells, the kit has 84"]


def test_row_entry_without_count_fails_to_load(tmp_path):
    table = rewrite(tmp_path / "rules.toml", r"^(nwell_past_side = .*), count = 84", r"\g<1>")

    with pytest.raises(RulesError, match="'nwell_past_side' names no kit cell"):
        rules.load(table)


def test_check_template_unknown_kit_raises(tmp_path):
    table = rewrite(tmp_path / "rules.toml", r'^kit = ".*"$', 'kit = "nokit"')

    with pytest.raises(RulesError, match="kit 'nokit' is not installed"):
        kitcell.check_template(table)


def test_check_template_missing_table_raises(tmp_path):
    with pytest.raises(RulesError, match="the rule table is missing"):
        kitcell.check_template(tmp_path / "absent.toml")


# Exit status

def test_unknown_cell_exits_2_with_one_line(tmp_path, capsys):
    rules = rewrite(tmp_path / "rules.toml", r'^(psd_region_top = .*cell = )"[^"]+"',
                    r'\g<1>"sg13g2_nocell_1"')
    code, output = run_check(capsys, "--rules", str(rules))
    assert code == 2
    assert re.fullmatch(r"measure_kit: psd_region_top: unknown cell sg13g2_nocell_1, \S+ does not hold it\n",
                        output.err), output.err


def test_missing_table_exits_2_with_one_line(tmp_path, capsys):
    code, output = run_check(capsys, "--rules", str(tmp_path / "absent.toml"))
    assert (code, output.out) == (2, "")
    assert output.err == f"measure_kit: the rule table is missing: {tmp_path / 'absent.toml'}\n"


def test_disagreement_exits_1(tmp_path, capsys):
    table = rewrite(tmp_path / "rules.toml", r"^(nwell_bottom = \{ value = )[0-9.]+", r"\g<1>1.90")
    code, output = run_check(capsys, "--rules", str(table))
    assert code == 1
    assert output.err.startswith("measure_kit: nwell_bottom: the table has 1.9")

import importlib.util
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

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
    return measure_kit.kit_paths(table["kit"])


# Real table

def test_check_passes_on_table():
    result = subprocess.run([sys.executable, str(SCRIPT), "--check"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    for key in tomllib.loads(RULES.read_text())["template"]:
        assert re.search(rf"^{key} = ", result.stdout, re.MULTILINE), key


@pytest.mark.parametrize("beyond, passes", [(-0.0005, True), (0.0001, False)])
def test_tolerance_is_half_grid(tmp_path, capsys, beyond, passes):
    table = tomllib.loads(RULES.read_text())
    tolerance = table["rules"]["grid"] / 2
    shifted = round(table["template"]["nwell_bottom"]["value"] + tolerance + beyond, 6)
    rules = rewrite(tmp_path / "rules.toml", r"^(nwell_bottom = \{ value = )[0-9.]+",
                    rf"\g<1>{shifted}")

    code, output = run_check(capsys, "--rules", str(rules))

    if passes:
        assert code == 0, output.err
    else:
        assert code != 0
        assert "nwell_bottom" in output.err
        assert "psd_region_top" not in output.err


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
    with pytest.raises(measure_kit.KitError, match="missing"):
        measure_kit.measure_cell(tmp_path / "absent.gds", FLOP)


# Extremes over several shapes

BASE_SHAPES = [
    ((189, 4), (0, 0, 2000, 3780)),
    ((8, 0), (0, -220, 2000, 220)),
    ((8, 0), (500, 220, 700, 900)),
    ((1, 0), (0, -150, 2000, 150)),
    ((1, 0), (800, 150, 1000, 700)),
    ((14, 0), (-70, -180, 2070, 180)),
]

PAIRED_SHAPES = [
    [((31, 0), (-240, 1800, 1000, 4200)), ((31, 0), (-100, 1700, 2100, 4100))],
    [((14, 0), (-120, 1600, 900, 3000)), ((14, 0), (1000, 1900, 2070, 3500))],
]

EXPECTED = {
    "cell_height": 3.78,
    "rail_width": 0.44,
    "tap_activ_half": 0.15,
    "psd_tap_half": 0.18,
    "nwell_bottom": 1.7,
    "nwell_above_top": 0.42,
    "nwell_past_side": 0.24,
    "psd_region_bottom": 1.6,
    "psd_region_top": 3.5,
    "psd_past_side": 0.12,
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

    measured = measure_kit.measure_cell(gds, "tiny_1")

    assert measured == pytest.approx(EXPECTED, abs=1e-9)


# Independent reading

def test_nwell_bottom_matches_gdstk(kit_files):
    gds, _ = kit_files
    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.cells if cell.name == FLOP)
    polygons = cell.get_polygons(layer=31, datatype=0)
    assert polygons, f"{FLOP} has no NWell in {gds}"
    lowest = min(polygon.bounding_box()[0][1] for polygon in polygons)

    assert measure_kit.measure_cell(gds, FLOP)["nwell_bottom"] == pytest.approx(lowest, abs=1e-6)

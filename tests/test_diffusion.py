"""Diffusion kinds from the layout and from the extracted netlist."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sg13seq import diffusion
from sg13seq.diffusion import DiffusionError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "diffusion"
OURS = "sg13seq_dfsbp_1"
KIT = "sg13g2_dfrbp_1"


def kit_library():
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    return library / "gds" / "sg13g2_stdcell.gds", library / "cdl" / "sg13g2_stdcell.cdl"


def text(kinds):
    return {name: "".join(sorted(found)) for name, found in kinds.items()}


@pytest.fixture(scope="module")
def our_gds():
    path = ROOT / "build" / "gds" / f"{OURS}.gds"
    if not path.is_file():
        subprocess.run([sys.executable, "-m", "sg13seq", "cell", OURS], cwd=ROOT, check=True)
    return path


@pytest.fixture(scope="module")
def extracted(our_gds, tmp_path_factory):
    """Fresh extracted netlists of our cell and the kit cell, so that none can be stale."""
    folder = tmp_path_factory.mktemp("extracted")
    run = subprocess.run(["signoff", "extract", "signoff/sg13seq.toml", OURS, KIT,
                          "--to", str(folder), "--out", str(folder / "log")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


# Both sources on real cells

def test_our_cell_agrees(our_gds, extracted):
    layout = diffusion.layout_kinds(our_gds, OURS, ROOT / "cdl" / f"{OURS}.cdl")
    netlist = diffusion.netlist_kinds(extracted / f"{OURS}.spice", OURS)
    assert diffusion.disagreements(layout, netlist) == []

    kinds = text(layout)
    assert kinds["CLK"] == kinds["SET_B"] == ""
    assert kinds["master_n1"] == kinds["mgate_n"] == "n"
    assert kinds["master_p"] == kinds["slave_p"] == "p"
    assert kinds["clkn"] == kinds["m"] == "np"


def test_kit_cell_agrees(extracted):
    gds, cdl = kit_library()
    layout = diffusion.layout_kinds(gds, KIT, cdl)
    netlist = diffusion.netlist_kinds(extracted / f"{KIT}.spice", KIT)
    assert diffusion.disagreements(layout, netlist) == []

    # the schematic spells Db where the extraction writes db
    kinds = text(layout)
    assert kinds["Db"] == "np"
    assert kinds["net3"] == "p"
    assert kinds["net6"] == "np"
    assert kinds["net8"] == "n"
    assert kinds["CLK"] == kinds["RESET_B"] == ""


# A hand-drawn inverter

def box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))


@pytest.fixture(scope="module")
def inverter_gds(tmp_path_factory):
    """One nmos and one pmos with a shared drain strap and a common gate, and a tap under
    each rail, in nm."""
    layers = diffusion.layer_numbers()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("inverter")

    def draw(name, *edges):
        box(cell, layout, layers[name], *edges)

    # Wells and implant
    draw("nwell", -400, 700, 1400, 2600)
    draw("psd", -200, 800, 1200, 1700)
    draw("psd", -300, -700, 1300, -300)

    # Devices and gate
    draw("activ", 0, 0, 1000, 400)
    draw("activ", 0, 1000, 1000, 1500)
    draw("poly", 435, -200, 565, 1900)
    draw("poly", 400, 1900, 630, 2200)

    # Taps
    draw("activ", -100, -580, 1100, -420)
    draw("activ", -100, 2320, 1100, 2480)

    # Contacts
    for left, bottom in ((100, 120), (770, 120), (100, 1170), (770, 1170), (435, 1970),
                         (420, -580), (420, 2320)):
        draw("contact", left, bottom, left + 160, bottom + 160)

    # Metal1 and its labels
    draw("metal1", -400, -600, 1400, -400)
    draw("metal1", 80, -500, 290, 300)
    draw("metal1", -400, 2300, 1400, 2500)
    draw("metal1", 80, 1100, 290, 2400)
    draw("metal1", 740, 90, 960, 1360)
    draw("metal1", 380, 1950, 650, 2150)
    labels = layout.layer(*layers["metal1_text"])
    for name, x, y in (("VSS", 500, -500), ("VDD", 500, 2400), ("A", 515, 2050), ("OUT", 850, 700)):
        cell.shapes(labels).insert(db.Text(name, db.Trans(x, y)))

    path = tmp_path_factory.mktemp("inverter") / "inverter.gds"
    layout.write(str(path))
    return path


def test_inverter(inverter_gds):
    layout = diffusion.layout_kinds(inverter_gds, "inverter", CASES / "inverter.cdl")
    assert text(layout) == {"A": "", "Out": "np", "VDD": "np", "VSS": "np"}

    netlist = diffusion.netlist_kinds(CASES / "inverter.spice", "inverter")
    assert text(netlist) == {"A": "", "OUT": "np", "VDD": "np", "VSS": "np"}


def test_command_line(inverter_gds, run_main):
    status, out, err = run_main(diffusion.main, inverter_gds, "inverter", CASES / "inverter.cdl")
    assert status == 0, err
    assert "| Out | n p |" in out

    status, out, err = run_main(diffusion.main, inverter_gds, "inverter", CASES / "inverter.cdl",
                                "--netlist", CASES / "inverter.spice")
    assert status == 0, err
    assert "agree on all 4 nets" in out

    status, out, err = run_main(diffusion.main, inverter_gds, "inverter", CASES / "inverter.cdl",
                                "--netlist", CASES / "inverter_drain_moved.spice")
    assert status == 1
    assert "disagreement A: - in the layout, n in the netlist" in out

    status, out, err = run_main(diffusion.main, inverter_gds, "inverter", CASES / "missing.cdl")
    assert status == 2
    assert "missing" in err


# Checks that can't run

def test_missing_files(inverter_gds, tmp_path):
    with pytest.raises(DiffusionError, match="missing"):
        diffusion.layout_kinds(tmp_path / "none.gds", "inverter", CASES / "inverter.cdl")
    with pytest.raises(DiffusionError, match="missing"):
        diffusion.layout_kinds(inverter_gds, "inverter", tmp_path / "none.cdl")
    with pytest.raises(DiffusionError, match="missing"):
        diffusion.netlist_kinds(tmp_path / "none.spice", "inverter")


def test_unreadable_gds(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a stream file")
    with pytest.raises(DiffusionError, match="can't be read"):
        diffusion.layout_kinds(garbage, "inverter", CASES / "inverter.cdl")


def test_missing_cells(inverter_gds, tmp_path):
    with pytest.raises(DiffusionError, match="unknown cell nand2, "):
        diffusion.layout_kinds(inverter_gds, "nand2", CASES / "inverter.cdl")
    other = tmp_path / "other.cdl"
    other.write_text((CASES / "inverter.cdl").read_text().replace("inverter A", "buffer A"))
    with pytest.raises(DiffusionError, match="unknown cell inverter, "):
        diffusion.layout_kinds(inverter_gds, "inverter", other)
    with pytest.raises(DiffusionError, match="unknown cell nand2, "):
        diffusion.netlist_kinds(CASES / "inverter.spice", "nand2")


def test_schematic_that_does_not_match(inverter_gds):
    with pytest.raises(DiffusionError, match="does not match its schematic"):
        diffusion.layout_kinds(inverter_gds, "inverter", CASES / "inverter_drain_moved.cdl")


@pytest.mark.parametrize("case, reason", [
    ("inverter_garbled.spice", "is not a transistor line"),
    ("inverter_unknown_model.spice", "unknown device model sg13_hv_nmos"),
    ("inverter_diode.spice", "not known here"),
])
def test_netlists_that_fail(case, reason):
    with pytest.raises(DiffusionError, match=reason):
        diffusion.netlist_kinds(CASES / case, "inverter")


def test_unfinished_subcircuit(tmp_path):
    cut = tmp_path / "cut.spice"
    lines = (CASES / "inverter.spice").read_text().splitlines()
    cut.write_text("\n".join(line for line in lines if not line.startswith(".ends")) + "\n")
    with pytest.raises(DiffusionError, match="has no .ends"):
        diffusion.netlist_kinds(cut, "inverter")


# Command line

def test_command_unknown_cell_exits_2(inverter_gds, run_main):
    status, out, err = run_main(diffusion.main, inverter_gds, "nosuch", CASES / "inverter.cdl")
    assert (status, out) == (2, "")
    assert err == f"diffusion: unknown cell nosuch, {inverter_gds} does not hold it\n"


def test_command_missing_gds_exits_2(tmp_path, run_main):
    status, out, err = run_main(diffusion.main, tmp_path / "absent.gds", "inverter", CASES / "inverter.cdl")
    assert (status, out) == (2, "")
    assert err == f"diffusion: the GDS is missing: {tmp_path / 'absent.gds'}\n"

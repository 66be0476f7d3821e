"""Measures the row template of tech/rules.toml from the kit's own standard cells.

Each [template] entry names the kit cell it comes from. We read that cell from the kit's
GDS with KLayout and take the boundary, rail, tap and well edges from its shapes, and the
site width from the kit's LEF. Run plainly, the script prints the fresh values in the
table's own form. With --check it compares every table entry with them and exits
non-zero on any disagreement or on anything it can't measure.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from sg13seq import rules

ROOT = Path(__file__).resolve().parent.parent
RULES_FILE = ROOT / "tech" / "rules.toml"

# layer numbers as the rule table gives them
LAYERS = {name.split(".")[0]: tuple(pair)
          for name, pair in tomllib.loads(RULES_FILE.read_text())["layers"].items()
          if name.split(".")[1] in ("drawing", "boundary")}

SITE = "CoreSite"


class KitError(Exception):
    pass


# Kit files

def kit_paths(kit):
    try:
        root = rules.kit_root(kit)
    except rules.RulesError as error:
        raise KitError(str(error)) from error

    # The tech LEF of this kit defines no sites, so CoreSite is read from the cell LEF.
    library = root / "libs.ref" / "sg13g2_stdcell"
    gds = library / "gds" / "sg13g2_stdcell.gds"
    lef = library / "lef" / "sg13g2_stdcell.lef"
    for path in (gds, lef):
        if not path.is_file():
            raise KitError(f"the kit file is missing: {path}")
    return gds, lef


def read_cell(gds_path, cell_name):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise KitError(f"the GDS is missing: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise KitError(f"{gds_path} can't be read: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise KitError(f"cell {cell_name} is not in {gds_path}")
    return layout, cell


def site_width(lef_path, site=SITE):
    lef_path = Path(lef_path)
    if not lef_path.is_file():
        raise KitError(f"the LEF is missing: {lef_path}")
    text = lef_path.read_text(errors="replace")
    block = re.search(rf"^\s*SITE\s+{site}\s*$(.*?)^\s*END\s+{site}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    size = block and re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;",
                               block.group(1), re.MULTILINE)
    if not size:
        raise KitError(f"{lef_path} gives no SIZE for SITE {site}")
    return float(size.group(1))


# Geometry

def layer_region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise KitError(f"cell {cell.name} has no {name} ({layer}/{datatype})")
    return region.merged()


def full_width_band(region, boundary, y):
    """Bottom and top of the band around y in which region covers the whole cell width."""
    probe = db.Region(db.Box(boundary.left, y - 1, boundary.right, y + 1))
    if not (probe - region).is_empty():
        raise KitError(f"no shape spans the cell width at y = {y}")

    # Every gap left inside the width lies wholly above or below the probe, so the
    # nearest gap on each side bounds the band.
    frame = region.bbox()
    gaps = db.Region(db.Box(boundary.left, frame.bottom - 1, boundary.right, frame.top + 1)) - region
    bottom = max(gap.bbox().top for gap in gaps.each() if gap.bbox().top <= y)
    top = min(gap.bbox().bottom for gap in gaps.each() if gap.bbox().bottom >= y)
    return bottom, top


def measure_cell(gds_path, cell_name):
    """Template values of one kit cell in um, all but the site width."""
    layout, cell = read_cell(gds_path, cell_name)
    boundary = layer_region(layout, cell, "prBoundary").bbox()
    height = boundary.height()

    rail_bottom, rail_top = full_width_band(layer_region(layout, cell, "Metal1"), boundary, 0)
    activ_top = full_width_band(layer_region(layout, cell, "Activ"), boundary, 0)[1]
    nwell = layer_region(layout, cell, "NWell").bbox()

    psd = layer_region(layout, cell, "pSD")
    psd_tap_top = full_width_band(psd, boundary, 0)[1]
    strip_probe = db.Region(db.Box(boundary.left, -1, boundary.right, 1))
    psd_region = psd.not_interacting(strip_probe)
    if psd_region.is_empty():
        raise KitError(f"cell {cell_name} has no pSD apart from the strip at y = 0")
    psd_region = psd_region.bbox()

    values = {
        "cell_height": height,
        "rail_width": rail_top - rail_bottom,
        "nwell_bottom": nwell.bottom,
        "nwell_above_top": nwell.top - height,
        "nwell_past_side": -nwell.left,
        "psd_tap_half": psd_tap_top,
        "psd_region_bottom": psd_region.bottom,
        "psd_region_top": psd_region.top,
        "psd_past_side": -psd.bbox().left,
        "tap_activ_half": activ_top,
    }
    return {key: round(value * layout.dbu, 6) for key, value in values.items()}


def measure(gds_path, lef_path, cell_name):
    values = measure_cell(gds_path, cell_name)
    values["site_width"] = site_width(lef_path)
    return values


# Table

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"the rule table is missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path} can't be read: {error}") from error
    if not isinstance(data.get("kit"), str):
        raise KitError(f"{path} names no kit")
    if not isinstance(data.get("template"), dict) or not data["template"]:
        raise KitError(f"{path} has no [template] entries")
    grid = data.get("rules", {}).get("grid")
    if not is_number(grid) or grid <= 0:
        raise KitError(f"{path} gives no grid in [rules]")
    return data


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def measure_table(template, gds_path, lef_path):
    """Map each table key to (value, None), or to (None, reason) when it can't be measured."""
    cells = {}
    results = {}
    for key, entry in template.items():
        cell = entry.get("cell") if isinstance(entry, dict) else None
        if not isinstance(cell, str):
            results[key] = (None, "the entry names no cell")
            continue
        if cell not in cells:
            try:
                cells[cell] = measure(gds_path, lef_path, cell)
            except KitError as error:
                cells[cell] = str(error)
        found = cells[cell]
        if isinstance(found, str):
            results[key] = (None, found)
        elif key not in found:
            results[key] = (None, "the script has no measurement of that name")
        else:
            results[key] = (found[key], None)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the row template from the kit's cells.")
    parser.add_argument("--check", action="store_true",
                        help="compare the [template] table with fresh measurements")
    parser.add_argument("--rules", type=Path, default=RULES_FILE, help="the rule table to read")
    args = parser.parse_args(argv)

    try:
        data = read_table(args.rules)
        gds, lef = kit_paths(data["kit"])
    except KitError as error:
        print(f"measure_kit: {error}", file=sys.stderr)
        return 1
    template = data["template"]
    tolerance = data["rules"]["grid"] / 2

    problems = []
    for key, (value, reason) in measure_table(template, gds, lef).items():
        if reason:
            problems.append(f"{key}: {reason}")
            continue
        cell = template[key]["cell"]
        print(f'{key} = {{ value = {value:g}, cell = "{cell}" }}')
        if not args.check:
            continue
        expected = template[key].get("value")
        if not is_number(expected):
            problems.append(f"{key}: the table value {expected!r} is not a number")
        elif abs(value - expected) > tolerance:
            problems.append(f"{key}: the table has {expected:g}, {cell} measures {value:g}")

    for problem in problems:
        print(f"measure_kit: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

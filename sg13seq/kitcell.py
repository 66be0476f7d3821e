"""Measures the row template of the rule table on the kit's own standard cells.

Each [template] entry names the kit cell it was measured on. We read that cell from
the kit's GDS with KLayout and take the boundary, rail, tap, well and strip edges from
its shapes, and the site width from the kit's LEF. check_template compares every entry
with a fresh measurement, and the generator runs it before it builds any cell.
"""

import math
import re
import tomllib
from pathlib import Path

import klayout.db as db

from . import rules

SITE = "CoreSite"


class KitError(rules.RulesError):
    pass


# Kit files

def kit_paths(kit):
    root = rules.kit_root(kit)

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


# Table

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"the rule table is missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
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


def table_layers(data):
    """Drawing and boundary layers of a table, keyed by the bare layer name."""
    layers = {}
    for name, pair in data.get("layers", {}).items():
        layer, _, purpose = name.partition(".")
        if purpose not in ("drawing", "boundary"):
            continue
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(item, int) and not isinstance(item, bool) for item in pair)):
            raise KitError(f"layer {name!r} has a garbled value {pair!r}")
        layers[layer] = tuple(pair)
    return layers


# Geometry

def layer_region(layout, cell, layers, name):
    if name not in layers:
        raise KitError(f"the rule table gives no {name} layer")
    layer, datatype = layers[name]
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


def finger_width(finger, diffusion_edges, cell):
    """Extent of one gate along its poly, found from the sides it shares with diffusion."""
    box = finger.bbox()
    sides = list((finger.edges() & diffusion_edges).each())
    if not sides:
        raise KitError(f"the gate at {box} in {cell.name} has no source or drain")
    if all(side.dx() == 0 for side in sides):
        return box.height()
    if all(side.dy() == 0 for side in sides):
        return box.width()
    raise KitError(f"the gate at {box} in {cell.name} bends, so its width is not one extent")


def widest_fingers(activ, poly, psd, nwell, cell):
    """Widest N and widest P finger of a cell, in database units."""
    gates = activ & poly
    if gates.is_empty():
        raise KitError(f"cell {cell.name} has no gate (GatPoly over Activ)")
    diffusion_edges = (activ - poly).edges()

    widths = {"N": [], "P": []}
    for gate in gates.each():
        finger = db.Region(gate)
        if (finger - psd).is_empty() and (finger - nwell).is_empty():
            kind = "P"
        elif (finger & psd).is_empty() or (finger & nwell).is_empty():
            kind = "N"
        else:
            raise KitError(f"the gate at {finger.bbox()} in {cell.name} crosses the edge of pSD or NWell")
        widths[kind].append(finger_width(finger, diffusion_edges, cell))

    if not widths["N"]:
        raise KitError(f"cell {cell.name} has no N finger (a gate outside pSD or NWell)")
    if not widths["P"]:
        raise KitError(f"cell {cell.name} has no P finger (a gate inside pSD and NWell)")
    return max(widths["N"]), max(widths["P"])


def measure_cell(gds_path, cell_name, layers=None):
    """Template values of one kit cell in um, all but the site width."""
    if layers is None:
        layers = table_layers(read_table(rules.RULES_FILE))
    layout, cell = read_cell(gds_path, cell_name)

    def region(name):
        return layer_region(layout, cell, layers, name)

    boundary = region("prBoundary").bbox()
    height = boundary.height()
    activ = region("Activ")
    nwell = region("NWell")
    psd = region("pSD")

    rail_bottom, rail_top = full_width_band(region("Metal1"), boundary, 0)
    activ_top = full_width_band(activ, boundary, 0)[1]
    psd_tap_top = full_width_band(psd, boundary, 0)[1]
    strip_probe = db.Region(db.Box(boundary.left, -1, boundary.right, 1))
    psd_region = psd.not_interacting(strip_probe)
    if psd_region.is_empty():
        raise KitError(f"cell {cell_name} has no pSD apart from the strip at y = 0")
    psd_region = psd_region.bbox()
    n_strip, p_strip = widest_fingers(activ, region("GatPoly"), psd, nwell, cell)

    nwell_box = nwell.bbox()
    values = {
        "cell_height": height,
        "rail_width": rail_top - rail_bottom,
        "nwell_bottom": nwell_box.bottom,
        "nwell_above_top": nwell_box.top - height,
        "nwell_past_side": -nwell_box.left,
        "psd_tap_half": psd_tap_top,
        "psd_region_bottom": psd_region.bottom,
        "psd_region_top": psd_region.top,
        "psd_past_side": -psd.bbox().left,
        "tap_activ_half": activ_top,
        "n_strip_height": n_strip,
        "p_strip_height": p_strip,
    }
    return {key: round(value * layout.dbu, 6) for key, value in values.items()}


def measure(gds_path, lef_path, cell_name, layers=None):
    values = measure_cell(gds_path, cell_name, layers)
    values["site_width"] = site_width(lef_path)
    return values


# Comparison

def measure_template(data):
    """Map each template key to (value, None), or to (None, reason) when it can't be measured."""
    gds, lef = kit_paths(data["kit"])
    layers = table_layers(data)
    cells = {}
    results = {}
    for key, entry in data["template"].items():
        cell = entry.get("cell") if isinstance(entry, dict) else None
        if not isinstance(cell, str):
            results[key] = (None, "the entry names no cell")
            continue
        if cell not in cells:
            try:
                cells[cell] = measure(gds, lef, cell, layers)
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


def template_problems(data, results, compare=True):
    """One line per key that can't be measured and, with compare, per key off by more
    than half the grid."""
    tolerance = data["rules"]["grid"] / 2
    problems = []
    for key, (value, reason) in results.items():
        if reason:
            problems.append(f"{key}: {reason}")
            continue
        if not compare:
            continue
        entry = data["template"][key]
        expected = entry.get("value")
        if not is_number(expected):
            problems.append(f"{key}: the table value {expected!r} is not a number")
        elif abs(value - expected) > tolerance:
            problems.append(f"{key}: the table has {expected:g}, {entry['cell']} measures {value:g}")
    return problems


def check_template(table_path=rules.RULES_FILE) -> list[str]:
    data = read_table(table_path)
    return template_problems(data, measure_template(data))

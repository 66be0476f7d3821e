"""Measures the row template of the rule table on the kit's own standard cells.

Most [template] entries name the kit cell they were measured on. We read that cell from
the kit's GDS with KLayout and take the boundary, rail, tap, well and strip edges from
its shapes, and the site width from the kit's LEF. The NWell edges at the sides are
measured on every row cell of the kit instead, because any of them may stand beside
ours. check_template compares every entry with a fresh measurement, and the generator
runs it before it builds any cell.
"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import rules

SITE = "CoreSite"
ROW_CELLS = rules.ROW_CELLS
SIDES = ("left", "right")
BIG = 10 ** 7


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


def read_layout(gds_path):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise KitError(f"the GDS is missing: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise KitError(f"{gds_path} can't be read: {error}") from error
    if not math.isclose(layout.dbu, 0.001):
        raise KitError(f"{gds_path} has a database unit of {layout.dbu} um, and 0.001 is expected")
    return layout


def read_cell(gds_path, cell_name):
    layout = read_layout(gds_path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise KitError(f"unknown cell {cell_name}, {gds_path} does not hold it")
    return layout, cell


def site_size(lef_path, site=SITE):
    """Width and height of the site in um."""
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
    return float(size.group(1)), float(size.group(2))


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

def layer_shapes(layout, cell, layers, name):
    if name not in layers:
        raise KitError(f"the rule table gives no {name} layer")
    index = layout.find_layer(*layers[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def layer_region(layout, cell, layers, name):
    region = layer_shapes(layout, cell, layers, name)
    if region.is_empty():
        layer, datatype = layers[name]
        raise KitError(f"cell {cell.name} has no {name} ({layer}/{datatype})")
    return region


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

    values = {
        "cell_height": height,
        "rail_width": rail_top - rail_bottom,
        "nwell_above_top": nwell.bbox().top - height,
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
    values["site_width"] = site_size(lef_path)[0]
    return values


# Sides of the row cells

@dataclass
class Profile:
    """A cell's NWell and its N-type Activ outside any NWell, in nm, with its boundary
    from x = 0 to width and from y = 0 to height."""
    name: str
    width: int
    height: int
    nwell: db.Region
    activ: db.Region


@dataclass(frozen=True)
class Side:
    bottom: int
    reach: int


def profile(layout, cell, layers):
    boundary = layer_shapes(layout, cell, layers, "prBoundary")
    if boundary.is_empty():
        raise KitError(f"cell {cell.name} has no prBoundary")
    box = boundary.bbox()
    nwell = layer_shapes(layout, cell, layers, "NWell")
    if nwell.is_empty():
        raise KitError(f"cell {cell.name} has no NWell")
    activ = (layer_shapes(layout, cell, layers, "Activ")
             - layer_shapes(layout, cell, layers, "pSD") - nwell)
    to_origin = db.Trans(-box.left, -box.bottom)
    return Profile(cell.name, box.width(), box.height(),
                   nwell.transformed(to_origin), activ.transformed(to_origin))


def row_profiles(gds_path, layers, height, names=None):
    """Profiles of the named cells, or of every cell whose boundary is height nm tall."""
    layout = read_layout(gds_path)
    if names is None:
        cells = [cell for cell in layout.each_cell()
                 if layer_shapes(layout, cell, layers, "prBoundary").bbox().height() == height]
        if not cells:
            raise KitError(f"{gds_path} has no cell one row ({height} nm) tall")
    else:
        cells = []
        for name in names:
            cell = layout.cell(name)
            if cell is None:
                raise KitError(f"unknown cell {name}, {gds_path} does not hold it")
            cells.append(cell)
    return [profile(layout, cell, layers) for cell in sorted(cells, key=lambda cell: cell.name)]


def side_edges(item):
    """The NWell's bottom and its reach at each side, both taken from the part of the
    NWell beyond that side."""
    edges = {}
    for side in SIDES:
        beyond = db.Box(-BIG, -BIG, 0, BIG) if side == "left" else db.Box(item.width, -BIG, BIG, BIG)
        overhang = item.nwell & db.Region(beyond)
        if overhang.is_empty():
            raise KitError(f"the NWell of {item.name} does not reach past its {side} side")
        box = overhang.bbox()
        reach = -box.left if side == "left" else box.right - item.width
        edges[side] = Side(box.bottom, reach)
    return edges


def inner_dip(item, bottom):
    """Lowest NWell edge inside the cell below bottom and its distance from the nearer
    side, or None where the NWell keeps to bottom all across."""
    below = item.nwell & db.Region(db.Box(0, -BIG, item.width, bottom))
    if below.is_empty():
        return None
    box = below.bbox()
    return box.bottom, min(box.left, item.width - box.right)


def row_sides(profiles):
    """The NWell bottom that every side of every profile shares, and the least reach
    past a side, in nm."""
    if not profiles:
        raise KitError("there is no row cell to measure the NWell sides on")
    places = {}
    reaches = []
    for item in profiles:
        for side, edge in side_edges(item).items():
            places.setdefault(edge.bottom, []).append(f"{item.name} {side}")
            reaches.append(edge.reach)
    if len(places) > 1:
        common = max(places, key=lambda bottom: (len(places[bottom]), bottom))
        others = "; ".join(f"{bottom / 1000:g} at {', '.join(where)}"
                           for bottom, where in sorted(places.items()) if bottom != common)
        raise KitError(f"the row cells do not share one NWell edge at their sides: "
                       f"{common / 1000:g} at {len(places[common])} sides, {others}")
    return next(iter(places)), min(reaches)


def measure_row(gds_path, lef_path, layers):
    """Template values that every row cell of the kit gives together, in um, with the
    number of row cells."""
    height = round(site_size(lef_path)[1] * 1000)
    profiles = row_profiles(gds_path, layers, height)
    bottom, reach = row_sides(profiles)
    return {"nwell_bottom": bottom / 1000, "nwell_past_side": reach / 1000}, len(profiles)


# Comparison

@dataclass(frozen=True)
class Measured:
    """A fresh template value with the entry's words for where it came from, or the
    reason why it can't be measured."""
    value: float | None = None
    source: str | None = None
    count: int | None = None
    reason: str | None = None


def measure_template(data):
    """Map each template key to its fresh measurement."""
    gds, lef = kit_paths(data["kit"])
    layers = table_layers(data)
    cells = {}
    row = None
    results = {}
    for key, entry in data["template"].items():
        if isinstance(entry, dict) and entry.get("cells") == ROW_CELLS:
            if row is None:
                try:
                    row = measure_row(gds, lef, layers)
                except KitError as error:
                    row = str(error)
            if isinstance(row, str):
                results[key] = Measured(reason=row)
            elif key not in row[0]:
                results[key] = Measured(reason=f"is not measured on {ROW_CELLS}")
            else:
                results[key] = Measured(row[0][key], f'cells = "{ROW_CELLS}", count = {row[1]}', row[1])
            continue

        cell = entry.get("cell") if isinstance(entry, dict) else None
        if not isinstance(cell, str):
            results[key] = Measured(reason="the entry names no cell")
            continue
        if cell not in cells:
            try:
                cells[cell] = measure(gds, lef, cell, layers)
            except KitError as error:
                cells[cell] = str(error)
        found = cells[cell]
        if isinstance(found, str):
            results[key] = Measured(reason=found)
        elif key not in found:
            results[key] = Measured(reason="the script has no measurement of that name")
        else:
            results[key] = Measured(found[key], f'cell = "{cell}"')
    return results


def template_problems(data, results, compare=True):
    """One line per key that can't be measured and, with compare, per key off by more
    than half the grid or measured on another number of row cells."""
    tolerance = data["rules"]["grid"] / 2
    problems = []
    for key, measured in results.items():
        if measured.reason:
            problems.append(f"{key}: {measured.reason}")
            continue
        if not compare:
            continue
        entry = data["template"][key]
        expected = entry.get("value")
        where = entry.get("cell") or entry.get("cells")
        if not is_number(expected):
            problems.append(f"{key}: the table value {expected!r} is not a number")
        elif abs(measured.value - expected) > tolerance:
            problems.append(f"{key}: the table has {expected:g}, {where} measures {measured.value:g}")
        elif measured.count is not None and entry.get("count") != measured.count:
            problems.append(f"{key}: the table counts {entry.get('count')!r} row cells, "
                            f"the kit has {measured.count}")
    return problems


def check_template(table_path=rules.RULES_FILE) -> list[str]:
    data = read_table(table_path)
    return template_problems(data, measure_template(data))

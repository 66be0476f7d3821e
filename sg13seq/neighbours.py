"""Neighbours across a shared side: how near a cell's NWell comes to the N-type Activ of
the cell beside it, in each of the four ways that two row cells can abut.

We rank every row cell of the kit by how near its N-type Activ comes to a neighbour
that draws the template's NWell, and by how far its own NWell reaches past a side. The
fillers and the nearest cells become the abutment check's neighbours, as many as its
junction limit allows. Given our GDS, the same measurement gives each of our cells'
smallest distance to every kit row cell, which is the figure that NW.d judges.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kitcell, rules
from .paths import ROOT

CONFIG = ROOT / "signoff" / "sg13seq.toml"
FILLERS = ("sg13g2_fill_1", "sg13g2_fill_2")

# The abutment check of signoff allows 500 junctions in a run that is not a release. It
# pairs n cells of ours with each other in 2 n^2 + n junctions and with each kit cell in
# 4 n more, which gives the 57 and 489 that it printed for three cells with 3 and with
# 39 kit cells.
JUNCTION_LIMIT = 500

# Shapes are cut to a window around the junction before the distance is taken. That is
# exact for distances up to the window less the widest NWell overhang, so a distance
# past FAR is reported as None.
WINDOW = 1500
FAR = 1000


# Distance

def point_to_segment(x, y, edge):
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length))
    return math.hypot(x - (x1 + t * dx), y - (y1 + t * dy))


def region_distance(first, second):
    """Least distance between two regions in nm, 0 where they touch or overlap, None where
    either is empty."""
    if first.is_empty() or second.is_empty():
        return None
    if not (first & second).is_empty():
        return 0.0
    best = math.inf
    for a in first.edges().each():
        for b in second.edges().each():
            best = min(best,
                       point_to_segment(a.p1.x, a.p1.y, b), point_to_segment(a.p2.x, a.p2.y, b),
                       point_to_segment(b.p1.x, b.p1.y, a), point_to_segment(b.p2.x, b.p2.y, a))
    return best


# Facings

@dataclass(frozen=True)
class Facing:
    distance: float | None
    well: str
    activ: str
    well_side: str
    activ_side: str


def placed(item, mirrored, x):
    """NWell and N-type Activ with the boundary from x, mirrored about the cell's centre."""
    trans = db.Trans(db.Trans.M90, item.width + x, 0) if mirrored else db.Trans(x, 0)
    return item.nwell.transformed(trans), item.activ.transformed(trans)


def facings(left, right):
    """Both cells' NWell against the other's N-type Activ, with right standing against
    the right side of left, each of them mirrored or not."""
    results = []
    junction = left.width
    window = db.Region(db.Box(junction - WINDOW, -kitcell.BIG, junction + WINDOW, kitcell.BIG))
    for left_mirrored in (False, True):
        for right_mirrored in (False, True):
            left_well, left_activ = placed(left, left_mirrored, 0)
            right_well, right_activ = placed(right, right_mirrored, junction)
            left_side = "left" if left_mirrored else "right"
            right_side = "right" if right_mirrored else "left"
            for well, activ, names, sides in (
                    (left_well, right_activ, (left.name, right.name), (left_side, right_side)),
                    (right_well, left_activ, (right.name, left.name), (right_side, left_side))):
                distance = region_distance(well & window, activ & window)
                if distance is not None and distance > FAR:
                    distance = None
                results.append(Facing(distance, *names, *sides))
    return results


def both_ways(first, second):
    return facings(first, second) + facings(second, first)


def nearest(results):
    """The facing of least distance, a None distance counting as the farthest."""
    if not results:
        raise ValueError("there is no facing to choose from")
    return min(results, key=lambda facing: (facing.distance is None, facing.distance or 0.0))


# Abutment neighbours

def template_profile(bottom, reach, top, site):
    """A neighbour one site wide that draws only the template's NWell."""
    nwell = db.Region(db.Box(-reach, bottom, site + reach, top))
    return kitcell.Profile("template", site, top, nwell, db.Region())


def junctions(own, kit):
    return 2 * own * own + own + 4 * own * kit


def kit_budget(own, limit=JUNCTION_LIMIT):
    """The most kit cells that keep the junctions of own cells within the limit."""
    if own < 1:
        raise ValueError("the library has no cell to pair")
    return max(0, (limit - 2 * own * own - own) // (4 * own))


@dataclass(frozen=True)
class Rank:
    name: str
    activ: float | None
    reach: int


def rank(profiles, neighbour):
    """Each cell's least distance from its N-type Activ to the neighbour's NWell, and its
    own NWell's greatest reach past a side."""
    ranks = []
    for item in profiles:
        found = [facing for facing in both_ways(neighbour, item) if facing.activ == item.name]
        reach = max(edge.reach for edge in kitcell.side_edges(item).values())
        ranks.append(Rank(item.name, nearest(found).distance, reach))
    return ranks


def choose(ranks, template_reach, budget, required=FILLERS):
    """The fillers, then every cell whose NWell reaches further past a side than the
    template's, then the cells whose N-type Activ comes nearest, up to the budget."""
    names = {item.name for item in ranks}
    missing = [name for name in required if name not in names]
    if missing:
        raise kitcell.KitError(f"the kit has no {', '.join(missing)}")

    wells = sorted((item for item in ranks if item.reach > template_reach and item.name not in required),
                   key=lambda item: (-item.reach, item.name))
    chosen = list(required) + [item.name for item in wells]
    if len(chosen) > budget:
        raise kitcell.KitError(f"{len(chosen)} kit cells must be neighbours, and the junction "
                               f"limit allows {budget}")

    by_activ = sorted((item for item in ranks if item.name not in chosen),
                      key=lambda item: (item.activ is None, item.activ or 0.0, item.name))
    return chosen + [item.name for item in by_activ[:budget - len(chosen)]]


# Inputs

def library_cells(config=CONFIG):
    config = Path(config)
    if not config.is_file():
        raise kitcell.KitError(f"the sign-off configuration is missing: {config}")
    try:
        cells = tomllib.loads(config.read_text())["library"]["cells"]
    except (tomllib.TOMLDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise kitcell.KitError(f"{config} gives no [library] cells ({error})") from error
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise kitcell.KitError(f"{config} gives no [library] cells")
    return cells


@dataclass
class Kit:
    profiles: list
    bottom: int
    reach: int
    ranks: list


def measure_kit(table_path=rules.RULES_FILE):
    """Every row cell of the kit, its shared side edge and its ranks against the template."""
    table = rules.load(table_path)
    gds, lef = kitcell.kit_paths(table.kit)
    layers = kitcell.table_layers(kitcell.read_table(table_path))
    height = round(kitcell.site_size(lef)[1] * 1000)
    profiles = kitcell.row_profiles(gds, layers, height)
    bottom, reach = kitcell.row_sides(profiles)
    template = table.template
    neighbour = template_profile(round(template["nwell_bottom"] * 1000),
                                 round(template["nwell_past_side"] * 1000),
                                 round((template["cell_height"] + template["nwell_above_top"]) * 1000),
                                 round(template["site_width"] * 1000))
    return Kit(profiles, bottom, reach, rank(profiles, neighbour))


# Report

def um(value):
    return "beyond 1 um" if value is None else f"{value / 1000:.3f}"


def report(kit, chosen, own, ours):
    lines = [f"NWell at the sides of {len(kit.profiles)} row cells of the kit: bottom edge "
             f"{um(kit.bottom)} um, least reach past a side {um(kit.reach)} um",
             "",
             "| kit cell | N-type Activ to the template's NWell, um | NWell past a side, um "
             "| lowest NWell edge inside, um | its distance from a side, um |",
             "|---|---|---|---|---|"]
    for item, ranked in zip(kit.profiles, kit.ranks):
        dip = kitcell.inner_dip(item, kit.bottom)
        low, inset = ("", "") if dip is None else (um(dip[0]), um(dip[1]))
        lines.append(f"| {item.name} | {um(ranked.activ)} | {um(ranked.reach)} | {low} | {inset} |")
    lines += ["",
              f"abutment neighbours: {len(chosen)} kit cells, {junctions(own, len(chosen))} junctions "
              f"with {own} cells of ours, limit {JUNCTION_LIMIT}",
              "abuts = [" + ", ".join(f'"{name}"' for name in chosen) + "]"]

    for cell in ours:
        found = [facing for item in kit.profiles for facing in both_ways(cell, item)]
        well = nearest([facing for facing in found if facing.well == cell.name])
        activ = nearest([facing for facing in found if facing.activ == cell.name])
        lines.append(f"{cell.name}: its NWell to the N-type Activ of {well.activ} ({well.activ_side} side) "
                     f"{um(well.distance)} um; the NWell of {activ.well} ({activ.well_side} side) "
                     f"to its N-type Activ {um(activ.distance)} um")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sg13seq.neighbours",
        description="Measure the sides of every row cell of the kit, choose the abutment "
                    "neighbours and measure our cells against every kit row cell.")
    parser.add_argument("--rules", type=Path, default=rules.RULES_FILE, help="the rule table")
    parser.add_argument("--config", type=Path, default=CONFIG, help="the sign-off configuration")
    parser.add_argument("gds", nargs="*", type=Path, help="GDS files of our cells, each named after its cell")
    arguments = parser.parse_args(argv)

    try:
        kit = measure_kit(arguments.rules)
        own = library_cells(arguments.config)
        chosen = choose(kit.ranks, kit.reach, kit_budget(len(own)))
        layers = kitcell.table_layers(kitcell.read_table(arguments.rules))
        ours = [profile for path in arguments.gds
                for profile in kitcell.row_profiles(path, layers, None, names=[path.stem])]
    except (rules.RulesError, ValueError) as error:
        print(f"neighbours: {error}", file=sys.stderr)
        return 2

    for line in report(kit, chosen, len(own), ours):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

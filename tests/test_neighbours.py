import math
import tomllib
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from sg13seq import kitcell, neighbours, rules

ROOT = Path(__file__).resolve().parent.parent
LAYERS = {"prBoundary": (189, 4), "NWell": (31, 0), "Activ": (1, 0), "pSD": (14, 0)}
WIDTH = 2400
HEIGHT = 3780
TOP = 4170
WELL = ((31, 0), (-240, 1750, WIDTH + 240, TOP))


def kit_like(extra=(), well=WELL):
    """A row cell with the kit's rails and taps, an N finger and a P finger."""
    shapes = [
        ((189, 4), (0, 0, WIDTH, HEIGHT)),
        ((1, 0), (0, -150, WIDTH, 150)),
        ((14, 0), (-70, -180, WIDTH + 70, 180)),
        ((1, 0), (0, HEIGHT - 150, WIDTH, HEIGHT + 150)),
        ((1, 0), (800, 500, 1400, 1200)),
        ((1, 0), (800, 2200, 1400, 3300)),
        ((14, 0), (-70, 1660, WIDTH + 70, 3600)),
    ]
    if well is not None:
        shapes.append(well)
    return shapes + list(extra)


def write(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for (layer, datatype), box in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def profiles(tmp_path, cells):
    return kitcell.row_profiles(write(tmp_path / "cells.gds", cells), LAYERS, HEIGHT)


def profile_of(name, width, wells=(), activs=()):
    return kitcell.Profile(name, width, HEIGHT,
                           db.Region([db.Box(*box) for box in wells]),
                           db.Region([db.Box(*box) for box in activs]))


# Side edges of one cell

def test_dip_inside_keeps_side_edge(tmp_path):
    dip = ((31, 0), (1000, 1650, 1800, 1750))
    (item,) = profiles(tmp_path, {"dipped_1": kit_like([dip])})

    edges = kitcell.side_edges(item)

    assert edges["left"] == kitcell.Side(1750, 240)
    assert edges["right"] == kitcell.Side(1750, 240)
    assert kitcell.inner_dip(item, 1750) == (1650, 600)


def test_dip_at_side_gives_that_side(tmp_path):
    dip = ((31, 0), (-240, 1650, 500, 1750))
    (item,) = profiles(tmp_path, {"dipped_1": kit_like([dip])})

    edges = kitcell.side_edges(item)

    assert edges["left"].bottom == 1650
    assert edges["right"].bottom == 1750


def test_missing_nwell_fails(tmp_path):
    with pytest.raises(kitcell.KitError, match="cell bare_1 has no NWell"):
        profiles(tmp_path, {"plain_1": kit_like(), "bare_1": kit_like(well=None)})


def test_nwell_short_of_side_fails(tmp_path):
    short = ((31, 0), (0, 1750, WIDTH + 240, TOP))
    (item,) = profiles(tmp_path, {"short_1": kit_like(well=short)})

    with pytest.raises(kitcell.KitError, match="does not reach past its left side"):
        kitcell.side_edges(item)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(kitcell.KitError, match="the GDS is missing"):
        kitcell.row_profiles(tmp_path / "absent.gds", LAYERS, HEIGHT)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(kitcell.KitError, match="can't be read"):
        kitcell.row_profiles(path, LAYERS, HEIGHT)


def test_only_row_tall_cells_count(tmp_path):
    tall = [((189, 4), (0, 0, WIDTH, 2 * HEIGHT))] + [shape for shape in kit_like() if shape[0] != (189, 4)]
    found = profiles(tmp_path, {"plain_1": kit_like(), "double_1": tall})
    assert [item.name for item in found] == ["plain_1"]


# Side edges of the set

def test_set_shares_side_edge(tmp_path):
    inside = ((31, 0), (1000, 1650, 1800, 1750))
    found = profiles(tmp_path, {"plain_1": kit_like(), "dipped_1": kit_like([inside])})
    assert kitcell.row_sides(found) == (1750, 240)


@pytest.mark.parametrize("order", [("plain_1", "dipped_1"), ("dipped_1", "plain_1")])
def test_set_with_dip_at_side_fails(tmp_path, order):
    dip = ((31, 0), (-240, 1650, 500, 1750))
    cells = {"plain_1": kit_like(), "other_1": kit_like(), "dipped_1": kit_like([dip])}
    found = profiles(tmp_path, {name: cells[name] for name in (*order, "other_1")})

    with pytest.raises(kitcell.KitError, match=r"1\.75 at 5 sides, 1\.65 at dipped_1 left"):
        kitcell.row_sides(found)


@pytest.mark.parametrize("reaches", [(240, 300), (300, 240)])
def test_least_reach_is_taken(tmp_path, reaches):
    cells = {f"cell{index}_1": kit_like(well=((31, 0), (-reach, 1750, WIDTH + reach, TOP)))
             for index, reach in enumerate(reaches)}
    assert kitcell.row_sides(profiles(tmp_path, cells)) == (1750, 240)


def test_empty_set_fails():
    with pytest.raises(kitcell.KitError, match="no row cell"):
        kitcell.row_sides([])


# Distance

@pytest.mark.parametrize("first, second, expected", [
    ((0, 0, 100, 100), (130, 140, 200, 200), 50.0),
    ((0, 0, 100, 100), (0, 410, 100, 500), 310.0),
    ((0, 0, 100, 100), (100, 0, 200, 100), 0.0),
    ((0, 0, 100, 100), (50, 50, 200, 200), 0.0),
])
def test_region_distance_by_hand(first, second, expected):
    for a, b in ((first, second), (second, first)):
        distance = neighbours.region_distance(db.Region(db.Box(*a)), db.Region(db.Box(*b)))
        assert distance == pytest.approx(expected)


def test_region_distance_of_nothing_is_none():
    assert neighbours.region_distance(db.Region(), db.Region(db.Box(0, 0, 1, 1))) is None


def template():
    return neighbours.template_profile(1750, 240, TOP, 480)


def test_activ_under_overhang_by_hand():
    # N-type Activ up to 1.44 um running out to the right side: the overhang of a
    # neighbour's NWell is straight above it, 1.75 - 1.44 um away.
    kit = profile_of("kit_1", WIDTH, [(-240, 1750, WIDTH + 240, TOP)], [(1800, 500, WIDTH, 1440)])

    found = neighbours.nearest([facing for facing in neighbours.both_ways(template(), kit)
                                if facing.activ == "kit_1"])

    assert found.distance == pytest.approx(310.0)
    assert found.activ_side == "right"


def test_activ_beside_overhang_by_hand():
    # Activ stopping 0.30 um from the side meets the 0.24 um overhang's corner.
    kit = profile_of("kit_1", WIDTH, [(-240, 1750, WIDTH + 240, TOP)], [(1800, 500, WIDTH - 300, 1440)])

    found = neighbours.nearest([facing for facing in neighbours.both_ways(template(), kit)
                                if facing.activ == "kit_1"])

    assert found.distance == pytest.approx(math.hypot(60, 310))


@pytest.mark.parametrize("kit_first", [False, True])
def test_mirrored_side_is_found(kit_first):
    # Activ near the left side only: it faces the neighbour when the kit cell stands on
    # the right as drawn, or on the left mirrored.
    kit = profile_of("kit_1", WIDTH, [(-240, 1750, WIDTH + 240, TOP)], [(0, 500, 300, 1440)])

    results = neighbours.facings(kit, template()) if kit_first else neighbours.facings(template(), kit)
    by_side = {}
    for facing in results:
        if facing.activ == "kit_1":
            by_side.setdefault(facing.activ_side, set()).add(facing.distance)

    assert by_side["left"] == {310.0}
    assert by_side["right"] == {None}


@pytest.mark.parametrize("gap, expected", [(neighbours.FAR - 5, neighbours.FAR - 5), (neighbours.FAR + 5, None)])
def test_distance_just_inside_and_past_far(gap, expected):
    # Activ running out to the side, its top gap below the overhang
    kit = profile_of("kit_1", WIDTH, [(-240, 1750, WIDTH + 240, TOP)], [(1800, 200, WIDTH, 1750 - gap)])

    found = neighbours.nearest([facing for facing in neighbours.both_ways(template(), kit)
                                if facing.activ == "kit_1"])

    assert found.distance == (None if expected is None else pytest.approx(expected))


def test_far_activ_is_none():
    kit = profile_of("kit_1", WIDTH, [(-240, 1750, WIDTH + 240, TOP)], [(1000, 200, 1400, 400)])
    distances = {facing.distance for facing in neighbours.both_ways(template(), kit)}
    assert distances == {None}


@pytest.mark.parametrize("order", [0, 1])
def test_nearest_takes_least(order):
    results = [neighbours.Facing(400.0, "a", "b", "left", "right"),
               neighbours.Facing(310.0, "a", "c", "left", "right"),
               neighbours.Facing(None, "a", "d", "left", "right")]
    if order:
        results.reverse()
    assert neighbours.nearest(results).activ == "c"


def test_nearest_of_nothing_fails():
    with pytest.raises(ValueError):
        neighbours.nearest([])


# Choosing the neighbours

@pytest.mark.parametrize("kit, printed", [(3, 57), (39, 489)])
def test_junctions_as_signoff_printed(kit, printed):
    # side-by-side junctions that signoff printed for our three cells
    assert neighbours.junctions(3, kit) == printed


@pytest.mark.parametrize("own, budget", [(1, 124), (3, 39), (9, 9)])
def test_budget_is_last_count_within_limit(own, budget):
    assert neighbours.kit_budget(own) == budget
    assert neighbours.junctions(own, budget) <= neighbours.JUNCTION_LIMIT
    assert neighbours.junctions(own, budget + 1) > neighbours.JUNCTION_LIMIT


def test_budget_without_cells_fails():
    with pytest.raises(ValueError):
        neighbours.kit_budget(0)


RANKS = [
    neighbours.Rank("sg13g2_fill_1", 720.0, 240),
    neighbours.Rank("sg13g2_fill_2", 720.0, 240),
    neighbours.Rank("far_1", 500.0, 240),
    neighbours.Rank("near_1", 310.0, 240),
    neighbours.Rank("middle_1", 420.0, 240),
    neighbours.Rank("reach_1", 600.0, 300),
    neighbours.Rank("none_1", None, 240),
]


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_order(reverse):
    ranks = list(reversed(RANKS)) if reverse else RANKS
    assert neighbours.choose(ranks, 240, 5) == ["sg13g2_fill_1", "sg13g2_fill_2", "reach_1",
                                                "near_1", "middle_1"]
    assert neighbours.choose(ranks, 240, 100)[-1] == "none_1"


def test_choice_without_filler_fails():
    with pytest.raises(kitcell.KitError, match="the kit has no sg13g2_fill_2"):
        neighbours.choose([rank for rank in RANKS if rank.name != "sg13g2_fill_2"], 240, 10)


def test_choice_past_budget_fails():
    with pytest.raises(kitcell.KitError, match="3 kit cells must be neighbours, and the junction limit allows 2"):
        neighbours.choose(RANKS, 240, 2)


def test_library_cells_missing_config_fails(tmp_path):
    with pytest.raises(kitcell.KitError, match="the sign-off configuration is missing"):
        neighbours.library_cells(tmp_path / "absent.toml")


def test_library_cells_garbled_config_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[library\ncells = 3\n")
    with pytest.raises(kitcell.KitError, match="gives no \\[library\\] cells"):
        neighbours.library_cells(path)


# The kit

@pytest.fixture(scope="module")
def kit():
    return neighbours.measure_kit()


def test_configured_neighbours_are_the_measured_choice(kit):
    config = tomllib.loads((ROOT / "signoff" / "sg13seq.toml").read_text())
    own = len(config["library"]["cells"])
    chosen = neighbours.choose(kit.ranks, kit.reach, neighbours.kit_budget(own))
    assert config["library"]["abuts"] == chosen


def test_kit_side_edge_by_second_reading(kit):
    # gdstk reads every row cell's NWell beyond both sides apart from KLayout
    gds, _ = kitcell.kit_paths(rules.load().kit)
    library = gdstk.read_gds(str(gds))
    bottoms, reaches = set(), []
    for cell in library.cells:
        boundaries = cell.get_polygons(layer=189, datatype=4)
        wells = cell.get_polygons(layer=31, datatype=0)
        if not boundaries:
            continue
        (left, bottom), (right, top) = boundaries[0].bounding_box()
        if round(top - bottom, 3) != 3.78:
            continue
        for outside in (gdstk.rectangle((left - 10, -10), (left, 10)),
                        gdstk.rectangle((right, -10), (right + 10, 10))):
            points = [point for polygon in gdstk.boolean(wells, outside, "and") for point in polygon.points]
            xs = [x for x, _ in points]
            bottoms.add(round(min(y for _, y in points), 3))
            reaches.append(round(max(xs) - min(xs), 3))

    assert len(kit.profiles) == 84
    assert bottoms == {kit.bottom / 1000}
    assert min(reaches) == pytest.approx(kit.reach / 1000)


def test_a21o_activ_distance_by_second_reading(kit):
    # The N-type Activ of sg13g2_a21o_1 that reaches its right side ends at the top
    # below the NWell edge, so its distance is the height between the two.
    gds, _ = kitcell.kit_paths(rules.load().kit)
    cell = next(cell for cell in gdstk.read_gds(str(gds)).cells if cell.name == "sg13g2_a21o_1")
    activ = cell.get_polygons(layer=1, datatype=0)
    (_, _), (right, _) = cell.get_polygons(layer=189, datatype=4)[0].bounding_box()
    near_side = [polygon for polygon in activ
                 if 0.5 < polygon.bounding_box()[1][1] < 1.7 and polygon.bounding_box()[1][0] > right - 0.31]
    top = max(polygon.bounding_box()[1][1] for polygon in near_side)

    measured = next(rank for rank in kit.ranks if rank.name == "sg13g2_a21o_1").activ
    assert measured / 1000 == pytest.approx(kit.bottom / 1000 - top, abs=1e-6)
    assert measured / 1000 == pytest.approx(0.31, abs=1e-6)


def test_command_unknown_kit_fails(run_main, tmp_path):
    table = tmp_path / "rules.toml"
    table.write_text(rules.RULES_FILE.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    status, out, err = run_main(neighbours.main, "--rules", table)
    assert status == 2
    assert "kit 'nokit' is not installed" in err
    assert out == ""


def test_command_missing_gds_fails(run_main, tmp_path):
    status, out, err = run_main(neighbours.main, tmp_path / "sg13seq_absent_1.gds")
    assert (status, out) == (2, "")
    assert err == f"neighbours: the GDS is missing: {tmp_path / 'sg13seq_absent_1.gds'}\n"


def test_command_unknown_cell_fails(run_main, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("sg13seq_other_1")
    path = tmp_path / "sg13seq_nosuch_1.gds"
    layout.write(str(path))
    status, out, err = run_main(neighbours.main, path)
    assert (status, out) == (2, "")
    assert err == f"neighbours: unknown cell sg13seq_nosuch_1, {path} does not hold it\n"


def test_template_keeps_side_edge_across_cell(kit, frame):
    (well,) = frame.template_shapes(4800)["NWell"]
    assert (well.x0, well.y0, well.x1) == (-kit.reach, kit.bottom, 4800 + kit.reach)

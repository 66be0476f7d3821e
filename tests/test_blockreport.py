"""The scan chain block's figures, read from a copy of one flow run and worked out again."""

import json
import re
import shutil
from pathlib import Path

import pytest

from sg13seq import blockreport

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "blockreport"
CASES = ROOT / "tests" / "cases" / "blockreport"
FLOW = Path("ihp-sg13g2") / "scan_chain" / "base"

# where each fixture goes in a work folder of the flow
LAYOUT = {
    "6_report.json": Path("logs") / FLOW / "6_report.json",
    "5_2_route.json": Path("logs") / FLOW / "5_2_route.json",
    "6_final.v": Path("results") / FLOW / "6_final.v",
    "6_final.def.txt": Path("results") / FLOW / "6_final.def",
    "slack.txt": Path("slack.txt"),
}

# the block's area from LEF sizes and its wire length by our count
BLOCK_AREA = 2177.28
BLOCK_LENGTH = 2033.79


def fixture_text(name):
    return (FIXTURES / name).read_text()


def work_home(tmp_path, changed=None):
    """A work folder in the flow's layout from the fixtures, with some files given as text
    and a None dropping a file."""
    home = tmp_path / "work"
    changed = changed or {}
    for name, place in LAYOUT.items():
        (home / place).parent.mkdir(parents=True, exist_ok=True)
        if name not in changed:
            shutil.copy(FIXTURES / name, home / place)
        elif changed[name] is not None:
            (home / place).write_text(changed[name])
    return home


def metrics(**values):
    table = json.loads(fixture_text("6_report.json"))
    table.update(values)
    return json.dumps(table)


def report(run_main, tmp_path, changed=None, lef=FIXTURES / "our_sizes.lef",
           liberty=FIXTURES / "sg13seq_dfsbp_1_typ.lib"):
    return run_main(blockreport.main, work_home(tmp_path, changed), "--kit-lef", FIXTURES / "kit_sizes.lef",
                    "--lef", lef, "--liberty", liberty)


def block_hold():
    _, text = blockreport.read_slack(FIXTURES / "slack.txt")
    path = blockreport.clock_path(text, "slack.txt")
    library = blockreport.parse_liberty(FIXTURES / "sg13seq_dfsbp_1_typ.lib")
    return path, blockreport.hold_from_liberty(path, library, "Liberty")


# The routed block

def test_floorplan_figures_against_the_floorplan_log(run_main, tmp_path):
    # The flow's floorplan added 25 rows of 204 CoreSite sites, 0.48 by 3.78 um, in a
    # square die 133.615 um on a side.
    status, out, err = report(run_main, tmp_path)
    figures = {row.split(" | ")[0].lstrip("| "): float(row.split(" | ")[1])
               for row in out.splitlines() if row.startswith("| ") and " | " in row and "---" not in row
               and row.split(" | ")[1].replace(".", "").isdigit()}
    core = 25 * 204 * 0.48 * 3.78
    assert figures["core area"] == pytest.approx(core, rel=1e-4)
    assert figures["die area"] == pytest.approx(133.615 ** 2, rel=1e-4)
    assert figures["utilisation"] == pytest.approx(100 * BLOCK_AREA / core, rel=1e-4)


def test_block_reproduces_its_figures(run_main, tmp_path):
    status, out, err = report(run_main, tmp_path)

    assert (status, err) == (0, "")
    for row in ("| die area | 17853 | um2 |", "| core area | 9253.44 | um2 |",
                "| standard-cell area, fillers excluded | 2177.28 | um2 |", "| utilisation | 23.5294 | % |",
                "| detailed-route wire length | 2033 | um |", "| fill cells | 556 |  |",
                "| sg13seq_dfsbp_1 instances | 4 |  |", "| sg13seq_edfrbp_1 instances | 8 |  |",
                "| sg13seq_sdfsbp_1 instances | 12 |  |", "| kit cell instances | 42 |  |",
                "| worst setup slack at typ | 3.3382 | ns |", "| worst hold slack at typ | 0.2639 | ns |",
                "| worst setup slack at slow | 2.8536 | ns |", "| worst hold slack at slow | 0.4233 | ns |"):
        assert row in out.splitlines()
    assert "area from LEF sizes: 2177.28 um2 from the LEF sizes of 66 instances against the flow's 2177.28 um2" in out
    assert "wire length by a second count: 2033.79 um over the routed segments of 70 nets" in out
    assert ("hold slack from our Liberty, sync_reg0/Q v to sync_reg1/D v: 0.2643 ns against the report's 0.2639 ns"
            in out)
    assert "sg13seq_dfsbp_1 CLK to Q rising_edge cell_fall" in out
    assert "sg13seq_dfsbp_1 D hold_rising fall_constraint" in out
    assert out.count(": agrees") == 3


# Each comparison one step past its tolerance

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("apart, status", [(0.0049, 0), (0.0051, 1)])
def test_area_tolerance(run_main, tmp_path, sign, apart, status):
    flow = BLOCK_AREA / (1 + sign * apart)
    changed = {"6_report.json": metrics(**{"finish__design__instance__area__stdcell": flow})}
    assert report(run_main, tmp_path, changed)[0] == status


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("apart, status", [(0.0099, 0), (0.0101, 1)])
def test_wire_tolerance(run_main, tmp_path, sign, apart, status):
    flow = BLOCK_LENGTH / (1 + sign * apart)
    changed = {"5_2_route.json": json.dumps({"detailedroute__route__wirelength": flow})}
    assert report(run_main, tmp_path, changed)[0] == status


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("apart, status", [(0.0049, 0), (0.0051, 1)])
def test_hold_slack_tolerance(run_main, tmp_path, sign, apart, status):
    _, recounted = block_hold()
    slack = f"{recounted.slack + sign * apart:.4f}"
    text = fixture_text("slack.txt")
    assert text.count("0.2639   slack (MET)") == 1
    changed = {"slack.txt": text.replace("0.2639   slack (MET)", f"{slack}   slack (MET)")}
    assert report(run_main, tmp_path, changed)[0] == status


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("apart, status", [(0.0009, 0), (0.0011, 1)])
@pytest.mark.parametrize("arc", ["clock-to-Q", "hold time"])
def test_arc_tolerance(run_main, tmp_path, sign, apart, status, arc):
    _, recounted = block_hold()
    if arc == "clock-to-Q":
        printed, value = "0.2601    0.4507 v sync_reg0/Q", recounted.clock_to_q + sign * apart
        line = f"{value:.4f}    0.4507 v sync_reg0/Q"
    else:
        printed, value = "-0.0018    0.1874   library hold time", recounted.hold + sign * apart
        line = f"{value:7.4f}    0.1874   library hold time"
    text = fixture_text("slack.txt")
    assert text.count(printed) == 1
    changed = {"slack.txt": text.replace(printed, line)}
    assert report(run_main, tmp_path, changed)[0] == status


# Mistakes that the hold slack from our Liberty must catch

def test_swapped_edges_are_caught(run_main, tmp_path, monkeypatch):
    monkeypatch.setattr(blockreport, "EDGES", {"^": "fall", "v": "rise"})
    status, out, _ = report(run_main, tmp_path)
    assert status == 1
    assert "cell_rise" in out and "rise_constraint" in out and "DISAGREES" in out


def test_swapped_clock_to_q_table_is_caught(run_main, tmp_path):
    text = fixture_text("sg13seq_dfsbp_1_typ.lib")
    swapped = text.replace("cell_rise (", "cell_other (", 1).replace("cell_fall (", "cell_rise (", 1)
    liberty = tmp_path / "swapped.lib"
    liberty.write_text(swapped.replace("cell_other (", "cell_fall (", 1))
    assert report(run_main, tmp_path, liberty=liberty)[0] == 1


@pytest.mark.parametrize("table", ["cell_fall", "fall_constraint"])
def test_doubled_arc_is_caught(run_main, tmp_path, monkeypatch, table):
    look_up = blockreport.look_up

    def doubled(library, timing, name, quantities, where):
        value = look_up(library, timing, name, quantities, where)
        return 2 * value if name == table else value

    monkeypatch.setattr(blockreport, "look_up", doubled)
    assert report(run_main, tmp_path)[0] == 1


# Figures that stay with their cell and corner

def netlist(counts):
    lines = ["module scan_chain (clk);", " input clk;"]
    for cell, count in counts:
        lines += [f" {cell} {cell}_{index} (.CLK(clk));" for index in range(count)]
    return "\n".join(lines + ["endmodule", ""])


@pytest.mark.parametrize("counts", [(3, 1), (1, 3)])
def test_counts_stay_with_their_cell(run_main, tmp_path, counts):
    cells = list(zip(("sg13seq_dfsbp_1", "sg13seq_sdfsbp_1", "sg13g2_buf_1"), (*counts, 2)))
    area = counts[0] * 17.28 * 3.78 + counts[1] * 19.2 * 3.78 + 2 * 1.92 * 3.78
    changed = {"6_final.v": netlist(cells),
               "6_report.json": metrics(**{"finish__design__instance__area__stdcell": area})}

    status, out, _ = report(run_main, tmp_path, changed)

    assert status == 0
    assert f"| sg13seq_dfsbp_1 instances | {counts[0]} |  |" in out
    assert f"| sg13seq_sdfsbp_1 instances | {counts[1]} |  |" in out
    assert "| kit cell instances | 2 |  |" in out
    assert "edfrbp" not in out


@pytest.mark.parametrize("first", ["typ", "slow"])
def test_slacks_stay_with_their_corner(run_main, tmp_path, first):
    values = {"typ": ("1.1111", "0.1111"), "slow": ("2.2222", "0.2222")}
    if first == "slow":
        values = {"typ": values["slow"], "slow": values["typ"]}
    order = [first, "slow" if first == "typ" else "typ"]
    lines = [f"slack {corner} {check} {values[corner][index]} ns"
             for corner in order for index, check in enumerate(("setup", "hold"))]
    body = fixture_text("slack.txt").split("Startpoint:", 1)[1]
    changed = {"slack.txt": "\n".join(lines) + "\nStartpoint:" + body}

    status, out, _ = report(run_main, tmp_path, changed)

    assert status == 0
    for corner in ("typ", "slow"):
        assert f"| worst setup slack at {corner} | {values[corner][0]} | ns |" in out
        assert f"| worst hold slack at {corner} | {values[corner][1]} | ns |" in out


# Reports that can't be made

def without(name, key):
    table = json.loads(fixture_text(name))
    del table[key]
    return json.dumps(table)


@pytest.mark.parametrize("changed, message", [
    ({"5_2_route.json": None}, "no metrics file at .*5_2_route.json"),
    ({"6_report.json": without("6_report.json", "finish__design__core__area")},
     "has no metric finish__design__core__area"),
    ({"slack.txt": fixture_text("slack.txt").replace("slack typ hold 0.2639 ns", "slack typ hold 0.26x39 ns")},
     "'slack typ hold 0.26x39 ns' is not"),
    ({"slack.txt": fixture_text("slack.txt").replace("slack slow setup 2.8536 ns\n", "")},
     "has 3 of the four slack lines, none for slow setup"),
    ({"slack.txt": fixture_text("slack.txt").replace("Path Group: clock", "Path Group: clk")},
     "has no path of the group clock"),
    ({"6_final.def.txt": fixture_text("6_final.def.txt").replace("END NETS", "")}, "has no NETS section"),
    ({"6_final.def.txt": fixture_text("6_final.def.txt").replace("( 82740 * )", "( 82740 )")},
     "net all_ones: the routing point \\( 82740 \\) has 1 values"),
])
def test_missing_or_garbled_input_stops(run_main, tmp_path, changed, message):
    status, out, err = report(run_main, tmp_path, changed)
    assert (status, out) == (2, "")
    assert len(err.splitlines()) == 1
    assert err.startswith("blockreport: ")
    assert re.search(message, err)


def test_cell_without_lef_size_stops(run_main, tmp_path):
    lef = tmp_path / "two_of_ours.lef"
    lef.write_text(fixture_text("our_sizes.lef").split("MACRO sg13seq_sdfsbp_1")[0])
    status, out, err = report(run_main, tmp_path, lef=lef)
    assert (status, out) == (2, "")
    assert err == "blockreport: no LEF gives the size of sg13seq_sdfsbp_1\n"


# Small cases worked out in the test

def test_area_of_two_instances():
    cells = blockreport.netlist_cells(CASES / "two_instances.v")
    sizes = blockreport.lef_sizes([FIXTURES / "kit_sizes.lef", FIXTURES / "our_sizes.lef"])
    assert cells == ["sg13g2_buf_1", "sg13seq_dfsbp_1"]
    assert blockreport.cell_area(cells, sizes) == pytest.approx(1.92 * 3.78 + 17.28 * 3.78)


def test_wire_length_of_two_nets():
    # net a: 2000 along x, then 4000 along y, a via and a patch; net b: 2000 up to a virtual
    # point, 4000 on from it and 600 on Metal3; the power rail is not counted
    length, nets = blockreport.routed_length(CASES / "routes.def.txt")
    assert (length, nets) == (pytest.approx((2000 + 4000 + 2000 + 4000 + 600) / 2000), 2)


def test_hold_slack_of_a_small_path():
    _, text = blockreport.read_slack(CASES / "tiny_slack.txt")
    path = blockreport.clock_path(text, "tiny_slack.txt")
    recounted = blockreport.hold_from_liberty(path, blockreport.parse_liberty(CASES / "tiny.lib"), "tiny.lib")

    # cell_fall at 0.015 pF (a quarter along the load axis) and CLK slew 0.25 ns (three quarters along)
    fast, slow = 0.1 + 0.25 * (0.3 - 0.1), 0.2 + 0.25 * (0.6 - 0.2)
    clock_to_q = fast + 0.75 * (slow - fast)
    # fall_constraint at CLK slew 0.3 ns (halfway on the first axis) and D slew 0.15 ns (a quarter on the second)
    low, high = (-0.02 + -0.08) / 2, (-0.03 + -0.10) / 2
    hold = low + 0.25 * (high - low)

    assert recounted.clock_to_q == pytest.approx(clock_to_q)
    assert recounted.hold == pytest.approx(hold)
    assert recounted.slack == pytest.approx(0.15 + clock_to_q + 0.003 - (0.16 + hold))
    assert blockreport.compare_hold(path, recounted).agrees

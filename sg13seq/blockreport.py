"""The scan chain block's figures after place and route, three of them worked out again from other sources.

We read the flow's metrics, the routed netlist and DEF and the slack report of a work folder of
OpenROAD-flow-scripts, and print the figures as one Markdown table. The standard-cell area is
summed again from the LEF sizes of the netlist's instances, the wire length from the routed
segments of the DEF, and the hold slack of one flop-to-flop path from our typical Liberty
tables. Each of the three must agree with the flow's own figure, or the report exits with 1.
"""

import argparse
import glob
import json
import math
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import compare, libertyfile, verilog
from .paths import ROOT

# OpenROAD flow platform, named after the kit
PLATFORM = "ihp-sg13g2"
FLOW = Path(PLATFORM) / "scan_chain" / "base"
KIT_LEF = Path("platforms") / PLATFORM / "lef" / "sg13g2_stdcell.lef"
OUR_LEFS = ROOT / "lef" / "sg13seq_*.lef"
TYPICAL_LIBERTY = ROOT / "lib" / "sg13seq_typ_1p20V_25C.lib"
OUR_PREFIX = "sg13seq_"
KIT_PREFIX = "sg13g2_"

# figure, unit and key of each metric, with the scale from the flow's unit to ours
FINISH_METRICS = (
    ("die area", "um2", "finish__design__die__area", 1),
    ("core area", "um2", "finish__design__core__area", 1),
    ("standard-cell area, fillers excluded", "um2", "finish__design__instance__area__stdcell", 1),
    ("utilisation", "%", "finish__design__instance__utilization", 100),
    ("fill cells", "", "finish__design__instance__count__class:fill_cell", 1),
)
ROUTE_METRIC = "detailedroute__route__wirelength"

CORNERS = ("typ", "slow")
CHECKS = ("setup", "hold")

AREA_TOLERANCE = 0.005

# The router sums the same path segments that the DEF writes, but cuts its total down to a
# whole micron, 2033 um against our 2033.79 um on the block. We allow 1 %, which still
# catches a net of average length gone missing and is far inside the factor of 2 of a unit
# or a double count.
WIRE_TOLERANCE = 0.01

# A clock-to-Q read from the other edge's table moves the block's hold slack by 3.4 ps and a
# doubled hold time by 1.8 ps, both inside the 5 ps on the slack. So each arc is also held to
# 1 ps against the delay and the library hold time that the report prints, which the block's
# arcs came within 0.3 ps of.
HOLD_TOLERANCE = 0.005
ARC_TOLERANCE = 0.001


class ReportError(Exception):
    pass


# Flow files

def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ReportError(f"no {what} at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"can't read the {what} {path}: {error}") from None


def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path, "metrics file"))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no table of metrics")

    found = {}
    for key in keys:
        if key not in metrics:
            raise ReportError(f"{path} has no metric {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: metric {key} is {value!r}, not a number")
        found[key] = value
    return found


def netlist_cells(path):
    """The cell of every instance of a flat structural netlist, in the order written."""
    text = re.sub(r"/\*.*?\*/", " ", read_text(path, "netlist"), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    if not re.search(r"\bmodule\b", text):
        raise ReportError(f"{path} holds no module")

    cells = []
    for statement in text.split(";"):
        match = re.match(r"\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", statement)
        if not match or match[1] in ("module", "input", "output", "inout", "wire", "reg", "assign",
                                     "supply0", "supply1", "tri", "parameter", "localparam"):
            continue
        cells.append(match[1])
    if not cells:
        raise ReportError(f"{path} has no instances")
    return cells


def lef_sizes(paths):
    """Width and height in um of every macro of the LEF files."""
    sizes = {}
    for path in paths:
        macro = None
        for number, line in enumerate(read_text(path, "LEF").splitlines(), 1):
            words = line.split()
            if words[:1] == ["MACRO"] and len(words) > 1:
                macro = words[1]
            elif macro and words[:1] == ["SIZE"]:
                try:
                    if len(words) < 4 or words[2] != "BY":
                        raise ValueError
                    sizes[macro] = (float(words[1]), float(words[3]))
                except ValueError:
                    raise ReportError(f"{path}, line {number}: {line.strip()!r} is not SIZE w BY h") from None
            elif macro and words == ["END", macro]:
                macro = None
    return sizes


def cell_area(cells, sizes):
    unsized = sorted({name for name in cells if name not in sizes})
    if unsized:
        raise ReportError(f"no LEF gives the size of {', '.join(unsized)}")
    return sum(sizes[name][0] * sizes[name][1] for name in cells)


# Routed DEF

ROUTE_STARTS = ("ROUTED", "FIXED", "COVER", "NOSHIELD")


def bracket(tokens, index, where):
    """The values between the ( at index and its ), and the index after the )."""
    if index >= len(tokens) or tokens[index] != "(":
        raise ReportError(f"{where}: a routing point or rectangle does not start with (")
    try:
        close = tokens.index(")", index)
    except ValueError:
        raise ReportError(f"{where}: a routing point or rectangle is not closed") from None
    return tokens[index + 1:close], close + 1


def point(values, previous, where):
    if len(values) not in (2, 3):
        raise ReportError(f"{where}: the routing point ( {' '.join(values)} ) has {len(values)} values")
    coordinates = []
    for axis, value in enumerate(values[:2]):
        if value == "*":
            if previous is None:
                raise ReportError(f"{where}: a wire starts with a * coordinate")
            coordinates.append(previous[axis])
            continue
        try:
            coordinates.append(int(value))
        except ValueError:
            raise ReportError(f"{where}: {value!r} is not a coordinate") from None
    return tuple(coordinates)


def net_length(tokens, where):
    """Summed length of a net's routed segments in DEF units."""
    length = 0.0
    previous = None
    routing = False
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "+":
            routing = index + 1 < len(tokens) and tokens[index + 1] in ROUTE_STARTS
            previous = None
            index += 3 if routing else 1
        elif not routing:
            index += 1
        elif token == "NEW":
            previous = None
            index += 2
        elif token == "(":
            values, index = bracket(tokens, index, where)
            here = point(values, previous, where)
            if previous is not None:
                length += math.hypot(here[0] - previous[0], here[1] - previous[1])
            previous = here
        elif token == "VIRTUAL":
            # a virtual point joins the wire's two parts without metal from the previous point
            values, index = bracket(tokens, index + 1, where)
            previous = point(values, previous, where)
        elif token == "RECT":
            _, index = bracket(tokens, index + 1, where)
        elif token in ("MASK", "STYLE", "TAPERRULE"):
            index += 2
        else:
            index += 1
    return length


def routed_length(path):
    """Summed length in um of the routed segments of the signal nets, and the count of nets."""
    text = read_text(path, "DEF")
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, flags=re.M)
    if not units or int(units[1]) == 0:
        raise ReportError(f"{path} gives no UNITS DISTANCE MICRONS")
    section = re.search(r"^\s*NETS\s+(\d+)\s*;(.*?)^\s*END\s+NETS\b", text, flags=re.M | re.S)
    if not section:
        raise ReportError(f"{path} has no NETS section")

    tokens = section[2].split()
    if tokens and tokens[-1] != ";":
        raise ReportError(f"{path}: the last net of the NETS section is not closed with ;")
    length = 0.0
    nets = 0
    start = 0
    for index, token in enumerate(tokens):
        if token != ";":
            continue
        statement = tokens[start:index]
        start = index + 1
        if len(statement) < 2 or statement[0] != "-":
            raise ReportError(f"{path}: a statement of the NETS section does not start with - and a net name")
        length += net_length(statement[2:], f"{path}, net {statement[1]}")
        nets += 1
    if nets != int(section[1]):
        raise ReportError(f"{path} declares {section[1]} nets and holds {nets}")
    return length / int(units[1]), nets


# Slack report

SLACK_LINE = re.compile(r"slack (\S+) (\S+) (\S+) ns")
PIN = re.compile(r"(\S+)/(\S+) \((\S+)\)")
COLUMNS = ("Cap", "Slew", "Delay", "Time")


def read_slack(path):
    """The worst slack of each corner and check, and the text of the report."""
    text = read_text(path, "slack report")
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("slack "):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        value = None
        if match and match[1] in CORNERS and match[2] in CHECKS:
            try:
                value = float(match[3])
            except ValueError:
                pass
        if value is None or not math.isfinite(value):
            raise ReportError(f"{path}, line {number}: {line.strip()!r} is not 'slack CORNER CHECK VALUE ns'")
        if (match[1], match[2]) in slacks:
            raise ReportError(f"{path}, line {number}: a second {match[1]} {match[2]} slack")
        slacks[match[1], match[2]] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path} has {len(slacks)} of the four slack lines, none for {', '.join(missing)}")
    return slacks, text


@dataclass
class Row:
    cap: float | None
    slew: float | None
    delay: float | None
    time: float | None
    edge: str | None
    description: str
    instance: str | None = None
    pin: str | None = None
    cell: str | None = None


def table_rows(lines, where):
    """The rows of an OpenSTA path table, read by the columns of its header."""
    header = next((line for line in lines if line.split()[:1] == ["Cap"] and "Description" in line), None)
    if header is None or any(name not in header.split() for name in COLUMNS):
        raise ReportError(f"{where}: no table header with the columns {', '.join(COLUMNS)} and Description")
    ends = [header.index(f" {name}") + len(name) + 1 for name in COLUMNS]

    rows = []
    for line in lines[lines.index(header) + 1:]:
        if not line.strip() or set(line.strip()) == {"-"}:
            continue
        values = []
        for start, end in zip([0] + ends[:-1], ends):
            entry = line[start:end].strip()
            try:
                values.append(float(entry) if entry else None)
            except ValueError:
                raise ReportError(f"{where}: {line.strip()!r} has {entry!r} where a number belongs") from None
        description = line[ends[-1]:].strip()
        edge = None
        if description[:2] in ("^ ", "v "):
            edge, description = description[0], description[2:]
        row = Row(*values, edge, description)
        pin = PIN.fullmatch(description)
        if pin:
            row.instance, row.pin, row.cell = pin.groups()
        rows.append(row)
        if description.startswith("slack"):
            break
    return rows


@dataclass
class HoldPath:
    start: str
    end: str
    launch: Row
    output: Row
    data: Row
    capture: Row
    capture_arrival: float
    hold: float
    slack: float


def clock_path(text, where, group="clock"):
    """The flop-to-flop path that the report gives for a path group."""
    blocks = re.split(r"^(?=Startpoint:)", text, flags=re.M)
    block = next((block for block in blocks if re.search(rf"^Path Group: {re.escape(group)}$", block, flags=re.M)),
                 None)
    if block is None:
        raise ReportError(f"{where} has no path of the group {group}")
    ends = {}
    for side in ("Startpoint", "Endpoint"):
        match = re.search(rf"^{side}: (\S+) \((.*)\)$", block, flags=re.M)
        if not match or "flip-flop" not in match[2]:
            raise ReportError(f"{where}: the {group} path's {side.lower()} is not a flip-flop")
        ends[side] = match[1]

    rows = table_rows(block.splitlines(), f"{where}, {group} path")
    marks = [row.description for row in rows]
    try:
        arrival = marks.index("data arrival time")
        hold = marks.index("library hold time")
        slack = next(index for index, mark in enumerate(marks) if mark.startswith("slack"))
    except (ValueError, StopIteration):
        raise ReportError(f"{where}: the {group} path has no arrival, hold time or slack row") from None

    # The hand calculation takes one wire from the launching flop to the capturing one, so a
    # buffer between them stops the report rather than going into the wire delay.
    pins = [row for row in rows[:arrival] if row.instance]
    if len(pins) < 3 or [row.instance for row in pins[-3:]] != [ends["Startpoint"]] * 2 + [ends["Endpoint"]]:
        raise ReportError(f"{where}: the {group} path does not run from {ends['Startpoint']} straight to "
                          f"{ends['Endpoint']}")
    captures = [row for row in rows[arrival:hold] if row.instance == ends["Endpoint"]]
    if not captures:
        raise ReportError(f"{where}: the {group} path has no clock pin of {ends['Endpoint']}")

    launch, output, data = pins[-3:]
    needed = ((launch, ("slew", "time")), (output, ("cap", "delay")), (data, ("slew", "delay")),
              (captures[-1], ("slew",)), (rows[hold - 1], ("time",)), (rows[hold], ("delay",)),
              (rows[slack], ("time",)))
    for row, names in needed:
        for name in names:
            if getattr(row, name) is None:
                raise ReportError(f"{where}: the row {row.description!r} of the {group} path has no {name}")
    for row in (launch, output, data, captures[-1]):
        if row.edge is None:
            raise ReportError(f"{where}: the row {row.description!r} of the {group} path has no ^ or v")
    return HoldPath(ends["Startpoint"], ends["Endpoint"], launch, output, data, captures[-1],
                    rows[hold - 1].time, rows[hold].delay, rows[slack].time)


# Liberty tables

def find_cell(library, name, where):
    try:
        return compare.find_cell(library, name, where)
    except compare.CompareError as error:
        raise ReportError(str(error)) from None


def find_timing(cell, pin, related, kind, where):
    try:
        return compare.timing_of(cell, pin, related, kind, where)
    except compare.CompareError as error:
        raise ReportError(str(error)) from None


def axis_position(axis, value):
    """The lower index of the axis interval and the fraction of the way across it, which
    runs past 0 or 1 where the value is off the axis, as OpenSTA extrapolates."""
    if len(axis) == 1:
        return 0, 0.0
    index = max(0, min(len(axis) - 2, sum(1 for point in axis if point <= value) - 1))
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def look_up(library, timing, table_name, quantities, where):
    """A two-index table of a timing group, interpolated at the quantities that its template's
    variables name."""
    tables = timing.get_groups(table_name)
    if len(tables) != 1:
        raise ReportError(f"{where}: {len(tables)} {table_name} tables, where one is expected")
    table = tables[0]
    template_name = libertyfile.text_of(table.args[0]) if table.args else ""
    templates = {libertyfile.text_of(group.args[0]): group
                 for group in library.get_groups("lu_table_template") if group.args}
    template = templates.get(template_name)
    if template is None:
        raise ReportError(f"{where}: {table_name} has no template {template_name!r}")

    variables = [libertyfile.text_of(template.get(f"variable_{number}", "")) for number in (1, 2)]
    missing = [variable for variable in variables if variable not in quantities]
    if missing:
        raise ReportError(f"{where}: {table_name} is indexed by {', '.join(missing) or 'nothing'}, "
                          "which the path does not give")
    what = f"{where}: {table_name}"
    try:
        axes = [verilog.table_index(table, f"index_{number}", templates, what) for number in (1, 2)]
        values = [verilog.numbers(row, what) for row in (table.get_attributes("values") or [[]])[0]]
    except verilog.VerilogError as error:
        raise ReportError(f"{what} can't be read ({error})") from None
    if len(values) != len(axes[0]) or any(len(row) != len(axes[1]) for row in values):
        raise ReportError(f"{where}: {table_name} does not match its indices")

    first, across = axis_position(axes[0], quantities[variables[0]])
    second, down = axis_position(axes[1], quantities[variables[1]])
    lower = values[first][second] + down * (values[first][second + 1] - values[first][second])
    upper = values[first + 1][second] + down * (values[first + 1][second + 1] - values[first + 1][second])
    return lower + across * (upper - lower)


# Hold slack from our Liberty

EDGES = {"^": "rise", "v": "fall"}
CLOCK_EDGES = {"^": "rising", "v": "falling"}


@dataclass
class HoldFromLiberty:
    clock_to_q: float
    clock_to_q_arc: str
    hold: float
    hold_arc: str
    slack: float


def hold_from_liberty(path, library, where):
    """Launch clock arrival, clock-to-Q and the wire delay, less the capture clock arrival and
    the hold time, with both arcs looked up at the slews and the load that the report prints."""
    launch, output, data, capture = path.launch, path.output, path.data, path.capture

    # OpenSTA looks the delay up at the routed net's effective capacitance, a little under the
    # total load that the report prints, so our clock-to-Q comes out a fraction of a ps long.
    cell = find_cell(library, output.cell, where)
    kind = f"{CLOCK_EDGES[launch.edge]}_edge"
    table = f"cell_{EDGES[output.edge]}"
    timing = find_timing(cell, output.pin, launch.pin, kind, f"{where}, {output.cell}")
    clock_to_q = look_up(library, timing, table,
                         {"input_net_transition": launch.slew, "total_output_net_capacitance": output.cap},
                         f"{where}, {output.cell} {output.pin}")

    cell = find_cell(library, data.cell, where)
    kind_hold = f"hold_{CLOCK_EDGES[capture.edge]}"
    table_hold = f"{EDGES[data.edge]}_constraint"
    timing = find_timing(cell, data.pin, capture.pin, kind_hold, f"{where}, {data.cell}")
    hold = look_up(library, timing, table_hold,
                   {"constrained_pin_transition": data.slew, "related_pin_transition": capture.slew},
                   f"{where}, {data.cell} {data.pin}")

    slack = launch.time + clock_to_q + data.delay - (path.capture_arrival + hold)
    return HoldFromLiberty(clock_to_q, f"{output.cell} {launch.pin} to {output.pin} {kind} {table}",
                      hold, f"{data.cell} {data.pin} {kind_hold} {table_hold}", slack)


# Comparisons

@dataclass
class Comparison:
    line: str
    agrees: bool


def verdict(agrees):
    return "agrees" if agrees else "DISAGREES"


def compare_area(recounted, flow, instances):
    apart = abs(recounted / flow - 1)
    agrees = apart <= AREA_TOLERANCE
    return Comparison(f"area from LEF sizes: {recounted:.2f} um2 from the LEF sizes of {instances} instances against "
                      f"the flow's {flow:.2f} um2, {100 * apart:.3f} % apart, within {100 * AREA_TOLERANCE:g} %: "
                      f"{verdict(agrees)}", agrees)


def compare_wire(by_count, flow, nets):
    apart = abs(by_count / flow - 1)
    agrees = apart <= WIRE_TOLERANCE
    return Comparison(f"wire length by a second count: {by_count:.2f} um over the routed segments of {nets} nets "
                      f"against the router's {flow:g} um, {100 * apart:.3f} % apart, within "
                      f"{100 * WIRE_TOLERANCE:g} %: {verdict(agrees)}", agrees)


def compare_hold(path, recounted):
    apart = abs(recounted.slack - path.slack)
    arcs_apart = max(abs(recounted.clock_to_q - path.output.delay), abs(recounted.hold - path.hold))
    agrees = apart <= HOLD_TOLERANCE and arcs_apart <= ARC_TOLERANCE
    return Comparison(
        f"hold slack from our Liberty, {path.start}/{path.output.pin} {path.output.edge} to "
        f"{path.end}/{path.data.pin} {path.data.edge}: {recounted.slack:.4f} ns against the report's "
        f"{path.slack:.4f} ns, {1000 * apart:.1f} ps apart, within {1000 * HOLD_TOLERANCE:g} ps; "
        f"clock-to-Q {recounted.clock_to_q:.4f} ns from {recounted.clock_to_q_arc} "
        f"against {path.output.delay:.4f} ns, "
        f"hold time {recounted.hold:.4f} ns from {recounted.hold_arc} against {path.hold:.4f} ns, "
        f"each within {1000 * ARC_TOLERANCE:g} ps: {verdict(agrees)}", agrees)


# Report

@dataclass
class Block:
    metrics: dict
    wire_length: float
    cells: list
    slacks: dict


def number(value):
    return f"{value:.6g}"


def figures(block):
    """Rows of figure, value and unit."""
    rows = [(figure, number(block.metrics[key] * scale), unit) for figure, unit, key, scale in FINISH_METRICS]
    rows.append(("detailed-route wire length", number(block.wire_length), "um"))
    counts = Counter(block.cells)
    ours = sorted(name for name in counts if name.startswith(OUR_PREFIX))
    rows += [(f"{name} instances", str(counts[name]), "") for name in ours]
    kit = sum(count for name, count in counts.items() if name.startswith(KIT_PREFIX))
    rows.append(("kit cell instances", str(kit), ""))
    rows += [(f"worst {check} slack at {corner}", f"{block.slacks[corner, check]:.4f}", "ns")
             for corner in CORNERS for check in CHECKS]
    return rows


def markdown(rows):
    lines = ["| figure | value | unit |", "|---|---|---|"]
    lines += [f"| {figure} | {value} | {unit} |" for figure, value, unit in rows]
    return lines


def make_report(work_home, lefs, liberty):
    """The block's figures and the three comparisons."""
    work_home = Path(work_home)
    logs = work_home / "logs" / FLOW
    results = work_home / "results" / FLOW

    metrics = read_metrics(logs / "6_report.json", [key for _, _, key, _ in FINISH_METRICS])
    wire_length = read_metrics(logs / "5_2_route.json", [ROUTE_METRIC])[ROUTE_METRIC]
    cells = netlist_cells(results / "6_final.v")
    slacks, text = read_slack(work_home / "slack.txt")

    strangers = sorted({name for name in cells if not name.startswith((OUR_PREFIX, KIT_PREFIX))})
    if strangers:
        raise ReportError(f"{results / '6_final.v'} has cells that are neither ours nor the kit's: "
                          f"{', '.join(strangers)}")
    area = cell_area(cells, lef_sizes(lefs))

    length, nets = routed_length(results / "6_final.def")
    path = clock_path(text, work_home / "slack.txt")
    library = parse_liberty(liberty)
    recounted = hold_from_liberty(path, library, liberty)

    flow_area = metrics["finish__design__instance__area__stdcell"]
    if flow_area <= 0 or wire_length <= 0:
        raise ReportError("the flow gives no standard-cell area or no wire length to compare with")
    block = Block(metrics, wire_length, cells, slacks)
    comparisons = [compare_area(area, flow_area, len(cells)),
                   compare_wire(length, wire_length, nets),
                   compare_hold(path, recounted)]
    return block, comparisons


def parse_liberty(path):
    try:
        return libertyfile.parse_library(path)
    except libertyfile.LibertyError as error:
        raise ReportError(str(error)) from None


def default_lefs(kit_lef, lefs):
    if kit_lef is None:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise ReportError("FLOW_HOME is not set, so the kit's LEF can't be found (give --kit-lef)")
        kit_lef = Path(flow_home) / KIT_LEF
    if not lefs:
        lefs = sorted(Path(name) for name in glob.glob(str(OUR_LEFS)))
        if not lefs:
            raise ReportError(f"no LEF of ours matches {OUR_LEFS}")
    return [kit_lef, *lefs]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sg13seq.blockreport",
        description="Print the scan chain block's figures after place and route, and check the "
                    "standard-cell area, the wire length and one hold slack from other sources.")
    parser.add_argument("work_home", type=Path, help="the flow's WORK_HOME, with slack.txt in it")
    parser.add_argument("--kit-lef", type=Path,
                        help="the kit's cell LEF, by default the platform's under FLOW_HOME")
    parser.add_argument("--lef", type=Path, nargs="+", help="our cells' LEF files, by default lef/sg13seq_*.lef")
    parser.add_argument("--liberty", type=Path, default=TYPICAL_LIBERTY, help="our typical Liberty")
    arguments = parser.parse_args(argv)

    try:
        lefs = default_lefs(arguments.kit_lef, arguments.lef)
        block, comparisons = make_report(arguments.work_home, lefs, arguments.liberty)
    except ReportError as error:
        print(f"blockreport: {error}", file=sys.stderr)
        return 2

    for line in markdown(figures(block)):
        print(line)
    print()
    for comparison in comparisons:
        print(comparison.line)
    return 0 if all(comparison.agrees for comparison in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main())

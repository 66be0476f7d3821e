"""Critical charge of every node of a flip-flop, by bisection and by a fixed-charge sweep.

We strike each net of a cell's extracted netlist with a double-exponential current pulse
while the flop holds a value, and look for the least charge that leaves Q at the other
level. The bisection takes the strike's direction from the layout's diffusion and the
cell's switch-level function, the sweep from the netlist's device terminals and the node
voltage that it measures itself, so a wrong direction in either shows as a disagreement.
All strikes of a series run in the ngspice control loop, one process for each condition
in the bisection and one for each cell and corner in the sweep, so the models load once.
"""

import argparse
import itertools
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import characterise, diffusion, kitcheck, libertyfile, rules, switchlevel, timing
from .paths import ROOT

KIT = characterise.KIT
SUPPLIES = ("VDD", "VSS")

# Pulse, in s
TAU_RISE = 5e-12
TAU_FALL = 50e-12

# Charges, in fC
TOP_FC = 64.0
BOTTOM_FC = 0.25
BRACKET = 0.05
QUARTER_OCTAVE = 2 ** 0.25
# 64 fC, seven halvings of the eight octaves down to 0.25 fC, and the bottom itself
SERIES_LIMIT = 9
# 64 fC and eight halvings, then three quarter octaves
SWEEP_LIMIT = 12

# Timeline, in ns
CAPTURE_AT = 0.1
PHASE_AT = 0.4
HOLD_AT = 0.5
EDGE = 0.02
SETUP_STOP = 1.5
STRIKE_AT = 0.05
WINDOW = 1.5
# Above 20 ps the step moved the critical charge of sg13g2_dfrbp_1's master node by 10 %.
STEP = 0.01

LOAD_FF = 5.0
# Q at the end of a strike must be this share of VDD away from VDD/2
DECIDED = 0.1
HELD = 0.1


class UpsetError(Exception):
    pass


# Cells

@dataclass
class Subject:
    """One cell with the files that the study reads."""
    name: str
    timing: object
    netlist: Path
    layout: Path
    schematic: Path
    kit: bool = False


def kit_files():
    root = rules.kit_root(KIT) / "libs.ref" / "sg13g2_stdcell"
    return root / "gds" / "sg13g2_stdcell.gds", root / "cdl" / "sg13g2_stdcell.cdl"


def nearest_flop(cell, cells_file=timing.CELLS_FILE):
    try:
        table = {entry.name: entry for entry in kitcheck.read_cells(cells_file)}
    except kitcheck.CheckError as error:
        raise UpsetError(str(error)) from error
    if cell not in table:
        raise UpsetError(f"unknown cell {cell}, {cells_file} does not describe it")
    return table[cell].nearest


def subject(name, netlists, kit_timing=None):
    netlist = Path(netlists) / f"{name}.spice"
    if name.startswith("sg13g2_"):
        layout, schematic = kit_files()
        description = kit_timing(name) if kit_timing else timing.describe_kit(name, libertyfile.kit_liberty(KIT))
        return Subject(name, description, netlist, layout, schematic, kit=True)
    return Subject(name, timing.describe(name), netlist, ROOT / "build" / "gds" / f"{name}.gds",
                   ROOT / "cdl" / f"{name}.cdl")


# Conditions

@dataclass(frozen=True)
class Condition:
    """A held state: the clock level after a capture, the stored value and the input levels."""
    clock: int
    stored: int
    load: tuple
    hold: tuple
    selects: tuple = ()

    @property
    def label(self):
        selects = "".join(f".{pin}{level}" for pin, level in self.hold if pin in self.selects)
        return f"clk{self.clock}.q{self.stored}{selects}"


def conditions(description):
    """Both clock phases, each stored value and both levels of every select pin, with every
    data pin at the complement of the stored value."""
    found = []
    for clock, stored in itertools.product((1, 0), (0, 1)):
        load = description.load_case(stored)
        for bits in itertools.product((0, 1), repeat=len(description.selects)):
            hold = {**description.idle(), **dict(zip(description.selects, bits))}
            hold.update({pin: 1 - stored for pin in description.data})
            found.append(Condition(clock, stored, tuple(sorted(load.items())), tuple(sorted(hold.items())),
                                   tuple(description.selects)))
    return found


def function_levels(item, condition):
    """Every net's level in the held state, from the schematic's switch-level function."""
    clock = item.timing.clock
    load = dict(condition.load)
    steps = [{**load, clock: 0}, {**load, clock: 1}]
    if not condition.clock:
        steps.append({**load, clock: 0})
    steps.append({**dict(condition.hold), clock: condition.clock})
    try:
        found = switchlevel.levels(item.schematic, item.name, steps)
    except switchlevel.SwitchLevelError as error:
        raise UpsetError(f"{item.name}: {error}") from error
    levels = {net.lower(): level for net, level in found.items()}
    if levels.get("q") != condition.stored or levels.get("q_n") != 1 - condition.stored:
        raise UpsetError(f"{item.name} {condition.label}: the switch-level function does not hold the stored value")
    return levels


# Directions

DOWN, UP = "down", "up"


def ways(kinds, level=None):
    """Strike directions of a net: to VSS where only n+ collects, from VDD where only p+ does,
    towards the other rail where both do, and both ways on a gate-only net."""
    kinds = frozenset(kinds)
    if kinds == {"n"}:
        return [DOWN]
    if kinds == {"p"}:
        return [UP]
    if kinds == {"n", "p"}:
        if level not in (0, 1):
            return None
        return [DOWN] if level else [UP]
    if not kinds:
        return [DOWN, UP]
    raise UpsetError(f"unknown diffusion kinds {sorted(kinds)}")


def series_key(node, condition_label, kinds, way):
    """A gate-only net has a series for each way, any other net one series."""
    return f"{node}|{condition_label}|{way if not kinds else ''}"


# Deck

def struck_nodes(netlist, cell):
    """Every net that is not a supply or an input pin: the outputs and the inner nets."""
    ports = characterise.subckt_ports(netlist, cell)
    inner = characterise.nets(netlist, cell)
    outputs = [pin for pin in ports if pin.upper() in ("Q", "Q_N")]
    if len(outputs) != 2:
        raise UpsetError(f"{netlist}: {cell} does not have the outputs Q and Q_N")
    return outputs + [net for net in inner if net.upper() not in SUPPLIES]


def probe(node):
    return node if node.upper() in ("Q", "Q_N") else f"xdut.{node}"


def header(corner):
    return [f".lib cornerMOSlv.lib {corner.section}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]


def level_parameter(pin, which):
    return f"{pin.lower()}_{which}"


def input_source(pin, clock):
    """Three levels: the load, a middle one and the hold, with the clock's edges first."""
    first, second = (CAPTURE_AT, PHASE_AT) if pin == clock else (PHASE_AT, HOLD_AT)
    a, b, c = (f"{{{level_parameter(pin, which)}*vdd}}" for which in "abc")
    points = ["0", a, f"{first}n", a, f"{first + EDGE}n", b, f"{second}n", b, f"{second + EDGE}n", c]
    return f"v{pin.lower()} {pin} 0 pwl({' '.join(points)})"


def charge_parameter(index, way):
    return f"q{'dn' if way == DOWN else 'up'}{index}"


def strike_sources(nodes):
    """Two pulse sources on every node, to VSS and from VDD, at zero charge until a series sets one."""
    lines = []
    scale = 1e-15 / (TAU_FALL - TAU_RISE)
    for index, node in enumerate(nodes):
        for way, (plus, minus) in ((DOWN, (probe(node), "VSS")), (UP, ("VDD", probe(node)))):
            name = charge_parameter(index, way)
            lines.append(f".param {name}=0")
            lines.append(f"i{name} {plus} {minus} exp(0 {{{name}*{scale:.6g}}} {STRIKE_AT}n {TAU_RISE:g} "
                         f"{STRIKE_AT}n {TAU_FALL:g})")
    return lines


def deck(item, head, netlist, nodes, inputs, program):
    ports = characterise.subckt_ports(netlist, item.name)
    lines = [f"* sg13seq upset study of {item.name}", *head, f".include {Path(netlist).resolve()}"]
    for pin in inputs:
        lines.append(".param " + " ".join(f"{level_parameter(pin, which)}=0" for which in "abc"))
    lines += ["vvdd VDD 0 {vdd}", "vvss VSS 0 0"]
    lines += [input_source(pin, item.timing.clock) for pin in inputs]
    lines += [f"c{pin.lower()} {pin} 0 {LOAD_FF}f" for pin in ports if pin.upper() in ("Q", "Q_N")]
    lines.append(f"xdut {' '.join(ports)} {item.name}")
    lines += strike_sources(nodes)
    for node in nodes:
        name = characterise.nodeset_parameter(node)
        lines += [f".param {name}=0", f".nodeset v({probe(node)})={{{name}}}"]
    return "\n".join(lines + characterise.control(program)) + "\n"


# Control program

number = characterise.number


def hold_state(item, condition, nodes, vdd, label):
    """Load the condition, seed every node from the end of that transient, then hold the
    inputs still and check with an unstruck window that the value stays."""
    clock = item.timing.clock
    load, hold = dict(condition.load), dict(condition.hold)
    values = {}
    for pin in item.timing.inputs:
        if pin == clock:
            values.update({level_parameter(pin, "a"): 0, level_parameter(pin, "b"): 1,
                           level_parameter(pin, "c"): condition.clock})
        else:
            values.update({level_parameter(pin, "a"): load[pin], level_parameter(pin, "b"): load[pin],
                           level_parameter(pin, "c"): hold[pin]})
    program = [f"* hold {label}", *characterise.alter(values), "reset", f"tran {number(STEP)}n {number(SETUP_STOP)}n",
               "let const.runs = const.runs + 1", "let last = length(time) - 1"]
    for node in nodes:
        program += [f"let seed = v({probe(node)})[last]",
                    f"alterparam {characterise.nodeset_parameter(node)} = $&seed"]
    program.append("destroy all")
    constant = {}
    for pin in item.timing.inputs:
        level = condition.clock if pin == clock else hold[pin]
        constant.update({level_parameter(pin, which): level for which in "abc"})
    program += characterise.alter(constant)
    program += ["reset", f"tran {number(STEP)}n {number(WINDOW)}n", "let const.runs = const.runs + 1"]
    program += decide(vdd, condition.stored, label, "const.up")
    program += ["if const.up = 1", f'echo "@ error {label} the unstruck flop lost its value"', "quit", "end"]
    for index, node in enumerate(nodes):
        program += [f"let const.lv{index} = 0", f"meas tran lv{index} find v({probe(node)}) at={STRIKE_AT}n",
                    f"let const.lv{index} = lv{index}", f'echo "@ level {label} {node} $&const.lv{index}"']
    program.append("destroy all")
    return program


def decide(vdd, stored, label, flag):
    """Sets `flag` to 1 where Q ends on the other side of VDD/2, and stops on a Q too near it."""
    half = vdd / 2
    return ["let last = length(time) - 1", "let qend = v(q)[last]",
            f"if abs(qend - {number(half)}) < {number(DECIDED * vdd)}",
            f'echo "@ error {label} undecided: Q ends at $&qend V"', "quit", "end",
            f"let {flag} = 0",
            f"if qend {'<' if stored else '>'} {number(half)}", f"let {flag} = 1", "end"]


def strike(index, label, vdd, stored):
    """One strike at const.q in the direction const.down, and its line in the log."""
    return ["let amount = const.q * const.down", f"alterparam {charge_parameter(index, DOWN)} = $&amount",
            "let amount = const.q * (1 - const.down)", f"alterparam {charge_parameter(index, UP)} = $&amount",
            "reset", f"tran {number(STEP)}n {number(WINDOW)}n", "let const.runs = const.runs + 1",
            "let const.count = const.count + 1",
            *decide(vdd, stored, label, "const.up"),
            f'echo "@ strike {label} $&const.q $&const.up $&const.down"', "destroy all"]


def finish(index, label, limit):
    return [f"if const.go = 1", f"if const.count ge {limit}",
            f'echo "@ error {label} no bracket after {limit} strikes"', "quit", "end", "end",
            "end",
            f"alterparam {charge_parameter(index, DOWN)} = 0", f"alterparam {charge_parameter(index, UP)} = 0",
            f'echo "@ series {label} $&const.count"']


def bisection(index, label, down, vdd, stored, limit=SERIES_LIMIT):
    """A logarithmic bisection between 0.25 fC and the smallest charge that upset, from 64 fC."""
    return [f"* bisection {label}", f"let const.down = {down}", f"let const.q = {number(TOP_FC)}",
            "let const.held = 0", "let const.upset = 0", "let const.count = 0", "let const.go = 1",
            "while const.go = 1",
            *strike(index, label, vdd, stored),
            "if const.up = 1", "let const.upset = const.q", "else", "let const.held = const.q", "end",
            "if const.upset = 0", "let const.go = 0", "else",
            "let low = const.held", "if low = 0", f"let low = {number(BOTTOM_FC)}", "end",
            f"if (const.upset - low) / const.upset le {number(BRACKET)}",
            # the bottom is only a floor until it has been struck itself
            "if const.held = 0", f"if const.upset > {number(BOTTOM_FC * 1.0001)}",
            f"let const.q = {number(BOTTOM_FC)}", "else", "let const.go = 0", "end",
            "else", "let const.go = 0", "end",
            "else", "let const.q = sqrt(low * const.upset)", "end",
            "end",
            *finish(index, label, limit)]


def sweep(index, label, down, vdd, stored, limit=SWEEP_LIMIT):
    """Fixed charges from 64 fC down by halves until one holds, then down by quarter octaves
    from the last that upset until the next would reach the one that held."""
    return [f"* sweep {label}", *down, f"let const.q = {number(TOP_FC)}",
            "let const.held = 0", "let const.upset = 0", "let const.count = 0", "let const.go = 1",
            "let const.fine = 0",
            "while const.go = 1",
            *strike(index, label, vdd, stored),
            "if const.up = 1",
            "let const.upset = const.q",
            "if const.fine = 0",
            f"if const.q le {number(BOTTOM_FC * 1.0001)}", "let const.go = 0", "else", "let const.q = const.q / 2", "end",
            "else",
            f"let const.q = const.q / {number(QUARTER_OCTAVE)}",
            "if const.q le const.held * 1.0001", "let const.go = 0", "end",
            "end",
            "else",
            "let const.held = const.q",
            "if const.upset = 0", "let const.go = 0", "else",
            "if const.fine = 0", "let const.fine = 1",
            f"let const.q = const.upset / {number(QUARTER_OCTAVE)}",
            "else", "let const.go = 0", "end",
            "end",
            "end",
            *finish(index, label, limit)]


def measured_down(index, vdd):
    """The sweep's direction on a net with both kinds, from the level measured in the unstruck window."""
    return ["let const.down = 0", f"if const.lv{index} > {number(vdd / 2)}", "let const.down = 1", "end"]


# Parsing

@dataclass
class Strike:
    charge: float
    upset: bool
    down: bool


@dataclass
class Log:
    strikes: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)
    runs: int = 0


def parse(text, label):
    """The strikes, series ends and held levels that a run printed; a run that stopped early,
    printed an error or a line that does not read fails."""
    log, done = Log(), None
    for line in text.splitlines():
        if not line.startswith("@ "):
            continue
        words = line[2:].split()
        try:
            if words[0] == "error":
                raise UpsetError(f"{label}: {' '.join(words[1:])}")
            if words[0] == "done" and len(words) == 2:
                done = int(float(words[1]))
            elif words[0] == "strike" and len(words) == 5:
                charge, upset, down = float(words[2]), float(words[3]), float(words[4])
                if upset not in (0, 1) or down not in (0, 1) or not math.isfinite(charge) or charge <= 0:
                    raise ValueError(line)
                log.strikes.setdefault(words[1], []).append(Strike(charge, bool(upset), bool(down)))
            elif words[0] == "series" and len(words) == 3:
                log.counts[words[1]] = int(float(words[2]))
            elif words[0] == "level" and len(words) == 4:
                log.levels[(words[1], words[2])] = float(words[3])
            else:
                raise ValueError(line)
        except (ValueError, IndexError) as error:
            raise UpsetError(f"{label}: unreadable line {line!r}") from error
    if done is None:
        raise UpsetError(f"{label}: ngspice stopped before the end of its program")
    log.runs = done
    for series, strikes in log.strikes.items():
        if log.counts.get(series) != len(strikes):
            raise UpsetError(f"{label}: series {series} printed {len(strikes)} strikes and counted "
                             f"{log.counts.get(series)}")
    return log


# Results

@dataclass
class Result:
    """The bracket of one series: the largest charge that held and the smallest that upset."""
    held: float
    upset: float
    strikes: int
    down: bool

    @property
    def above(self):
        return self.upset is None

    @property
    def below(self):
        return self.held is None and self.upset is not None

    @property
    def value(self):
        """The critical charge for ranking: the smallest charge that upset, infinite above 64 fC."""
        return math.inf if self.above else self.upset

    def shown(self):
        if self.above:
            return f"above {TOP_FC:g} fC"
        if self.below:
            return f"below {BOTTOM_FC:g} fC"
        return f"{self.upset:.3g} fC"


def bracket(strikes, label, limit, resolution=None):
    """The bracket of a logged series, checked for consistency, count and width."""
    if not strikes:
        raise UpsetError(f"{label}: the series has no strikes")
    if len(strikes) > limit:
        raise UpsetError(f"{label}: {len(strikes)} strikes, past the limit of {limit}")
    if len({strike.down for strike in strikes}) != 1:
        raise UpsetError(f"{label}: the strike direction changed inside the series")
    held = [strike.charge for strike in strikes if not strike.upset]
    upset = [strike.charge for strike in strikes if strike.upset]
    low = max(held) if held else None
    high = min(upset) if upset else None
    if low is not None and high is not None and low >= high:
        raise UpsetError(f"{label}: {low:g} fC held while {high:g} fC upset")
    if high is None and (low is None or low < TOP_FC):
        raise UpsetError(f"{label}: no strike upset and none held at {TOP_FC:g} fC")
    if high is not None and low is None and high > BOTTOM_FC * 1.0001:
        raise UpsetError(f"{label}: every strike upset and none reached {BOTTOM_FC:g} fC")
    if resolution is not None and low is not None and high is not None and (high - low) / high > resolution * 1.0001:
        raise UpsetError(f"{label}: the series ended at {low:.4g} to {high:.4g} fC, wider than "
                         f"{resolution:.0%} of its upper end")
    return Result(low, high, len(strikes), strikes[0].down)


def is_miss(bisected, swept, widen=BRACKET):
    """True where the bisection's critical charge lies outside the sweep's bracket widened by 5 %."""
    if bisected.above or swept.above:
        return bisected.above != swept.above
    if bisected.below or swept.below:
        return bisected.below != swept.below
    return not (swept.held * (1 - widen) <= bisected.upset <= swept.upset * (1 + widen))


def lowest(rows, count=1):
    """The rows of least critical charge, lowest first; ties keep their order."""
    return sorted(rows, key=lambda row: row["bisection"].value)[:count]


# Jobs

@dataclass
class Job:
    """One ngspice process: its program and the series that it must print."""
    item: Subject
    corner: object
    kind: str
    plan: list
    program: list
    nodes: list
    head: list
    netlist: Path


def plan_cell(item, corner, layout_kinds, netlist_kinds, head=None, netlist=None, only=None):
    """The bisection jobs (one per condition) and the sweep job of one cell at one corner.

    `only` limits the study to some (node, condition label) pairs, for the bench."""
    netlist = Path(netlist or item.netlist)
    nodes = struck_nodes(netlist, item.name)
    head = head or header(corner)
    lower = {node: node.lower() for node in nodes}
    missing = [node for node in nodes if lower[node] not in layout_kinds or lower[node] not in netlist_kinds]
    if missing:
        raise UpsetError(f"{item.name}: no diffusion kinds for {', '.join(missing)}")
    vdd = corner.vdd
    jobs, sweep_program = [], []
    for condition in conditions(item.timing):
        wanted = [node for node in nodes if only is None or (node, condition.label) in only]
        if not wanted:
            continue
        function = function_levels(item, condition)
        program, plan = hold_state(item, condition, nodes, vdd, condition.label), []
        swept = hold_state(item, condition, nodes, vdd, condition.label)
        for index, node in enumerate(nodes):
            if node not in wanted:
                continue
            kinds = layout_kinds[lower[node]]
            found = ways(kinds, function.get(lower[node]))
            if found is None:
                raise UpsetError(f"{item.name} {condition.label}: {node} has both diffusion kinds and no level "
                                 "in the switch-level function")
            for way in found:
                key = series_key(node, condition.label, kinds, way)
                program += bisection(index, key, 1 if way == DOWN else 0, vdd, condition.stored)
                plan.append({"key": key, "node": node, "condition": condition.label,
                             "kinds": "".join(sorted(kinds)), "level": function.get(lower[node])})
            others = netlist_kinds[lower[node]]
            if frozenset(others) == {"n", "p"}:
                down = measured_down(index, vdd)
                swept += sweep(index, series_key(node, condition.label, others, ""), down, vdd, condition.stored)
            else:
                for way in ways(others):
                    swept += sweep(index, series_key(node, condition.label, others, way),
                                   [f"let const.down = {1 if way == DOWN else 0}"], vdd, condition.stored)
        jobs.append(Job(item, corner, f"bisection.{condition.label}", plan, program, nodes, head, netlist))
        sweep_program += swept
    jobs.append(Job(item, corner, "sweep", [], sweep_program, nodes, head, netlist))
    return jobs


def run_job(job, folder):
    text = deck(job.item, job.head, job.netlist, job.nodes, job.item.timing.inputs, job.program)
    label = f"{job.item.name} {job.corner.name} {job.kind}"
    try:
        result, cpu, wall = characterise.run_ngspice(text, folder)
    except rules.RulesError as error:
        raise UpsetError(str(error)) from error
    except OSError as error:
        raise UpsetError(f"{label}: ngspice cannot run: {error}") from error
    (Path(folder) / "job.out").write_text(result.stdout + result.stderr)
    log = parse(result.stdout, label)
    if result.returncode != 0:
        raise UpsetError(f"{label}: ngspice exited with {result.returncode}")
    return log, cpu, wall


def assemble(item, corner, jobs, outcomes):
    """Every node-condition with its bisection, its sweep and whether they disagree."""
    sweep_job = next(job for job in jobs if job.kind == "sweep")
    sweep_log = outcomes[sweep_job.kind][0]
    swept = {key: bracket(strikes, f"{item.name} {corner.name} sweep {key}", SWEEP_LIMIT)
             for key, strikes in sweep_log.strikes.items()}
    rows = []
    for job in jobs:
        if job.kind == "sweep":
            continue
        log = outcomes[job.kind][0]
        for entry in job.plan:
            key = entry["key"]
            if key not in log.strikes:
                raise UpsetError(f"{item.name} {corner.name}: the bisection printed no series {key}")
            result = bracket(log.strikes[key], f"{item.name} {corner.name} {key}", SERIES_LIMIT, BRACKET)
            other = swept.get(key)
            rows.append({**entry, "bisection": result, "sweep": other,
                         "miss": other is None or is_miss(result, other) or other.down != result.down})
    strikes = sum(len(strikes) for _, (log, _, _) in outcomes.items() for strikes in log.strikes.values())
    figures = {"node_conditions": len(rows), "strikes": strikes,
               "transients": sum(log.runs for log, _, _ in outcomes.values()),
               "cpu_s": round(sum(cpu for _, cpu, _ in outcomes.values()), 1),
               "wall_s": round(sum(wall for _, _, wall in outcomes.values()), 1),
               "processes": len(outcomes)}
    return rows, figures


def serialised(item, corner, rows, figures, levels):
    def result(found):
        if found is None:
            return None
        return {"held_fc": found.held, "upset_fc": found.upset, "strikes": found.strikes,
                "direction": DOWN if found.down else UP}
    return {"cell": item.name, "corner": corner.name, "kit": item.kit, "figures": figures,
            "rows": [{**{key: value for key, value in row.items() if key not in ("bisection", "sweep")},
                      "bisection": result(row["bisection"]), "sweep": result(row["sweep"])} for row in rows],
            "levels": {f"{condition} {node}": value for (condition, node), value in sorted(levels.items())}}


def loaded(entry):
    """A stored row with its results back as Result objects."""
    def result(found):
        if found is None:
            return None
        return Result(found["held_fc"], found["upset_fc"], found["strikes"], found["direction"] == DOWN)
    return {**entry, "bisection": result(entry["bisection"]), "sweep": result(entry["sweep"])}


def read_study(folder, corner, cell):
    path = Path(folder) / corner / f"{cell}.json"
    try:
        data = json.loads(path.read_text())
        return [loaded(entry) for entry in data["rows"]], data["figures"]
    except FileNotFoundError:
        raise UpsetError(f"there is no study of {cell} at {corner}: {path}") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise UpsetError(f"the study {path} cannot be read: {error}") from error


# Study

def kinds_of(item):
    try:
        layout = diffusion.layout_kinds(item.layout, item.name, item.schematic)
        netlist = diffusion.netlist_kinds(item.netlist, item.name)
    except diffusion.DiffusionError as error:
        raise UpsetError(f"{item.name}: {error}") from error
    return ({net.lower(): frozenset(kinds) for net, kinds in layout.items()},
            {net.lower(): frozenset(kinds) for net, kinds in netlist.items()})


def run_pool(work, folder, workers):
    """Every job in a pool of single-threaded ngspice processes, sweeps first as the longest."""
    outcomes = {}
    work = sorted(work, key=lambda job: -len(job.program))
    pool = ProcessPoolExecutor(max_workers=workers)
    try:
        futures = {pool.submit(run_job, job, Path(folder) / job.corner.name / job.item.name / job.kind): job
                   for job in work}
        for future in as_completed(futures):
            job = futures[future]
            outcomes.setdefault((job.item.name, job.corner.name), {})[job.kind] = future.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return outcomes


def study(cells, corner_names, netlists, out, workers):
    known = characterise.corners()
    unknown = [name for name in corner_names if name not in known]
    if unknown:
        raise UpsetError(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(known)}")
    kit_cells = {}

    def kit_timing(name):
        liberty = libertyfile.kit_liberty(KIT)
        if not kit_cells:
            kit_cells.update(libertyfile.read_liberty(liberty))
        return timing.describe_kit(name, liberty, kit_cells)

    items = []
    for name in cells:
        item = subject(name, netlists, kit_timing)
        if not item.netlist.is_file():
            raise UpsetError(f"there is no extracted netlist {item.netlist}")
        items.append(item)
    kinds = {item.name: kinds_of(item) for item in items}
    plans = {}
    for item in items:
        for name in corner_names:
            plans[(item.name, name)] = plan_cell(item, known[name], *kinds[item.name])
    started = time.monotonic()
    outcomes = run_pool([job for jobs in plans.values() for job in jobs], Path(out) / "runs", workers)
    wall = time.monotonic() - started
    summaries = {}
    for item in items:
        for name in corner_names:
            jobs = plans[(item.name, name)]
            found = outcomes[(item.name, name)]
            rows, figures = assemble(item, known[name], jobs, found)
            levels = {key: value for log, _, _ in found.values() for key, value in log.levels.items()}
            target = Path(out) / name / f"{item.name}.json"
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(json.dumps(serialised(item, known[name], rows, figures, levels), indent=1))
            summaries[(item.name, name)] = (rows, figures)
            misses = sum(row["miss"] for row in rows)
            print(f"upset: {item.name} {name}: {figures['node_conditions']} node-conditions, {figures['strikes']} "
                  f"strikes, {figures['cpu_s'] / 60:.2f} CPU-minutes in {figures['processes']} ngspice processes, "
                  f"lowest {lowest(rows)[0]['bisection'].shown()}, {misses} cross-check misses")
    print(f"upset: {len(plans)} cell-corners in {wall / 60:.2f} minutes on {workers} workers")
    return summaries


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13seq.upset")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", default=None)
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "upset")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    try:
        corner_names = arguments.corners or list(characterise.corners())
        study(arguments.cells, corner_names, arguments.netlists, arguments.out, max(1, arguments.workers))
    except (UpsetError, characterise.CharacteriseError, timing.TimingError, rules.RulesError,
            kitcheck.CheckError, libertyfile.LibertyError) as error:
        print(f"upset: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Characterisation of the flops with ngspice on the netlists that `signoff extract` writes.

Each table is one job: a deck whose inputs are piecewise-linear sources with every edge
time, ramp and level a parameter, and a control program that sets those parameters,
runs a transient and measures, once per grid point or, for a constraint, once per step
of a search that runs inside ngspice. The jobs run in a pool of single-threaded ngspice
processes, one run folder each, and their results go to JSON for the Liberty writer.
"""

import argparse
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import libertyfile, rules, timing
from .paths import ROOT
from .reference import CONSTRAINT_POINT

LIMITS_FILE = ROOT / "signoff" / "sg13seq.limits.toml"
KIT = rules.kit_name()

# The kit's own index grids, from its lu_table_template groups, in ns and pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)

# The kit's thresholds, as shares of VDD
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
RAMP = 1 / (SLEW_HIGH - SLEW_LOW)

# Pass marks of a constraint search
PUSHOUT = 1.10
GLITCH = 0.10
SETTLED = 0.10
MAX_TRANSIENTS = 12
RESOLUTION_NS = 0.002
RESOLUTION_SHARE = 0.02
MIN_STEP = 0.008

# Fixed points of every transient, in ns
FAST = 0.02
PRELOAD_RISE = 0.1
SETTING = 0.6
QUIET = 0.4
EDGES = 4
STEPS = 300
FINE_STEP = 0.01

# Folder of the kit's flops under the results folder
KIT_FOLDER = "kit"

# Settle time after an edge, in ns, grown at the slow corner
SETTLE_NS = {"mos_tt": 1.0, "mos_ss": 1.6}


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float

    @property
    def settle(self):
        """Time for the outputs to settle after an edge, in ns, by process section."""
        try:
            return SETTLE_NS[self.section]
        except KeyError:
            raise CharacteriseError(f"corner {self.name}: no settle time for the process section {self.section}; "
                                    f"the known sections are {', '.join(SETTLE_NS)}") from None


def corners(limits_file=LIMITS_FILE):
    try:
        with open(limits_file, "rb") as handle:
            table = tomllib.load(handle)
        return {entry["name"]: Corner(entry["name"], f"mos_{entry['process']}", float(entry["vdd"]),
                                      float(entry["temp"]))
                for entry in table["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"the corners of {limits_file} cannot be read: {error}") from error


def ramp(slew):
    """Full duration of a straight input ramp whose 20-80 % time is `slew`."""
    return slew * RAMP


# Deck

def subckt_ports(netlist, cell):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharacteriseError(f"the extracted netlist cannot be read: {error}") from error
    found = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise CharacteriseError(f"{netlist} has no subcircuit {cell}")
    return found.group(1).split()


def nets(netlist, cell):
    """Every net of the subcircuit that is not a port, from its device and capacitor lines."""
    ports = set(subckt_ports(netlist, cell))
    found, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xmc":
            count = 4 if head[0] in "xm" else 2
            for net in words[1:1 + count]:
                if net not in ports and net != "0" and net not in found:
                    found.append(net)
    return found


def nodeset_parameter(net):
    return "ns_" + re.sub(r"\W", "_", net).lower()


def parameter(pin, what, index=None):
    return f"{pin.lower()}_{what}{'' if index is None else index}"


def source(pin, edges):
    """A PWL source whose last two edges may overlap into a clipped pulse."""
    v = [f"{{{parameter(pin, 'v', k)}*vdd}}" for k in range(edges + 1)]
    t = [None] + [parameter(pin, "t", k) for k in range(1, edges + 1)]
    r = [None] + [parameter(pin, "r", k) for k in range(1, edges + 1)]
    points = ["0", v[0]]
    for k in range(1, edges - 1):
        points += [f"{{({t[k]}-{r[k]}/2)*1e-9}}", v[k - 1], f"{{({t[k]}+{r[k]}/2)*1e-9}}", v[k]]
    # The turn point lies midway between the end of the first ramp and the start of the
    # second, so it falls between them when they are apart and on their crossing when a
    # pulse of two equal ramps is narrower than its ramp.
    a, b = edges - 1, edges
    pa, pb = parameter(pin, "v", a - 1), parameter(pin, "v", a)
    turn = f"({t[a]}+{r[a]}/2+{t[b]}-{r[b]}/2)/2"
    share = f"min(1,({turn}-{t[a]}+{r[a]}/2)/{r[a]})"
    level = f"{{({pa}+({pb}-{pa})*{share})*vdd}}"
    points += [f"{{({t[a]}-{r[a]}/2)*1e-9}}", v[a - 1],
               f"{{min({t[a]}+{r[a]}/2,{turn})*1e-9}}", level,
               f"{{max({t[b]}-{r[b]}/2,{turn}+1e-6)*1e-9}}", level,
               f"{{({t[b]}+{r[b]}/2)*1e-9}}", v[b]]
    return f"v{pin.lower()} {pin} 0 pwl({' '.join(points)})"


def deck(cell, corner, netlist, inputs, outputs, ports, program, edges=EDGES, nodes=()):
    lines = [f"* sg13seq characterisation of {cell} at {corner.name}",
             f".lib cornerMOSlv.lib {corner.section}",
             f".include {netlist}",
             f".temp {corner.temp}",
             f".param vdd={corner.vdd} cl=0.001"]
    for pin in inputs:
        defaults = [f"{parameter(pin, 'v', k)}=0" for k in range(edges + 1)]
        defaults += [f"{parameter(pin, 't', k)}={100 + k}" for k in range(1, edges + 1)]
        defaults += [f"{parameter(pin, 'r', k)}={FAST}" for k in range(1, edges + 1)]
        lines.append(".param " + " ".join(defaults))
    lines += ["vvdd VDD 0 {vdd}", "vvss VSS 0 0"]
    lines += [source(pin, edges) for pin in inputs]
    lines += [f"c{pin.lower()} {pin} 0 {{cl*1e-12}}" for pin in outputs]
    lines.append(f"xdut {' '.join(ports)} {cell}")
    for node in nodes:
        lines += [f".param {nodeset_parameter(node)}=0", f".nodeset v({node})={{{nodeset_parameter(node)}}}"]
    return "\n".join(lines + control(program)) + "\n"


def control(program):
    # A vector of the constants plot outlives each transient's plot, but only one made
    # there by its bare name can later be reached as const.NAME.
    state = sorted(set(re.findall(r"const\.(\w+)", "\n".join(program))) | {"runs"})
    return [".control", "set num_threads=1", "setplot const", *[f"let {name} = 0" for name in state],
            *program, 'echo "@ done $&const.runs"', "quit", ".endc", ".end"]


# Waveforms

class Waves:
    """Edges of every input for one transient, each edge (time, ramp, level) in ns and VDD."""

    def __init__(self, inputs, start, edges=EDGES):
        self.inputs = inputs
        self.edges = edges
        self.start = dict(start)
        self.changes = {pin: [] for pin in inputs}

    def edge(self, pin, when, slew_ramp, level):
        self.changes[pin].append((when, slew_ramp, level))

    def parameters(self, stop):
        """Deck parameters, with the real edges last so that a pulse lands on the clipped pair."""
        values = {}
        for pin in self.inputs:
            changes = sorted(self.changes[pin])
            if len(changes) > self.edges:
                raise CharacteriseError(f"{pin} has {len(changes)} edges, the deck has room for {self.edges}")
            spare = self.edges - len(changes)
            first = changes[0][0] - changes[0][1] / 2 if changes else stop
            spacing = first / (spare + 1)
            idle = [(spacing * (k + 1), min(FAST, spacing / 2), self.start[pin]) for k in range(spare)]
            values[parameter(pin, "v", 0)] = self.start[pin]
            for k, (when, slew_ramp, level) in enumerate(idle + changes, start=1):
                values[parameter(pin, "t", k)] = when
                values[parameter(pin, "r", k)] = slew_ramp
                values[parameter(pin, "v", k)] = level
        return values


def number(value):
    return f"{value:.6g}"


def alter(values):
    return [f"alterparam {name} = {number(value)}" for name, value in sorted(values.items())]


# Control program

SENTINEL = 1e99


def measure(name, text):
    return [f"let {name} = {SENTINEL:g}", f"meas tran {name} {text}"]


def crossing(node, share, vdd, rising, after):
    return f"when v({node})={number(share * vdd)} {'rise' if rising else 'fall'}=1 td={number(after)}n"


def report(label, names):
    return [f'echo "@ {label} {name} $&{name}"' for name in names]


def transient(stop, fine=False):
    """A transient whose print step, under which ngspice holds its time step, is 10 ps where an
    edge is timed and grows with the window where only a pass, a level or a charge is read.
    A 20-80 % slew of 33 ps read with a 67 ps step came out 71 ps."""
    step = FINE_STEP if fine else max(FINE_STEP, stop / STEPS)
    return ["reset", f"tran {number(step)}n {number(stop)}n", "let const.runs = const.runs + 1"]


@dataclass
class Check:
    """What one constraint transient must show to pass."""
    stored: int
    moves: bool
    clock_at: float
    still_from: float
    reference: str = ""
    pushout: bool = True

    @property
    def timed(self):
        """Whether the check times the output edges, which needs the delay tables' print step."""
        return self.moves and self.pushout

    def program(self, vdd):
        lines = ["let ok = 1", "let last = length(time) - 1"]
        for node, value in (("Q", self.stored), ("Q_N", 1 - self.stored)):
            end = f"v({node})[last]"
            if value:
                lines += [f"if {end} < {number((1 - SETTLED) * vdd)}", "let ok = 0", "end"]
            else:
                lines += [f"if {end} > {number(SETTLED * vdd)}", "let ok = 0", "end"]
        if self.timed:
            for node, value, name in (("Q", self.stored, "tq"), ("Q_N", 1 - self.stored, "tqn")):
                limit = f"{number(self.clock_at * 1e-9)} + {PUSHOUT} * const.{self.reference}_{name}"
                lines += ["if ok = 1", *measure(name, crossing(node, DELAY_THRESHOLD, vdd, value, self.still_from)),
                          f"if {name} > {limit}", "let ok = 0", "end", "end"]
        elif not self.moves:
            lines.append(f"let after = time ge {number(self.still_from * 1e-9)}")
            for node, value in (("Q", self.stored), ("Q_N", 1 - self.stored)):
                if value:
                    lines += [f"if vecmin(v({node}) + {number(vdd)}*(1-after)) < {number((1 - GLITCH) * vdd)}",
                              "let ok = 0", "end"]
                else:
                    lines += [f"if vecmax(v({node})*after) > {number(GLITCH * vdd)}", "let ok = 0", "end"]
        return lines


@dataclass
class Search:
    """A pass-fail search on one offset, where larger offsets pass."""
    label: str
    fixed: dict
    moving: dict
    stop: float
    check: Check
    low: float
    high: float
    guess: str
    step: str
    limit: int = MAX_TRANSIENTS
    grow: float = None

    def program(self, vdd):
        # moving maps a parameter to its base: the parameter is base + sign * x
        lines = [f"* search {self.label}", *alter(self.fixed),
                 f"let const.x = {self.guess}",
                 f"if const.x < {number(self.low)}", f"let const.x = {number(self.low)}", "end",
                 f"if const.x > {number(self.high)}", f"let const.x = {number(self.high)}", "end",
                 f"let const.step = {self.step}",
                 f"if const.step < {MIN_STEP}", f"let const.step = {MIN_STEP}", "end",
                 "let const.haspass = 0", "let const.hasfail = 0", "let const.pass = 0", "let const.fail = 0",
                 "let const.count = 0", "let const.done = 0"]
        loop = []
        for name, (base, sign) in sorted(self.moving.items()):
            loop += [f"let moved = {number(base)} + {sign} * const.x", f"alterparam {name} = $&moved"]
        if self.grow is None:
            loop += transient(self.stop, fine=self.check.timed)
        else:
            # the window ends a fixed time after the searched edge, so short offsets run short
            loop += [f"let window = ({number(self.grow)} + const.x) * 1e-9",
                     f"if window < {number(self.stop * 1e-9)}", f"let window = {number(self.stop * 1e-9)}", "end"]
            step = FINE_STEP if self.check.timed else max(FINE_STEP, (self.grow + self.high) / STEPS)
            loop += ["reset", f"tran {number(step)}n $&window", "let const.runs = const.runs + 1"]
        loop += self.check.program(vdd)
        loop += ["let const.count = const.count + 1",
                 "if ok = 1", "let const.haspass = 1", "let const.pass = const.x",
                 "else", "let const.hasfail = 1", "let const.fail = const.x", "end",
                 "destroy all",
                 "if const.haspass = 1", "if const.hasfail = 1",
                 "let width = const.pass - const.fail",
                 f"let tolerance = {RESOLUTION_SHARE} * abs(const.pass)",
                 f"if tolerance < {RESOLUTION_NS}", f"let tolerance = {RESOLUTION_NS}", "end",
                 "if width le tolerance", "let const.done = 1",
                 "else", "let const.x = (const.pass + const.fail) / 2", "end",
                 "end", "end",
                 "if const.done = 0", "if const.hasfail = 0",
                 f"if const.x le {number(self.low)}",
                 f'echo "@ error {self.label} no-edge passes at the low end {number(self.low)}"', "quit", "end",
                 "let const.x = const.x - const.step", "let const.step = const.step * 2",
                 f"if const.x < {number(self.low)}", f"let const.x = {number(self.low)}", "end",
                 "end",
                 "if const.haspass = 0",
                 f"if const.x ge {number(self.high)}",
                 f'echo "@ error {self.label} no-edge fails at the high end {number(self.high)}"', "quit", "end",
                 "let const.x = const.x + const.step", "let const.step = const.step * 2",
                 f"if const.x > {number(self.high)}", f"let const.x = {number(self.high)}", "end",
                 "end", "end",
                 "if const.done = 0", f"if const.count ge {self.limit}",
                 f'echo "@ error {self.label} limit no result after {self.limit} transients"', "quit",
                 "end", "end"]
        lines += ["while const.done = 0", *loop, "end",
                  f'echo "@ {self.label} value $&const.pass"', f'echo "@ {self.label} count $&const.count"']
        return lines


def warm_start(results, i, j, slews=CONSTRAINT_SLEWS, default=0.0):
    """A guess from the neighbouring results, and a first step as wide as its likely error.

    A plane through three neighbours is used inside the grid and a line along one slew on
    its edges. Both miss by a share of the change that they extrapolate, because the
    constraints bend sharply at the slow clock ramps, so the first step is a quarter of
    that change. A bare copy misses by about a tenth of the ramp that changed."""
    if {(i - 1, j), (i, j - 1), (i - 1, j - 1)} <= results.keys():
        a, b, c = results[(i - 1, j)], results[(i, j - 1)], results[(i - 1, j - 1)]
        return f"{a} + {b} - {c}", f"0.25 * abs({b} - {c})"
    for previous, before in (((i - 1, j), (i - 2, j)), ((i, j - 1), (i, j - 2))):
        if {previous, before} <= results.keys():
            a, b = results[previous], results[before]
            return f"2 * {a} - {b}", f"0.25 * abs({a} - {b})"
    if (i - 1, j) in results:
        return results[(i - 1, j)], number(0.1 * ramp(slews[i] - slews[i - 1]))
    if (i, j - 1) in results:
        return results[(i, j - 1)], number(0.1 * ramp(slews[j] - slews[j - 1]))
    return number(default), number(4 * MIN_STEP)


# Job results

@dataclass
class Job:
    cell: str
    corner: Corner
    name: str
    inputs: list
    outputs: list
    program: list
    edges: int = EDGES
    searches: int = 0
    times: dict = field(default_factory=dict)
    nodeset: list = field(default_factory=list)


@dataclass
class Outcome:
    values: dict
    transients: int
    cpu: float
    wall: float


def parse(text, label):
    values = {}
    done = None
    for line in text.splitlines():
        if not line.startswith("@ "):
            continue
        words = line[2:].split()
        if words and words[0] == "error":
            raise CharacteriseError(f"{label}: {' '.join(words[1:])}")
        if words and words[0] == "done" and len(words) == 2:
            done = words[1]
            continue
        if len(words) != 3:
            raise CharacteriseError(f"{label}: unreadable line {line!r}")
        try:
            value = float(words[2])
        except ValueError as error:
            raise CharacteriseError(f"{label}: {words[0]} {words[1]} is not a number: {words[2]!r}") from error
        if not math.isfinite(value) or abs(value) >= SENTINEL / 10:
            raise CharacteriseError(f"{label}: {words[0]} {words[1]} was not measured")
        values[(words[0], words[1])] = value
    if done is None:
        raise CharacteriseError(f"{label}: ngspice stopped before the end of its program")
    try:
        runs = int(float(done))
    except ValueError as error:
        raise CharacteriseError(f"{label}: unreadable transient count {done!r}") from error
    return values, runs


def run_job(job, netlist, folder):
    ports = subckt_ports(netlist, job.cell)
    text = deck(job.cell, job.corner, Path(netlist).resolve(), job.inputs, job.outputs, ports,
                job.program, job.edges, job.nodeset)
    return run_deck(text, folder, f"{job.cell} {job.corner.name} {job.name}")


def run_ngspice(text, folder, deck_name="job.sp"):
    """One single-threaded ngspice process on a deck in a fresh run folder, with its CPU and wall time.

    Raises OSError where ngspice cannot start and RulesError where the kit is missing."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    kit = rules.kit_root(KIT)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / deck_name).write_text(text)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    started_cpu = os.times()
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    wall = time.monotonic() - started
    finished_cpu = os.times()
    cpu = (finished_cpu.children_user - started_cpu.children_user
           + finished_cpu.children_system - started_cpu.children_system)
    return result, cpu, wall


def run_deck(text, folder, label):
    try:
        result, cpu, wall = run_ngspice(text, folder)
    except rules.RulesError as error:
        raise CharacteriseError(str(error)) from error
    except OSError as error:
        raise CharacteriseError(f"{label}: ngspice cannot run: {error}") from error
    (Path(folder) / "job.out").write_text(result.stdout + result.stderr)
    values, runs = parse(result.stdout, label)
    if result.returncode != 0:
        raise CharacteriseError(f"{label}: ngspice exited with {result.returncode}")
    return Outcome(values, runs, cpu, wall)


@dataclass(frozen=True)
class Pulse:
    """One series of pulse-width searches: a pulse on `pin` to `level` and back, which must
    leave `stored` after the data was set to `levels` over a state loaded from `prior_levels`."""
    name: str
    index: int
    pin: str
    level: int
    prior_levels: dict
    levels: dict
    clock_high: int
    stored: int


def levels_of(case_levels):
    return dict(case_levels)


class Plan:
    """Every job of one cell at one corner."""

    def __init__(self, cell, corner, cells_file=timing.CELLS_FILE, netlist=None, description=None):
        self.cell = cell
        self.netlist = netlist
        self.corner = corner
        self.timing = description or timing.describe(cell, cells_file)
        self.inputs = list(self.timing.inputs)
        self.outputs = ["Q", "Q_N"]
        self.vdd = corner.vdd

    # Shared waveform parts

    def waves(self, prior_levels, levels, clock_high=False, edges=EDGES, asserted=None, ready=SETTING,
              loaded_by=None):
        """The stored value loaded by a clock pulse, then the inputs set at `ready`. With `loaded_by`,
        an asynchronous pin, a pulse on that pin follows the clock pulse and ends just before `ready`."""
        start = {pin: 0 for pin in self.inputs}
        start.update(prior_levels)
        if asserted is not None:
            start[asserted.pin] = asserted.active
        clock = self.timing.clock
        start[clock] = 0
        waves = Waves(self.inputs, start, edges)
        waves.edge(clock, PRELOAD_RISE, FAST, 1)
        if loaded_by is None:
            waves.edge(clock, ready - 0.15, FAST, 1 if clock_high else 0)
        else:
            waves.edge(clock, SETTING - 0.15, FAST, 1 if clock_high else 0)
            waves.edge(loaded_by.pin, SETTING - 0.1, FAST, loaded_by.active)
            waves.edge(loaded_by.pin, ready - 0.1, FAST, 1 - loaded_by.active)
        for pin, level in levels.items():
            if pin != clock and level != start[pin]:
                waves.edge(pin, ready, FAST, level)
        return waves

    def output_measures(self, label, event, at, stored):
        lines, names = [], []
        for node, value in (("Q", stored), ("Q_N", 1 - stored)):
            tag = node.lower()
            for share, suffix in ((DELAY_THRESHOLD, "d"), (SLEW_LOW, "l"), (SLEW_HIGH, "h")):
                name = f"{tag}{suffix}{event}"
                lines += measure(name, crossing(node, share, self.vdd, value, at))
                names.append(name)
        return lines + report(label, names)

    def energy_measures(self, label, event, start, end):
        """Supply charge over an event, and both outputs at its ends."""
        names = [f"e{event}"]
        lines = measure(names[0], f"integ i(vvdd) from={number(start)}n to={number(end)}n")
        for node, tag in (("Q", "q"), ("Q_N", "n")):
            # a measure exactly at the end of the transient falls outside it
            for when, suffix in ((start, "a"), (end - 0.002, "b")):
                name = f"{tag}{suffix}{event}"
                lines += measure(name, f"find v({node}) at={number(when)}n")
                names.append(name)
        return lines + report(label, names)

    def hold_time(self, load):
        return self.corner.settle * (1 + 12 * load)

    # Clock to Q and Q_N

    def clock_job(self):
        """Q rises on one clock edge and falls on the next, and the data moves between them."""
        program, times = [], {}
        low, high = self.timing.load_case(0), self.timing.load_case(1)
        clock = self.timing.clock
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                r = ramp(slew)
                hold = self.hold_time(load)
                ready = PRELOAD_RISE + 0.15 + hold
                first = ready + self.corner.settle + r / 2
                fall = first + r + hold
                second = fall + r + 2 * self.corner.settle
                stop = second + r / 2 + hold
                waves = self.waves(low, high, edges=6, ready=ready)
                waves.edge(clock, first, r, 1)
                waves.edge(clock, fall, r, 0)
                waves.edge(clock, second, r, 1)
                for pin, level in low.items():
                    if level != high[pin]:
                        waves.edge(pin, fall + r / 2 + self.corner.settle / 2, FAST, level)
                label = f"clk.{i}.{j}"
                times[label] = (first, second, fall - first, stop - second + r / 2)
                program += alter({**waves.parameters(stop), "cl": load})
                program += transient(stop, fine=True)
                program += self.output_measures(label, 1, first - r / 2, 1)
                program += self.output_measures(label, 2, second - r / 2, 0)
                program += self.energy_measures(label, 1, first - r / 2, fall - r / 2)
                program += self.energy_measures(label, 2, second - r / 2, stop)
                program.append("destroy all")
        return Job(self.cell, self.corner, "clock", self.inputs, self.outputs, program, edges=6, times=times)

    # Asynchronous pin to Q and Q_N

    def async_job(self, entry):
        """The asynchronous pin asserted against opposing data, with the clock held at each level."""
        program, times = [], {}
        case = self.timing.async_case(entry)
        prior = 1 - entry.forces
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                for clock_level in (0, 1):
                    r = ramp(slew)
                    hold = self.hold_time(load)
                    ready = PRELOAD_RISE + 0.15 + hold
                    at = ready + self.corner.settle + r / 2
                    stop = at + r / 2 + hold
                    waves = self.waves(self.timing.load_case(prior), levels_of(case.levels),
                                       clock_high=clock_level, ready=ready)
                    waves.edge(entry.pin, at, r, entry.active)
                    label = f"async.{i}.{j}.{clock_level}"
                    times[label] = (at, None, stop - at + r / 2, None)
                    program += alter({**waves.parameters(stop), "cl": load})
                    program += transient(stop, fine=True)
                    program += self.output_measures(label, 1, at - r / 2, entry.forces)
                    program += self.energy_measures(label, 1, at - r / 2, stop)
                    program.append("destroy all")
        return Job(self.cell, self.corner, f"async_{entry.pin}", self.inputs, self.outputs, program, times=times)

    # Constraint searches

    def reference_program(self, name, fixed, moving, high, stop, check):
        """Clock to Q and Q_N with the longest offset, kept for the pushout limit."""
        values = dict(fixed)
        for parameter_name, (base, sign) in moving.items():
            values[parameter_name] = base + sign * high
        lines = [f"* reference {name}", *alter(values), *transient(stop, fine=True),
                 "let ok = 1", "let last = length(time) - 1"]
        for node, value, tag in (("Q", check.stored, "tq"), ("Q_N", 1 - check.stored, "tqn")):
            end = f"v({node})[last]"
            bad = f"{end} < {number((1 - SETTLED) * self.vdd)}" if value else f"{end} > {number(SETTLED * self.vdd)}"
            lines += [f"if {bad}", "let ok = 0", "end"]
            lines += measure(tag, crossing(node, DELAY_THRESHOLD, self.vdd, value, check.still_from))
            lines += [f"let const.{name}_{tag} = {tag} - {number(check.clock_at * 1e-9)}"]
        lines += ["if ok = 0", f'echo "@ error {name} reference fails at the longest offset"', "quit", "end",
                  f'echo "@ {name} reference $&const.{name}_tq"', "destroy all"]
        return lines

    def priors(self, cases):
        """Each case with its prior value stored by the clock, and again by every asynchronous pin
        that forces that value, as (case, pin or None)."""
        found = []
        for case in cases:
            found.append((case, None))
            found += [(case, entry) for entry in self.timing.asyncs if entry.forces == case.prior]
        return found

    def constraint_searches(self, prefix, pin, level, before_clock, conditions, asserted=None, still=None,
                            points=None, limit=MAX_TRANSIENTS, bracket=None):
        """Searches of every (case, pin that stores its prior) on the 4 x 4 grid, each warm-started
        from its neighbours."""
        program, searches = [], 0
        clock = self.timing.clock
        sign = -1 if before_clock else 1
        measured = set()
        for index, (case, loaded_by) in enumerate(conditions):
            results = {}
            ready = SETTING if loaded_by is None else SETTING + self.corner.settle
            for j, clock_slew in enumerate(CONSTRAINT_SLEWS):
                for i, data_slew in enumerate(CONSTRAINT_SLEWS):
                    if points is not None and (i, j) not in points:
                        continue
                    rc, rd = ramp(clock_slew), ramp(data_slew)
                    high = self.corner.settle / 2 + (rc + rd) / 2
                    at = ready + 0.05 + high + rd / 2
                    stop = at + rc / 2 + self.corner.settle
                    grow = None if before_clock else at + rd / 2 + self.corner.settle
                    longest = stop if before_clock else max(stop, grow + high)
                    levels = levels_of(case.levels)
                    levels[pin] = 1 - level
                    if asserted is not None:
                        levels[asserted.pin] = asserted.active
                    prior = case.prior if loaded_by is None else 1 - case.prior
                    waves = self.waves(self.timing.load_case(prior), levels, asserted=asserted, ready=ready,
                                       loaded_by=loaded_by)
                    waves.edge(clock, at, rc, 1)
                    waves.edge(pin, at, rd, level)
                    fixed = waves.parameters(stop)
                    moving_name = parameter(pin, "t", EDGES)
                    if fixed.pop(moving_name) != at:
                        raise CharacteriseError(f"{self.cell}: the searched edge of {pin} is not its last")
                    moving = {moving_name: (at, sign)}
                    moves = case.moves if still is None else not still
                    reference = f"r{prefix}{index}{j}"
                    check = Check(case.stored, moves, at, (at - rc / 2) if moves else ready + 0.1, reference)
                    if moves and reference not in measured:
                        program += self.reference_program(reference, fixed, moving, high, longest, check)
                        measured.add(reference)
                    label = f"{prefix}.{index}.{i}.{j}"
                    guess, step = warm_start(results, i, j)
                    low, top = bracket or (-high, high)
                    search = Search(label, fixed, moving, stop, check, low, top, guess, step, limit, grow)
                    program += search.program(self.vdd)
                    results[(i, j)] = f"const.{prefix}{index}x{i}x{j}"
                    program.append(f"let {results[(i, j)]} = const.pass")
                    searches += 1
        return program, searches

    def constraint_job(self, pin, points=None):
        program, searches = [], 0
        for level, edge in ((1, "rise"), (0, "fall")):
            for kind, before_clock in (("setup", True), ("hold", False)):
                conditions = self.priors(self.timing.capture_cases(pin, level, before_clock))
                lines, count = self.constraint_searches(f"{kind}{edge}", pin, level, before_clock, conditions,
                                                        points=points)
                program += lines
                searches += count
        return Job(self.cell, self.corner, f"constraint_{pin}", self.inputs, self.outputs, program,
                   searches=searches)

    def recovery_job(self, entry):
        case = self.timing.async_case(entry)
        program, searches = [], 0
        release = 1 - entry.active
        recovery = timing.Case(case.levels, entry.forces, case.stored)
        removal = timing.Case(case.levels, entry.forces, entry.forces)
        for kind, before_clock, chosen, still in (("recovery", True, recovery, False),
                                                  ("removal", False, removal, True)):
            lines, count = self.constraint_searches(kind, entry.pin, release, before_clock, [(chosen, None)],
                                                    asserted=entry, still=still)
            program += lines
            searches += count
        return Job(self.cell, self.corner, f"recovery_{entry.pin}", self.inputs, self.outputs, program,
                   searches=searches)

    # Minimum pulse widths

    def pulses(self):
        """Every pulse-width search series, each one pulse on one pin towards one stored value.

        A clock pulse is searched storing each value, because the narrowest pulse differs
        between them by a few picoseconds and either may be the larger. An asynchronous
        pulse is searched at each clock level against the opposite stored value only, as a
        pulse that leaves the state unchanged has no failing width."""
        clock = self.timing.clock
        found = []
        for stored in (0, 1):
            prior, levels = self.timing.load_case(1 - stored), self.timing.load_case(stored)
            found += [Pulse("clockhigh", stored, clock, 1, prior, levels, 0, stored),
                      Pulse("clocklow", stored, clock, 0, prior, levels, 1, stored)]
        for entry in self.timing.asyncs:
            case = self.timing.async_case(entry)
            for clock_level in (0, 1):
                found.append(Pulse(f"async{clock_level}", 0, entry.pin, entry.active,
                                   self.timing.load_case(1 - entry.forces), levels_of(case.levels), clock_level,
                                   entry.forces))
        return found

    def pulse_job(self):
        """Narrowest pulses with which the flop still takes its new value."""
        program, searches = [], 0
        for pulse in self.pulses():
            results = {}
            for i, slew in enumerate(CONSTRAINT_SLEWS):
                r = ramp(slew)
                high = self.corner.settle + r
                at = SETTING + QUIET + r / 2
                stop = at + r / 2 + self.corner.settle
                waves = self.waves(pulse.prior_levels, pulse.levels, clock_high=pulse.clock_high)
                waves.edge(pulse.pin, at, r, pulse.level)
                waves.edge(pulse.pin, at + high, r, 1 - pulse.level)
                fixed = waves.parameters(stop)
                moving_name = parameter(pulse.pin, "t", EDGES)
                if fixed.pop(moving_name) != at + high:
                    raise CharacteriseError(f"{self.cell}: the pulse of {pulse.pin} does not end on its last edge")
                check = Check(pulse.stored, True, at, at - r / 2, pushout=False)
                guess, step = warm_start(results, i, 0, default=0.1)
                label = f"{pulse.name}.{pulse.index}.{i}.0"
                search = Search(label, fixed, {moving_name: (at, 1)}, stop, check, 0.001, high, guess, step,
                                grow=at + r / 2 + self.corner.settle)
                program += search.program(self.vdd)
                results[(i, 0)] = f"const.{pulse.name}{pulse.index}x{i}"
                program.append(f"let {results[(i, 0)]} = const.pass")
                searches += 1
        return Job(self.cell, self.corner, "pulse", self.inputs, self.outputs, program, searches=searches)

    # Pin capacitance, passive energy and leakage

    def toggles(self, toggled=None):
        """Every input toggle of the static job as (pin, clock level, select tag, levels, stored, slew indices).

        Each input is toggled at every level of the select pins other than itself. Where the
        selects are at the levels that load the stored value, all slews are run, for the passive
        energy, and elsewhere only the middle one, for the capacitance. The tag names the selects
        that differ from the load levels."""
        clock = self.timing.clock
        plain = [(clock, None, 0)]
        for pin in self.timing.data + self.timing.selects:
            plain += [(pin, 0, 0), (pin, 1, 0)]
        plain += [(entry.pin, 0, entry.forces) for entry in self.timing.asyncs]
        found = []
        for pin, clock_level, stored in plain:
            if toggled is not None and pin not in toggled:
                continue
            loaded = self.timing.load_case(stored)
            found.append((pin, clock_level, "", loaded, stored, range(len(SLEWS))))
            others = [select for select in self.timing.selects if select != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                fixed = {select: bit for select, bit in zip(others, bits) if bit != loaded[select]}
                if fixed:
                    tag = "".join(f"{select}{bit}" for select, bit in sorted(fixed.items()))
                    found.append((pin, clock_level, tag, self.timing.held_levels(stored, fixed), stored,
                                  [len(SLEWS) // 2]))
        return found

    def static_job(self, toggled=None, loading=QUIET):
        """Each input, or each of `toggled`, toggled where the outputs stay, and the supply current of every
        state, loaded for `loading` after the inputs are set."""
        program, times = [], {}
        if self.netlist is None:
            raise CharacteriseError(f"{self.cell}: the leakage states need the extracted netlist")
        nodes = [f"xdut.{net}" for net in nets(self.netlist, self.cell)] + self.outputs
        clock = self.timing.clock
        for pin, clock_level, tag, levels, stored, indices in self.toggles(toggled):
            for i in indices:
                r = ramp(SLEWS[i])
                first = SETTING + self.corner.settle + r / 2
                second = first + r + self.corner.settle
                stop = second + r / 2 + self.corner.settle
                waves = self.waves(self.timing.load_case(stored), levels, clock_high=bool(clock_level))
                start = 0 if pin == clock else levels[pin]
                waves.edge(pin, first, r, 1 - start)
                waves.edge(pin, second, r, start)
                label = f"toggle.{pin}.{'x' if clock_level is None else clock_level}{'.' + tag if tag else ''}.{i}"
                times[label] = (first, second, second - first, stop - second + r / 2, start)
                program += alter(waves.parameters(stop))
                program += transient(stop)
                program += self.energy_measures(label, 1, first - r / 2, second - r / 2)
                program += self.energy_measures(label, 2, second - r / 2, stop)
                for event, (begin, end) in enumerate(((first - r / 2, second - r / 2),
                                                      (second - r / 2, stop)), start=1):
                    name = f"c{event}"
                    program += measure(name, f"integ i(v{pin.lower()}) from={number(begin)}n to={number(end)}n")
                    program += report(label, [name])
                program += self.final_state(label, stored)
                program.append("destroy all")
        # Some inner stack nodes of a held flop settle through leakage alone, over microseconds,
        # so the leakage of each state is an operating point seeded with every node voltage at
        # the end of a transient that loads the state, rather than a current read in that transient.
        for state, stored in self.states():
            stop = SETTING + loading
            waves = self.waves(self.timing.load_case(stored),
                               {pin: level for pin, level in state.items() if pin != clock},
                               clock_high=bool(state[clock]))
            label = "leak." + "".join(str(state[pin]) for pin in self.inputs) + f".{stored}"
            program += alter(waves.parameters(stop))
            program += transient(stop)
            program += self.final_state(label, stored)
            program.append("let last = length(time) - 1")
            for node in nodes:
                program += [f"let seed = v({node})[last]", f"alterparam {nodeset_parameter(node)} = $&seed"]
            program += alter({parameter(pin, "v", 0): level for pin, level in state.items()})
            program += ["reset", "op", "let const.runs = const.runs + 1", "let leak = i(vvdd)",
                        *report(label, ["leak"]),
                        f"if (v(Q) - {number(self.vdd / 2)}) * {1 if stored else -1} < 0",
                        f'echo "@ error {label} the operating point lost the stored value"', "quit", "end",
                        "destroy all"]
        return Job(self.cell, self.corner, "static", self.inputs, self.outputs, program, times=times,
                   nodeset=nodes)

    def final_state(self, label, stored):
        value = number((0.5 if stored else -0.5) * self.vdd)
        return ["let last = length(time) - 1",
                f"let held = (v(Q)[last] - {number(self.vdd / 2)}) * {value}",
                "if held < 0", f'echo "@ error {label} the outputs left the stored value"', "quit", "end"]

    def states(self):
        """Every input vector with each stored value that it allows."""
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            state = dict(zip(self.inputs, bits))
            forced = [entry.forces for entry in self.timing.asyncs if state[entry.pin] == entry.active]
            for stored in (0, 1):
                if forced and stored != forced[0]:
                    continue
                yield state, stored

    def jobs(self):
        found = [self.clock_job(), self.pulse_job(), self.static_job()]
        for entry in self.timing.asyncs:
            found += [self.async_job(entry), self.recovery_job(entry)]
        for pin in self.timing.data + self.timing.selects:
            found.append(self.constraint_job(pin))
        return found


class KitPlan(Plan):
    """The part of the plan that the comparison with one of the kit's flops quotes.

    Clock to Q and Q_N is run over the whole grid, setup and hold of the data pin at the
    constraint point only, and of the static job only the clock toggles and the leakage
    states. The pin roles come from the kit's Liberty rather than from our cell table."""

    DATA = "D"

    def __init__(self, cell, corner, description, netlist=None):
        super().__init__(cell, corner, netlist=netlist, description=description)
        if self.DATA not in self.timing.data:
            raise CharacteriseError(f"{cell}: {self.DATA} is not a data pin, so its setup cannot be compared")

    def jobs(self):
        # At the slow corner sg13g2_sdfrbp_1 had not settled 0.4 ns after its scan inputs
        # were set, and the operating point seeded from there lost the stored value, so each
        # state is loaded for one settle time more. Only the seed of the operating point changes.
        return [self.clock_job(), self.constraint_job(self.DATA, points={CONSTRAINT_POINT}),
                self.static_job(toggled=[self.timing.clock], loading=QUIET + self.corner.settle)]


# Tables from the job results

def grid(values, label, name, rows, columns=None):
    if columns is None:
        return [values[(f"{label}.{i}", name)] for i in range(rows)]
    return [[values[(f"{label}.{i}.{j}", name)] for j in range(columns)] for i in range(rows)]


def worse(*tables):
    """Entry by entry, the larger of equally shaped tables."""
    first = tables[0]
    if isinstance(first, list):
        if any(not isinstance(table, list) or len(table) != len(first) for table in tables):
            raise CharacteriseError("tables of different shapes cannot be compared entry by entry")
        return [worse(*column) for column in zip(*tables)]
    return max(tables)


def crossings(values, label, node, event, clock_at, rising):
    """Delay and 20-80 % slew of one output edge, in ns."""
    delay = values[(label, f"{node}d{event}")] * 1e9 - clock_at
    low, high = values[(label, f"{node}l{event}")], values[(label, f"{node}h{event}")]
    slew = (high - low if rising else low - high) * 1e9
    if slew <= 0:
        raise CharacteriseError(f"{label}: the {node} edge of event {event} runs the wrong way")
    return delay, slew


def energy(values, label, event, vdd, load):
    """Internal energy of an event in pJ: the supply energy less what charged a rising output.

    The load takes VDD times the charge that raised it, counted from the output's own swing
    over the window, so an edge that has not quite settled is not over-counted. Leakage over
    the window is left in, because the current still flowing at the end of a heavy-load event
    is its charging tail and not leakage. At the slow corner the leakage is 3.3 nW at most,
    0.13 fJ over a 40 ns window, which is under 1 % of any clock or asynchronous event but
    of the order of the smallest passive energies, those of a rising select pin."""
    supply = -vdd * values[(label, f"e{event}")] * 1e12
    charged = 0.0
    for tag in ("q", "n"):
        rise = values[(label, f"{tag}b{event}")] - values[(label, f"{tag}a{event}")]
        charged += load * vdd * max(0.0, rise)
    return supply - charged


def search_table(values, prefix, cases, size=4):
    """A 4 x 4 table by data slew and clock slew, the worse of the cases at each point."""
    tables = [[[values[(f"{prefix}.{index}.{i}.{j}", "value")] for j in range(size)] for i in range(size)]
              for index in range(cases)]
    return worse(*tables)


def pulse_widths(values, names, cases):
    """Pulse widths by pin slew, the worse of every named series and case at each point."""
    rows = [[values[(f"{name}.{index}.{i}.0", "value")] for i in range(len(CONSTRAINT_SLEWS))]
            for name in names for index in range(cases)]
    return worse(*rows)


def point_value(values, prefix, cases, point):
    """One constraint at one grid point, the worse of the cases."""
    i, j = point
    return worse(*[values[(f"{prefix}.{index}.{i}.{j}", "value")] for index in range(cases)])


def clock_arcs(plan, job, values):
    """Delay, slew and energy tables of the clock to Q and Q_N, keyed by output and clock."""
    vdd = plan.vdd
    arcs = {node: {key: [[0.0] * len(LOADS) for _ in SLEWS] for key in
                   ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
            for node in plan.outputs}
    for i in range(len(SLEWS)):
        for j, load in enumerate(LOADS):
            label = f"clk.{i}.{j}"
            first, second = job.times[label][:2]
            rise = energy(values, label, 1, vdd, load)
            fall = energy(values, label, 2, vdd, load)
            for node, tag, up_event in (("Q", "q", 1), ("Q_N", "q_n", 2)):
                at = {1: first, 2: second}
                up = crossings(values, label, tag, up_event, at[up_event], True)
                down = crossings(values, label, tag, 3 - up_event, at[3 - up_event], False)
                table = arcs[node]
                table["cell_rise"][i][j], table["rise_transition"][i][j] = up
                table["cell_fall"][i][j], table["fall_transition"][i][j] = down
                table["rise_power"][i][j] = rise if up_event == 1 else fall
                table["fall_power"][i][j] = fall if up_event == 1 else rise
    return {(node, plan.timing.clock): {"type": "rising_edge", "sense": "non_unate", **arcs[node]}
            for node in plan.outputs}


def static_figures(plan, job, values):
    """Pin capacitance, passive energy and the leakage of every state."""
    vdd = plan.vdd
    capacitance, passive, leakage = {}, {}, []
    middle = len(SLEWS) // 2
    for label in sorted({label.rpartition(".")[0] for label, _ in values if label.startswith("toggle.")}):
        _, pin, clock_level, *selects = label.split(".")
        edges = {}
        for i in range(len(SLEWS)):
            point = f"{label}.{i}"
            if point in job.times:
                edges[i] = (1, 2) if job.times[point][4] == 0 else (2, 1)

        # the larger capacitance of every clock and select level, at the middle slew;
        # the source's current is negative while it charges the pin
        up, down = edges[middle]
        point = f"{label}.{middle}"
        charge = [-values[(point, f"c{up}")] / vdd * 1e12, values[(point, f"c{down}")] / vdd * 1e12]
        capacitance[pin] = worse(capacitance[pin], charge) if pin in capacitance else charge

        # passive energy only with the selects at their load levels, where every slew is run
        if selects:
            continue
        rises = [energy(values, f"{label}.{i}", edges[i][0], vdd, LOADS[0]) for i in range(len(SLEWS))]
        falls = [energy(values, f"{label}.{i}", edges[i][1], vdd, LOADS[0]) for i in range(len(SLEWS))]
        when = None if clock_level == "x" else (plan.timing.clock if clock_level == "1" else f"!{plan.timing.clock}")
        passive.setdefault(pin, []).append({"when": when, "rise": rises, "fall": falls})
    for (label, name), value in sorted(values.items()):
        if label.startswith("leak."):
            _, bits, stored = label.split(".")
            terms = [pin if bit == "1" else f"!{pin}" for pin, bit in zip(plan.inputs, bits)]
            terms += ["Q", "!Q_N"] if stored == "1" else ["!Q", "Q_N"]
            leakage.append({"when": "&".join(terms), "value": -vdd * value * 1e12})
    return capacitance, passive, leakage


def assemble(plan, jobs, outcomes):
    """The Liberty tables of one cell at one corner, from its job outcomes."""
    vdd = plan.vdd
    by_name = {job.name: (job, outcome) for job, outcome in zip(jobs, outcomes)}
    cell = {"name": plan.cell, "inputs": plan.inputs, "outputs": plan.outputs, "arcs": {}, "constraints": {},
            "pulse": {}, "capacitance": {}, "passive": {}, "leakage": []}

    # Clock to Q and Q_N
    job, outcome = by_name["clock"]
    cell["arcs"].update(clock_arcs(plan, job, outcome.values))

    # Asynchronous pins to Q and Q_N
    for entry in plan.timing.asyncs:
        job, outcome = by_name[f"async_{entry.pin}"]
        values = outcome.values
        for node, tag, value in (("Q", "q", entry.forces), ("Q_N", "q_n", 1 - entry.forces)):
            edge = "rise" if value else "fall"
            delay = [[0.0] * len(LOADS) for _ in SLEWS]
            slew = [[0.0] * len(LOADS) for _ in SLEWS]
            power = [[0.0] * len(LOADS) for _ in SLEWS]
            for i in range(len(SLEWS)):
                for j, load in enumerate(LOADS):
                    found = []
                    for clock_level in (0, 1):
                        label = f"async.{i}.{j}.{clock_level}"
                        at = job.times[label][0]
                        # one of the two loaded outputs rises, whichever way the pin forces them
                        found.append([*crossings(values, label, tag, 1, at, bool(value)),
                                      energy(values, label, 1, vdd, load)])
                    delay[i][j], slew[i][j], power[i][j] = worse(*found)
            kind = "preset" if value else "clear"
            sense = "negative_unate" if entry.active == 0 and value else "positive_unate"
            if entry.active == 1:
                sense = "positive_unate" if value else "negative_unate"
            cell["arcs"][(node, entry.pin)] = {"type": kind, "sense": sense, f"cell_{edge}": delay,
                                               f"{edge}_transition": slew, f"{edge}_power": power}

    # Setup and hold
    for pin in plan.timing.data + plan.timing.selects:
        values = by_name[f"constraint_{pin}"][1].values
        cell["constraints"][pin] = setup_and_hold(plan, pin, lambda name, cases: search_table(values, name, cases))

    # Recovery and removal
    for async_entry in plan.timing.asyncs:
        values = by_name[f"recovery_{async_entry.pin}"][1].values
        edge = "rise" if async_entry.active == 0 else "fall"
        cell["constraints"][async_entry.pin] = {
            "recovery_rising": {edge: search_table(values, "recovery", 1)},
            "removal_rising": {edge: search_table(values, "removal", 1)}}

    # Pulse widths
    values = by_name["pulse"][1].values
    cell["pulse"][plan.timing.clock] = {"rise": pulse_widths(values, ["clockhigh"], 2),
                                        "fall": pulse_widths(values, ["clocklow"], 2)}
    for entry in plan.timing.asyncs:
        edge = "fall" if entry.active == 0 else "rise"
        cell["pulse"][entry.pin] = {edge: pulse_widths(values, ["async0", "async1"], 1)}

    # Capacitance, passive energy and leakage
    job, outcome = by_name["static"]
    cell["capacitance"], cell["passive"], cell["leakage"] = static_figures(plan, job, outcome.values)
    return cell


def setup_and_hold(plan, pin, read):
    """Setup and hold of one pin for each edge, each read from its searches by `read(name, cases)`."""
    entry = {}
    for kind in ("setup", "hold"):
        entry[f"{kind}_rising"] = {}
        for level, edge in ((1, "rise"), (0, "fall")):
            cases = len(plan.priors(plan.timing.capture_cases(pin, level, kind == "setup")))
            entry[f"{kind}_rising"][edge] = read(f"{kind}{edge}", cases)
    return entry


def assemble_kit(plan, jobs, outcomes):
    """The comparison's figures of one of the kit's flops at one corner, from its job outcomes.

    The arcs, capacitance and leakage have the shape that `assemble` gives them, and each
    constraint is the one value at the constraint point, which the file names."""
    by_name = {job.name: (job, outcome) for job, outcome in zip(jobs, outcomes)}
    cell = {"name": plan.cell, "plan": "kit", "inputs": plan.inputs, "outputs": plan.outputs,
            "constraint_point": list(CONSTRAINT_POINT)}

    job, outcome = by_name["clock"]
    cell["arcs"] = clock_arcs(plan, job, outcome.values)

    pin = plan.DATA
    values = by_name[f"constraint_{pin}"][1].values
    cell["constraints"] = {pin: setup_and_hold(
        plan, pin, lambda name, cases: point_value(values, name, cases, CONSTRAINT_POINT))}

    job, outcome = by_name["static"]
    cell["capacitance"], cell["passive"], cell["leakage"] = static_figures(plan, job, outcome.values)
    return cell


def stage_figures(outcomes):
    return {"transients": sum(outcome.transients for outcome in outcomes),
            "cpu_s": round(sum(outcome.cpu for outcome in outcomes), 1),
            "wall_s": round(sum(outcome.wall for outcome in outcomes), 1),
            "jobs": len(outcomes)}


def run_pool(plans, netlists, folder, workers):
    """Every job of every plan, longest first, in a pool of single-threaded processes."""
    work = []
    for plan in plans:
        for job in plan.jobs():
            work.append((plan, job))
    work.sort(key=lambda item: -len(item[1].program))
    outcomes = {}
    pool = ProcessPoolExecutor(max_workers=workers)
    try:
        futures = {pool.submit(run_job, job, netlists[plan.cell],
                               Path(folder) / plan.corner.name / plan.cell / job.name): (plan, job)
                   for plan, job in work}
        for future in as_completed(futures):
            plan, job = futures[future]
            outcomes[(plan.cell, plan.corner.name, job.name)] = (job, future.result())
    finally:
        # the first failure stops the run; jobs not yet started are dropped
        pool.shutdown(wait=True, cancel_futures=True)
    return outcomes


def kit_descriptions(names):
    """The pin roles of the kit's flops, from the kit's Liberty."""
    if not names:
        return {}
    try:
        path = libertyfile.kit_liberty()
        cells = libertyfile.read_liberty(path)
    except libertyfile.LibertyError as error:
        raise CharacteriseError(str(error)) from None
    return {name: timing.describe_kit(name, path, cells) for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13seq.characterise")
    parser.add_argument("--cells", nargs="+", default=[], help="our cells, with the full plan")
    parser.add_argument("--kit-flops", nargs="+", default=[],
                        help="the kit's flops, with only what the comparison quotes, into OUT/kit")
    parser.add_argument("--corners", nargs="+", default=None)
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "characterise")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    if not arguments.cells and not arguments.kit_flops:
        parser.error("name at least one cell with --cells or --kit-flops")

    try:
        known = corners()
        chosen = arguments.corners or list(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise CharacteriseError(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(known)}")
        everything = arguments.cells + arguments.kit_flops
        twice = sorted({cell for cell in everything if everything.count(cell) > 1})
        if twice:
            raise CharacteriseError(f"{', '.join(twice)} named more than once")
        for cell in arguments.cells:
            timing.describe(cell)
        descriptions = kit_descriptions(arguments.kit_flops)
        netlists = {}
        for cell in everything:
            netlists[cell] = arguments.netlists / f"{cell}.spice"
            if not netlists[cell].is_file():
                raise CharacteriseError(f"there is no extracted netlist {netlists[cell]}")
        plans = []
        for name in chosen:
            plans += [Plan(cell, known[name], netlist=netlists[cell]) for cell in arguments.cells]
            plans += [KitPlan(cell, known[name], descriptions[cell], netlist=netlists[cell])
                      for cell in arguments.kit_flops]
        started = time.monotonic()
        outcomes = run_pool(plans, netlists, arguments.out / "runs", max(1, arguments.workers))
        wall = time.monotonic() - started
        for plan in plans:
            names = [name for (cell, corner, name) in outcomes if cell == plan.cell and corner == plan.corner.name]
            jobs = [outcomes[(plan.cell, plan.corner.name, name)][0] for name in names]
            results = [outcomes[(plan.cell, plan.corner.name, name)][1] for name in names]

            # The kit's results go in a folder of their own, because the cross-check takes
            # every file of a corner's folder for one of our cells.
            if isinstance(plan, KitPlan):
                cell = assemble_kit(plan, jobs, results)
                target = arguments.out / KIT_FOLDER / plan.corner.name / f"{plan.cell}.json"
            else:
                cell = assemble(plan, jobs, results)
                target = arguments.out / plan.corner.name / f"{plan.cell}.json"
            figures = stage_figures(results)
            cell["figures"] = figures
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(json.dumps(serialisable(cell), indent=1, sort_keys=True))
            for job, result in sorted(zip(jobs, results), key=lambda pair: pair[0].name):
                print(f"characterise: {plan.cell} {plan.corner.name} {job.name}: {result.transients} transients "
                      f"in {job.searches} searches, {result.cpu:.1f} s CPU, {result.wall:.1f} s wall")
            print(f"characterise: {plan.cell} {plan.corner.name}: {figures['transients']} transients, "
                  f"{figures['cpu_s'] / 60:.2f} CPU-minutes, {figures['wall_s'] / 60:.2f} minutes of "
                  f"process wall time in {figures['jobs']} ngspice processes")
        print(f"characterise: {len(plans)} cell-corners in {wall / 60:.2f} minutes on {arguments.workers} workers")
    except (CharacteriseError, timing.TimingError, rules.RulesError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2
    return 0


def serialisable(cell):
    cell = dict(cell)
    cell["arcs"] = [{"pin": node, "related": related, **tables} for (node, related), tables in cell["arcs"].items()]
    return cell


if __name__ == "__main__":
    sys.exit(main())

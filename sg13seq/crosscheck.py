"""Cross-check of the characteriser's tables with a second, independent simulation.

For each cell we take one point of every constraint, pulse-width and energy table and
simulate it again with plain decks, one `.tran` each, whose PWL inputs are written here.
The waveforms come back through `wrdata` and are judged here with numpy. A limit agrees
when the table value plus a margin passes and the value less the margin fails, and an
energy agrees when our own integration lands within 10 % of the table. The Liberty cases
that run after the build use the same benches, with a finer step and margin where they need them.
"""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import characterise, rules, timing
from .paths import ROOT
from .reference import CONSTRAINT_POINT, DELAY_POINT, PULSE_POINT

FIGURES = ("setup", "hold", "recovery", "removal", "pulse", "energy")

# Energy points compared, as indices into the characteriser's grids, at the smallest load as well
ENERGY_POINTS = (DELAY_POINT, (DELAY_POINT[0], 0))
LOAD_SPREAD = (3, 0, 6)

# Agreement
MARGIN_NS = 0.005
MARGIN_SHARE = 0.05
ENERGY_TOLERANCE = 0.10
CAPACITANCE_TOLERANCE = 0.05

# Pass marks of a transient, as shares of VDD or of the reference delay
FINAL_BAND = 0.10
GLITCH_BAND = 0.10
PUSHOUT_LIMIT = 1.10
THRESHOLD = 0.5

# Bench timeline in ns
LOAD_RISE = 0.1
INPUT_RAMP = 0.02
SETTLED_SPAN = 0.1
PRINT_STEP = 0.01

# A tested edge that misses its planned 50 % time by more than this means a broken deck
PLACEMENT_NS = 0.001

WAVES_FILE = "waves.txt"


class CrossCheckError(Exception):
    pass


def full_ramp(slew):
    """Duration of a straight ramp whose 20-80 % time is `slew`."""
    return slew / 0.6


def margin(value, least=MARGIN_NS):
    return max(least, MARGIN_SHARE * abs(value))


# Waveforms and their judgement

@dataclass
class Waves:
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]


def read_waves(path, names):
    """Columns written by `wrdata` with a single time scale and a header, time in ns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CrossCheckError(f"the waveforms cannot be read: {error}") from error
    header = ["time", *names]
    if not lines or lines[0].split() != header:
        found = lines[0].split() if lines else []
        raise CrossCheckError(f"{path}: the columns are {found}, not {header}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise CrossCheckError(f"{path}:{number}: {len(fields)} columns, not {len(header)}")
        try:
            rows.append([float(word) for word in fields])
        except ValueError as error:
            raise CrossCheckError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if len(rows) < 2 or not np.all(np.isfinite(data)):
        raise CrossCheckError(f"{path}: fewer than two rows, or values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0) or data[-1, 0] <= data[0, 0]:
        raise CrossCheckError(f"{path}: time does not run forward")
    return Waves(data[:, 0] * 1e9, {name: data[:, k] for k, name in enumerate(names, start=1)})


def crossings(time_ns, trace, level, rising):
    """Times at which `trace` passes `level` in the given direction, linearly interpolated."""
    above = trace >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time_ns[index], time_ns[index + 1]
    v0, v1 = trace[index], trace[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@dataclass(frozen=True)
class Expectation:
    """What one transient must show: the stored value, and how Q gets there."""
    stored: int
    moves: bool
    watch_from: float
    clock_at: float = 0.0
    pushout: bool = True
    reference: tuple = None


@dataclass(frozen=True)
class Verdict:
    passed: bool
    reason: str = ""


def delays(waves, expectation, vdd):
    """Clock-to-Q and clock-to-Q_N in ns, or None where an output never gets there.

    The last crossing toward the stored value is taken, so an output that bounces back
    and crosses again counts as late."""
    found = []
    for node, value in (("v(q)", expectation.stored), ("v(q_n)", 1 - expectation.stored)):
        times = crossings(waves.time, waves[node], THRESHOLD * vdd, bool(value))
        times = times[times >= expectation.watch_from]
        found.append(times[-1] - expectation.clock_at if len(times) else None)
    return tuple(found)


def judge(waves, expectation, vdd):
    """Whether one transient passes, and if not, why."""
    nodes = (("Q", "v(q)", expectation.stored), ("Q_N", "v(q_n)", 1 - expectation.stored))
    for name, node, value in nodes:
        end = waves[node][-1]
        if abs(end - value * vdd) > FINAL_BAND * vdd:
            return Verdict(False, f"{name} ends at {end / vdd:.3f} VDD")

    if expectation.moves and expectation.pushout:
        if expectation.reference is None:
            raise CrossCheckError("a pushout is judged without a reference delay")
        for (name, _, value), delay, limit in zip(nodes, delays(waves, expectation, vdd), expectation.reference):
            if delay is None:
                return Verdict(False, f"{name} never crosses toward {value}")
            if delay > PUSHOUT_LIMIT * limit:
                return Verdict(False, f"{name} delay {delay / limit:.3f} of the reference")

    if not expectation.moves:
        after = waves.time >= expectation.watch_from
        for name, node, value in nodes:
            departure = np.max(np.abs(waves[node][after] - value * vdd))
            if departure > GLITCH_BAND * vdd:
                return Verdict(False, f"{name} leaves its rail by {departure / vdd:.3f} VDD")
    return Verdict(True)


def event_energy(waves, vdd, begin, end):
    """Supply energy over [begin, end] less the settled supply current over the same span, in pJ.

    The settled current is the mean over the last SETTLED_SPAN of the window."""
    supply = -waves["i(vvdd)"]
    inside = (waves.time >= begin) & (waves.time <= end)
    settled = inside & (waves.time >= end - SETTLED_SPAN)
    if np.count_nonzero(inside) < 2 or np.count_nonzero(settled) < 2:
        raise CrossCheckError(f"the window {begin:.3f}-{end:.3f} ns holds too few time points")
    charge = np.trapezoid(supply[inside], waves.time[inside])
    span = waves.time[settled][-1] - waves.time[settled][0]
    current = np.trapezoid(supply[settled], waves.time[settled]) / span
    return vdd * (charge - current * (end - begin)) * 1e3


# Decks

@dataclass
class Bench:
    """One transient: the inputs' first levels and edges, the output load and the stop time."""
    name: str
    start: dict
    edges: dict
    load: float = characterise.LOADS[0]
    inputs_at: float = 0.0
    ready: float = 0.0
    stop: float = 0.0
    step: float = PRINT_STEP
    marks: dict = field(default_factory=dict)

    def edge(self, pin, when, ramp, level):
        self.edges[pin].append((when, ramp, level))


def pwl(start, edges):
    """Corner points of straight ramps between levels, in ns and shares of VDD.

    Where two ramps overlap, as in a pulse narrower than its ramp, they are clipped at
    their crossing, so a pulse stays w wide at half its swing however short it is."""
    points = [(0.0, start)]
    level = start
    for when, ramp, new in sorted(edges):
        begin, end = when - ramp / 2, when + ramp / 2
        if len(points) >= 3 and begin < points[-1][0]:
            (t0, v0), (t1, v1) = points[-2], points[-1]
            rise, fall = (v1 - v0) / (t1 - t0), (new - level) / ramp
            if rise * fall >= 0:
                raise CrossCheckError(f"two overlapping edges run the same way at {when} ns")
            meet = (level - v0 + rise * t0 - fall * begin) / (rise - fall)
            if not t0 < meet < end:
                raise CrossCheckError(f"an edge at {when} ns overtakes the one before it")
            points[-1] = (meet, v0 + rise * (meet - t0))
        else:
            if begin <= points[-1][0]:
                raise CrossCheckError(f"an edge at {when} ns starts before the one before it has ended")
            points.append((begin, level))
        points.append((end, new))
        level = new
    return points


def source(pin, start, edges, vdd):
    text = []
    for when, share in pwl(start, edges):
        text += [f"{when:.6f}n", f"{share * vdd:.6g}"]
    return f"v{pin.lower()} {pin} 0 pwl({' '.join(text)})"


def columns(inputs):
    return ([f"v({pin.lower()})" for pin in inputs] + ["v(q)", "v(q_n)", "i(vvdd)"]
            + [f"i(v{pin.lower()})" for pin in inputs])


def deck(cell, corner, netlist, ports, inputs, bench):
    lines = [f"* sg13seq cross-check {bench.name} of {cell} at {corner.name}",
             f".lib cornerMOSlv.lib {corner.section}",
             f".include {netlist}",
             f".temp {corner.temp:g}",
             f"vvdd VDD 0 {corner.vdd:g}",
             "vvss VSS 0 0"]
    lines += [source(pin, bench.start[pin], bench.edges[pin], corner.vdd) for pin in inputs]
    lines += [f"c{node.lower()} {node} 0 {bench.load:g}p" for node in ("Q", "Q_N")]
    lines += [f"xdut {' '.join(ports)} {cell}",
              f".tran {bench.step * 1000:g}p {bench.stop:.6f}n",
              ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {WAVES_FILE} {' '.join(columns(inputs))}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text, folder, names, stop):
    """One single-threaded ngspice process in a fresh run folder, and its waveforms."""
    folder = Path(folder)
    try:
        result, cpu, _ = characterise.run_ngspice(text, folder, "deck.sp")
    except rules.RulesError as error:
        raise CrossCheckError(str(error)) from error
    except OSError as error:
        raise CrossCheckError(f"{folder.name}: ngspice cannot run: {error}") from error
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CrossCheckError(f"{folder.name}: ngspice exited with {result.returncode}")
    waves = read_waves(folder / WAVES_FILE, names)
    if waves.time[-1] < stop - PLACEMENT_NS:
        raise CrossCheckError(f"{folder.name}: the transient stopped at {waves.time[-1]:.3f} ns, "
                              f"short of {stop:.3f} ns")
    return waves, cpu


# Checks

@dataclass
class Row:
    cell: str
    corner: str
    figure: str
    point: str
    table: str
    result: str
    verdict: str

    def line(self):
        return (f"{self.cell} {self.corner} {self.figure} {self.point}: table {self.table}, "
                f"second simulation {self.result}: {self.verdict}")


@dataclass
class Condition:
    """One condition of a limit, with its benches by role (reference, above, below)."""
    label: str
    expectation: Expectation
    benches: dict
    clock: str


@dataclass
class LimitCheck:
    """A constraint or pulse width: the value plus the margin passes, less the margin fails."""
    figure: str
    point: str
    value: float
    conditions: list
    least: float = MARGIN_NS

    def runs(self):
        return [bench for condition in self.conditions for bench in condition.benches.values()]

    def decide(self, found, vdd):
        delta = margin(self.value, self.least)
        outcomes = {"above": [], "below": []}
        for condition in self.conditions:
            expectation = condition.expectation
            timed = expectation.moves and expectation.pushout
            if timed:
                bench = condition.benches["reference"]
                waves = found[bench.name]
                expectation = replace(expectation, clock_at=clock_time(waves, bench, condition.clock, vdd))
                if not judge(waves, replace(expectation, pushout=False), vdd).passed:
                    raise CrossCheckError(f"{bench.name}: the reference at the longest offset fails")
                reference = delays(waves, expectation, vdd)
                if None in reference:
                    raise CrossCheckError(f"{bench.name}: the reference has no output edge")
                expectation = replace(expectation, reference=reference)
            for role in outcomes:
                bench = condition.benches[role]
                waves = found[bench.name]
                check_placement(waves, bench, vdd)
                if timed:
                    expectation = replace(expectation, clock_at=clock_time(waves, bench, condition.clock, vdd))
                outcomes[role].append((condition.label, judge(waves, expectation, vdd)))

        def describe(role, offset):
            parts = []
            for label, verdict in outcomes[role]:
                text = "pass" if verdict.passed else f"fail ({verdict.reason})"
                parts.append(f"{text} [{label}]" if label else text)
            return f"at {offset:.4f} " + ", ".join(parts)

        above = all(verdict.passed for _, verdict in outcomes["above"])
        below = any(not verdict.passed for _, verdict in outcomes["below"])
        result = f"{describe('above', self.value + delta)}; {describe('below', self.value - delta)}"
        return f"{self.value:.4f}", result, "agrees" if above and below else "disagrees"


@dataclass
class EnergyCheck:
    """Internal energy of one event, integrated from our own transient."""
    figure: str
    point: str
    value: float
    bench: Bench

    def runs(self):
        return [self.bench]

    def decide(self, found, vdd):
        internal = internal_energy(found[self.bench.name], self.bench, vdd)
        agrees = abs(internal - self.value) <= ENERGY_TOLERANCE * abs(internal)
        return f"{self.value:.5f} pJ", f"{internal:.5f} pJ", "agrees" if agrees else "disagrees"


@dataclass
class LoadCheck:
    """The rise in supply energy from the lightest to the heaviest load against C V^2."""
    figure: str
    point: str
    light: Bench
    heavy: Bench

    def runs(self):
        return [self.light, self.heavy]

    def decide(self, found, vdd):
        supplied = [internal_energy(found[bench.name], bench, vdd) + bench.load * vdd ** 2
                    for bench in (self.light, self.heavy)]
        measured = supplied[1] - supplied[0]
        expected = (self.heavy.load - self.light.load) * vdd ** 2
        agrees = abs(measured - expected) <= ENERGY_TOLERANCE * abs(expected)
        return f"{expected:.5f} pJ (ΔC·VDD²)", f"{measured:.5f} pJ", "agrees" if agrees else "disagrees"


@dataclass
class CapacitanceCheck:
    """Charge over swing of one input, rising and falling, the larger of its conditions against
    the table's rise and fall capacitance in pF."""
    figure: str
    point: str
    pin: str
    value: tuple
    benches: list

    def runs(self):
        return self.benches

    def measure(self, found, vdd):
        """The larger rise and fall capacitance of the benches, in pF."""
        measured = []
        for bench in self.benches:
            waves = found[bench.name]
            check_placement(waves, bench, vdd)
            verdict = judge(waves, Expectation(bench.marks["stored"], False, bench.ready), vdd)
            if not verdict.passed:
                raise CrossCheckError(f"{bench.name}: the outputs moved ({verdict.reason})")
            (rise_begin, rise_end), (fall_begin, fall_end) = bench.marks["windows"]
            measured.append((-pin_charge(waves, self.pin, rise_begin, rise_end) / vdd,
                             pin_charge(waves, self.pin, fall_begin, fall_end) / vdd))
        larger = [max(values) for values in zip(*measured)]
        if min(larger) <= 0:
            raise CrossCheckError(f"{self.figure}: a charge runs the wrong way")
        return larger

    def decide(self, found, vdd):
        larger = self.measure(found, vdd)
        agrees = all(abs(table - charge) <= CAPACITANCE_TOLERANCE * charge
                     for table, charge in zip(self.value, larger))
        shown_pair = "rise {:.3f} fF, fall {:.3f} fF"
        return (shown_pair.format(*(1000 * value for value in self.value)),
                shown_pair.format(*(1000 * value for value in larger)), "agrees" if agrees else "disagrees")


def pin_charge(waves, pin, begin, end):
    """Charge into an input's source over [begin, end], in pC."""
    inside = (waves.time >= begin) & (waves.time <= end)
    if np.count_nonzero(inside) < 2:
        raise CrossCheckError(f"the window {begin:.3f}-{end:.3f} ns holds too few time points")
    return np.trapezoid(waves[f"i(v{pin.lower()})"][inside], waves.time[inside]) * 1e3


def internal_energy(waves, bench, vdd):
    begin, end = bench.marks["window"]
    expectation = Expectation(stored=1, moves=True, watch_from=begin, pushout=False)
    verdict = judge(waves, expectation, vdd)
    if not verdict.passed:
        raise CrossCheckError(f"{bench.name}: the clock did not store 1 ({verdict.reason})")
    return event_energy(waves, vdd, begin, end) - bench.load * vdd ** 2


def clock_time(waves, bench, pin, vdd):
    """The 50 % time of the edge that the bench placed at marks['clock']."""
    planned = bench.marks["clock"]
    rising, ramp = bench.marks["clock_edge"]
    times = crossings(waves.time, waves[f"v({pin.lower()})"], THRESHOLD * vdd, rising)
    near = times[np.abs(times - planned) <= ramp / 2 + PLACEMENT_NS]
    if len(near) != 1 or abs(near[0] - planned) > PLACEMENT_NS:
        raise CrossCheckError(f"{bench.name}: the {pin} edge is not at {planned:.4f} ns")
    return near[0]


def check_placement(waves, bench, vdd):
    """The tested edges cross 50 % where the bench meant them to, or the deck is wrong."""
    for pin, planned, rising in bench.marks.get("edges", []):
        times = crossings(waves.time, waves[f"v({pin.lower()})"], THRESHOLD * vdd, rising)
        if not len(times) or np.min(np.abs(times - planned)) > PLACEMENT_NS:
            raise CrossCheckError(f"{bench.name}: the {pin} edge is not at {planned:.4f} ns")


class CellChecks:
    """The checks of one cell at one corner, built from its results and timing roles.

    `least` is the smallest margin of a limit and `step` the print step of every bench."""

    def __init__(self, cell, corner, results, roles, least=MARGIN_NS, step=PRINT_STEP):
        self.cell = cell
        self.corner = corner
        self.results = results
        self.roles = roles
        self.inputs = list(roles.inputs)
        self.least = least
        self.step = step

    def settling(self, load):
        """Time for the outputs to settle after an edge, tail included, in ns.

        An output edge into 0.3 pF still draws about 1 uA 5 ns after the clock, so
        the wait grows with the load to bring the supply current near leakage."""
        return self.corner.settle * (2 + 20 * load)

    def section(self, *keys):
        entry = self.results
        for key in keys:
            try:
                entry = entry[key]
            except (KeyError, IndexError, TypeError) as error:
                path = ".".join(str(key) for key in keys)
                raise CrossCheckError(f"{self.cell}: the results lack {path}") from error
        return entry

    def number(self, *keys):
        entry = self.section(*keys)
        if isinstance(entry, bool) or not isinstance(entry, (int, float)) or not np.isfinite(entry):
            raise CrossCheckError(f"{self.cell}: {'.'.join(map(str, keys))} is not a number")
        return float(entry)

    def prepared(self, name, prior, levels, clock_high=False, asserted=None, load=characterise.LOADS[0],
                 loaded_by=None):
        """The clock stores `prior`, then the inputs move to `levels`. With `loaded_by`, an
        asynchronous pin, the clock stores the complement and a pulse on that pin stores `prior`.

        Each step waits until the outputs have settled. The master of these flops still
        draws tens of uA 0.3 ns after its data moves, which would otherwise leak into
        the event energy and disturb the tested edges."""
        if loaded_by is not None and loaded_by.forces != prior:
            raise CrossCheckError(f"{self.cell}: {loaded_by.pin} cannot store {prior}")
        start = {pin: 0 for pin in self.inputs}
        start.update(self.roles.load_case(prior if loaded_by is None else 1 - prior))
        if asserted is not None:
            start[asserted.pin] = asserted.active
        clock = self.roles.clock
        start[clock] = 0
        bench = Bench(name, start, {pin: [] for pin in self.inputs}, load, step=self.step)
        loaded = LOAD_RISE + self.settling(load)
        bench.edge(clock, LOAD_RISE, INPUT_RAMP, 1)
        if not clock_high:
            bench.edge(clock, loaded, INPUT_RAMP, 0)
        if loaded_by is not None:
            asserted_at = loaded + self.corner.settle / 2
            loaded = asserted_at + self.settling(load)
            bench.edge(loaded_by.pin, asserted_at, INPUT_RAMP, loaded_by.active)
            bench.edge(loaded_by.pin, loaded, INPUT_RAMP, 1 - loaded_by.active)
        bench.inputs_at = loaded + self.corner.settle / 2
        bench.ready = bench.inputs_at + self.corner.settle
        for pin, level in levels.items():
            if pin != clock and level != start[pin]:
                bench.edge(pin, bench.inputs_at, INPUT_RAMP, level)
        return bench

    # Setup, hold, recovery and removal

    def limit_benches(self, name, pin, level, before_clock, prior, levels, offsets, asserted=None,
                      at_point=CONSTRAINT_POINT, loaded_by=None):
        """Benches of one condition: the pin's edge at each offset from the clock's rising edge."""
        i, j = at_point
        data_ramp = full_ramp(characterise.CONSTRAINT_SLEWS[i])
        clock_ramp = full_ramp(characterise.CONSTRAINT_SLEWS[j])
        span = max(abs(offset) for offset in offsets.values())
        sign = -1 if before_clock else 1
        benches = {}
        for role, offset in offsets.items():
            bench = self.prepared(f"{name}.{role}", prior, {**levels, pin: 1 - level}, asserted=asserted,
                                  loaded_by=loaded_by)
            at = bench.ready + span + data_ramp / 2
            when = at + sign * offset
            bench.edge(self.roles.clock, at, clock_ramp, 1)
            bench.edge(pin, when, data_ramp, level)
            bench.stop = max(at + clock_ramp / 2, when + data_ramp / 2) + self.corner.settle
            bench.marks = {"clock": at, "clock_edge": (True, clock_ramp), "edges": [(pin, when, bool(level))]}
            benches[role] = bench
        return benches, at - clock_ramp / 2, bench.inputs_at + INPUT_RAMP

    def offsets(self, value, moves, at_point=CONSTRAINT_POINT):
        i, j = at_point
        ramps = full_ramp(characterise.CONSTRAINT_SLEWS[i]) + full_ramp(characterise.CONSTRAINT_SLEWS[j])
        delta = margin(value, self.least)
        found = {"above": value + delta, "below": value - delta}
        if moves:
            found["reference"] = self.corner.settle / 2 + ramps / 2
        return found

    def capture_check(self, kind, pin, edge, at_point=CONSTRAINT_POINT, loaded_by=None):
        """Setup or hold of one edge of a pin under every case that the function gives it, each with
        its prior stored by the clock and again by every asynchronous pin that forces that prior, as
        the table takes the worse of them. With `loaded_by`, only the priors that this pin stores."""
        before_clock = kind == "setup"
        level = {"rise": 1, "fall": 0}[edge]
        i, j = at_point
        value = self.number("constraints", pin, f"{kind}_rising", edge, i, j)
        cases = self.roles.capture_cases(pin, level, before_clock)
        priors = []
        for case in cases:
            if loaded_by is None:
                priors.append((case, None))
            priors += [(case, entry) for entry in self.roles.asyncs
                       if entry.forces == case.prior and loaded_by in (None, entry)]
        if not priors:
            raise CrossCheckError(f"{self.cell}: no case of {kind} {pin} {edge} starts from the value "
                                  f"that {loaded_by.pin} stores")
        conditions = []
        for case, entry in priors:
            parts = [f"Q={case.stored}"] if len(cases) > 1 else []
            parts += [f"after {entry.pin}"] if entry is not None and loaded_by is None else []
            name = f"{kind}.{pin}.{edge}.{case.stored}" + ("" if entry is None else f".{entry.pin}")
            offsets = self.offsets(value, case.moves, at_point)
            benches, clock_start, inputs_set = self.limit_benches(name, pin, level, before_clock, case.prior,
                                                                  dict(case.levels), offsets, at_point=at_point,
                                                                  loaded_by=entry)
            watch = clock_start if case.moves else inputs_set
            conditions.append(Condition(", ".join(parts), Expectation(case.stored, case.moves, watch), benches,
                                        self.roles.clock))
        return LimitCheck(f"{kind} {pin} {edge}", point(at_point), value, conditions, self.least)

    def async_check(self, kind, entry):
        release = 1 - entry.active
        edge = "rise" if release else "fall"
        i, j = CONSTRAINT_POINT
        value = self.number("constraints", entry.pin, f"{kind}_rising", edge, i, j)
        case = self.roles.async_case(entry)
        moves = kind == "recovery"
        stored = case.stored if moves else entry.forces
        name = f"{kind}.{entry.pin}.{edge}"
        levels = {**dict(case.levels), entry.pin: entry.active}
        before_clock = kind == "recovery"
        benches, clock_start, inputs_set = self.limit_benches(name, entry.pin, release, before_clock, entry.forces,
                                                              levels, self.offsets(value, moves), asserted=entry)
        watch = clock_start if moves else inputs_set
        condition = Condition("", Expectation(stored, moves, watch), benches, self.roles.clock)
        return LimitCheck(f"{kind} {entry.pin} {edge}", point(CONSTRAINT_POINT), value, [condition], self.least)

    def capture_checks(self, kind, pin):
        """Setup or hold of a data or select pin, for each edge that its table has."""
        table = self.section("constraints", pin, f"{kind}_rising")
        if not isinstance(table, dict) or not table:
            raise CrossCheckError(f"{self.cell}: constraints.{pin}.{kind}_rising has no edges")
        unknown = set(table) - {"rise", "fall"}
        if unknown:
            raise CrossCheckError(f"{self.cell}: constraints.{pin}.{kind}_rising has edges {sorted(unknown)}")
        return [self.capture_check(kind, pin, edge) for edge in ("rise", "fall") if edge in table]

    # Minimum pulse widths

    def pulse_check(self, figure, pin, edge, level, cases):
        """Both widths of one pulse under each case (label, prior, levels, stored, clock level).
        The table keeps the worst case, so every case must pass above it and one fail below."""
        value = self.number("pulse", pin, edge, PULSE_POINT)
        ramp = full_ramp(characterise.CONSTRAINT_SLEWS[PULSE_POINT])
        delta = margin(value, self.least)
        conditions = []
        for label, prior, levels, stored, clock_level in cases:
            benches = {}
            for role, width in (("above", value + delta), ("below", value - delta)):
                suffix = f".{label.replace('=', '')}" if label else ""
                bench = self.prepared(f"pulse.{pin}.{edge}{suffix}.{role}", prior, levels,
                                      clock_high=bool(clock_level))
                at = bench.ready + ramp / 2
                bench.edge(pin, at, ramp, level)
                bench.edge(pin, at + width, ramp, 1 - level)
                bench.stop = at + width + ramp / 2 + self.corner.settle
                if width > 0:
                    bench.marks = {"edges": [(pin, at, bool(level)), (pin, at + width, not level)]}
                benches[role] = bench
            expectation = Expectation(stored, True, at - ramp / 2, pushout=False)
            conditions.append(Condition(label, expectation, benches, pin))
        return LimitCheck(figure, str(PULSE_POINT), value, conditions, self.least)

    def pulse_checks(self):
        clock = self.roles.clock
        stores = [(f"Q={stored}", 1 - stored, self.roles.load_case(stored), stored) for stored in (0, 1)]
        found = [self.pulse_check(f"pulse {clock} high", clock, "rise", 1,
                                  [(label, prior, levels, stored, 0) for label, prior, levels, stored in stores]),
                 self.pulse_check(f"pulse {clock} low", clock, "fall", 0,
                                  [(label, prior, levels, stored, 1) for label, prior, levels, stored in stores])]
        for entry in self.roles.asyncs:
            case = self.roles.async_case(entry)
            edge = "fall" if entry.active == 0 else "rise"
            name = "low" if entry.active == 0 else "high"
            cases = [(f"{clock}={clock_level}", 1 - entry.forces, dict(case.levels), entry.forces, clock_level)
                     for clock_level in (0, 1)]
            found.append(self.pulse_check(f"pulse {entry.pin} {name}", entry.pin, edge, entry.active, cases))
        return found

    # Pin capacitance

    def capacitance_check(self, pin, levels, stored, slew_index=DELAY_POINT[0]):
        """One input rising and then falling at each clock level, with `levels` on the other
        inputs and `stored` held, against the larger charge of the two."""
        value = (self.number("capacitance", pin, 0), self.number("capacitance", pin, 1))
        ramp = full_ramp(characterise.SLEWS[slew_index])
        benches = []
        for clock_level in (0, 1):
            bench = self.prepared(f"capacitance.{pin}.{clock_level}", stored, levels, clock_high=bool(clock_level))
            if levels.get(pin, bench.start[pin]) != 0:
                raise CrossCheckError(f"{self.cell}: {pin} must start low")
            rise = bench.ready + ramp / 2
            fall = rise + ramp + 2 * self.corner.settle
            bench.edge(pin, rise, ramp, 1)
            bench.edge(pin, fall, ramp, 0)
            bench.stop = fall + ramp / 2 + 2 * self.corner.settle
            bench.marks = {"stored": stored,
                           "windows": ((rise - ramp / 2, fall - ramp / 2), (fall - ramp / 2, bench.stop)),
                           "edges": [(pin, rise, True), (pin, fall, False)]}
            benches.append(bench)
        shown_levels = " ".join(f"{name}={level}" for name, level in sorted(levels.items()))
        return CapacitanceCheck(f"capacitance {pin} ({shown_levels})", point((slew_index,)), pin, value, benches)

    # Internal energy of the clock-to-Q rise

    def energy_bench(self, i, j):
        ramp = full_ramp(characterise.SLEWS[i])
        load = characterise.LOADS[j]
        bench = self.prepared(f"energy.{i}.{j}", 0, self.roles.load_case(1), load=load)
        at = bench.ready + ramp / 2
        bench.edge(self.roles.clock, at, ramp, 1)
        bench.stop = at + ramp / 2 + self.settling(load)
        bench.marks = {"window": (at - ramp / 2, bench.stop)}
        return bench

    def energy_checks(self):
        arcs = self.section("arcs")
        found = [index for index, arc in enumerate(arcs) if isinstance(arc, dict)
                 and arc.get("pin") == "Q" and arc.get("related") == self.roles.clock]
        if len(found) != 1:
            raise CrossCheckError(f"{self.cell}: the results hold {len(found)} arcs from {self.roles.clock} to Q")
        checks = []
        for i, j in ENERGY_POINTS:
            value = self.number("arcs", found[0], "rise_power", i, j)
            checks.append(EnergyCheck(f"energy {self.roles.clock}→Q rise", point((i, j)), value,
                                      self.energy_bench(i, j)))
        i, light, heavy = LOAD_SPREAD
        checks.append(LoadCheck(f"load energy {self.roles.clock}→Q rise", f"({i},{heavy})−({i},{light})",
                                self.energy_bench(i, light), self.energy_bench(i, heavy)))
        return checks

    def checks(self, figures):
        """Every check asked for, or the reason that one cannot be built."""
        wanted = []
        for kind in ("setup", "hold"):
            if kind in figures:
                wanted += [(f"{kind} {pin}", self.capture_checks, kind, pin)
                           for pin in self.roles.data + self.roles.selects]
        for kind in ("recovery", "removal"):
            if kind in figures:
                wanted += [(f"{kind} {entry.pin}", self.async_check, kind, entry) for entry in self.roles.asyncs]
        if "pulse" in figures:
            wanted.append(("pulse", self.pulse_checks))
        if "energy" in figures:
            wanted.append(("energy", self.energy_checks))

        found = []
        for label, make, *arguments in wanted:
            try:
                made = make(*arguments)
            except (CrossCheckError, timing.TimingError) as error:
                found.append(Row(self.cell, self.corner.name, label, "-", "-", str(error), "cannot run"))
                continue
            found.extend(made if isinstance(made, list) else [made])
        return found


def point(indices):
    return "(" + ",".join(str(index) for index in indices) + ")"


# Running the checks

def subckt_ports(netlist, cell):
    try:
        return characterise.subckt_ports(netlist, cell)
    except characterise.CharacteriseError as error:
        raise CrossCheckError(str(error)) from None


def load_results(results_dir, corner, cell):
    path = Path(results_dir) / corner.name / f"{cell}.json"
    try:
        results = json.loads(path.read_text())
    except OSError as error:
        raise CrossCheckError(f"the results cannot be read: {error}") from error
    except json.JSONDecodeError as error:
        raise CrossCheckError(f"{path} is not JSON: {error}") from error
    if not isinstance(results, dict):
        raise CrossCheckError(f"{path} does not hold a cell's results")
    return results


def list_cells(results_dir, corner):
    folder = Path(results_dir) / corner.name
    found = sorted(path.stem for path in folder.glob("*.json"))
    if not found:
        raise CrossCheckError(f"there are no results in {folder}")
    return found


def run_all(plans, out, workers):
    """Every bench of every cell in one pool, then each check decided on its waveforms."""
    work = {}
    for cell, corner, netlist, ports, inputs, checks in plans:
        for check in checks:
            if isinstance(check, Row):
                continue
            for bench in check.runs():
                key = (cell, bench.name)
                if key not in work:
                    text = deck(cell, corner, netlist, ports, inputs, bench)
                    folder = Path(out) / "runs" / corner.name / cell / bench.name
                    work[key] = (text, folder, columns(inputs), bench.stop)

    found, failures, cpu = {}, {}, 0.0
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(simulate, *job) for key, job in work.items()}
        for key, future in futures.items():
            try:
                waves, seconds = future.result()
            except CrossCheckError as error:
                failures[key] = str(error)
                continue
            found[key] = waves
            cpu += seconds

    rows = []
    for cell, corner, netlist, ports, inputs, checks in plans:
        for check in checks:
            if isinstance(check, Row):
                rows.append(check)
                continue
            missing = [failures[(cell, bench.name)] for bench in check.runs() if (cell, bench.name) in failures]
            if missing:
                rows.append(Row(cell, corner.name, check.figure, check.point, shown(check), missing[0],
                                "cannot run"))
                continue
            waves = {bench.name: found[(cell, bench.name)] for bench in check.runs()}
            try:
                table, result, verdict = check.decide(waves, corner.vdd)
            except CrossCheckError as error:
                table, result, verdict = shown(check), str(error), "cannot run"
            rows.append(Row(cell, corner.name, check.figure, check.point, table, result, verdict))
    return rows, len(work), cpu


def shown(check):
    value = getattr(check, "value", None)
    if isinstance(value, (int, float)):
        return f"{value:.4f}"
    return "-" if value is None else " ".join(f"{part:.4g}" for part in value)


def report(rows, cpu, wall, runs):
    lines = ["# Cross-check of the characterisation", "",
             "Each row compares one point of a characterised table with a second simulation. "
             "The second simulation uses plain ngspice decks, one transient each, judged in Python. "
             f"A limit agrees when its value plus max({MARGIN_NS} ns, {MARGIN_SHARE:.0%}) passes and "
             "its value less that margin fails. "
             f"An energy agrees within {ENERGY_TOLERANCE:.0%} of the second simulation, "
             "and a load energy within the same share of ΔC·VDD². "
             f"The check ran {runs} transients in {cpu:.0f} s of CPU time and {wall:.0f} s of wall time.", "",
             "| Cell | Corner | Figure | Point | Table value | Second simulation | Verdict |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        cells = [row.cell, row.corner, row.figure, row.point, row.table, row.result, row.verdict]
        lines.append("| " + " | ".join(text.replace("|", "/") for text in cells) + " |")
    return "\n".join(lines) + "\n"


def plan_cell(cell, corner, arguments):
    """The netlist, ports, inputs and checks of one cell, or a row saying why there are none."""
    try:
        results = load_results(arguments.results, corner, cell)
        netlist = (arguments.netlists / f"{cell}.spice").resolve()
        ports = subckt_ports(netlist, cell)
        roles = timing.describe(cell, arguments.cells_file)
        wanted = set(roles.inputs) | {"Q", "Q_N", "VDD", "VSS"}
        if sorted(ports) != sorted(wanted):
            raise CrossCheckError(f"{cell}: the ports {ports} are not the pins {sorted(wanted)}")
    except (CrossCheckError, timing.TimingError) as error:
        return cell, corner, None, None, [], [Row(cell, corner.name, "results", "-", "-", str(error), "cannot run")]
    checks = CellChecks(cell, corner, results, roles).checks(arguments.figures)
    return cell, corner, netlist, ports, list(roles.inputs), checks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13seq.crosscheck")
    parser.add_argument("results", type=Path)
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--cells", nargs="+", default=None)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crosscheck")
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--cells-file", type=Path, default=timing.CELLS_FILE)
    parser.add_argument("--figures", nargs="+", choices=FIGURES, default=list(FIGURES))
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        known = characterise.corners()
    except characterise.CharacteriseError as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 2
    if arguments.corner not in known:
        print(f"crosscheck: unknown corner {arguments.corner}; the corners are {', '.join(known)}", file=sys.stderr)
        return 2
    corner = known[arguments.corner]
    try:
        cells = arguments.cells or list_cells(arguments.results, corner)
        for cell in cells:
            timing.describe(cell, arguments.cells_file)
    except (CrossCheckError, timing.TimingError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 2

    plans = [plan_cell(cell, corner, arguments) for cell in cells]
    workers = max(1, min(arguments.workers, len(os.sched_getaffinity(0))))
    rows, runs, cpu = run_all(plans, arguments.out, workers)
    wall = time.monotonic() - started
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "report.md").write_text(report(rows, cpu, wall, runs))
    for row in rows:
        print(f"crosscheck: {row.line()}")
    broken = [row for row in rows if row.verdict == "cannot run"]
    disagreeing = [row for row in rows if row.verdict == "disagrees"]
    print(f"crosscheck: {len(rows) - len(broken) - len(disagreeing)} agree, {len(disagreeing)} disagree, "
          f"{len(broken)} cannot run; {runs} transients, {cpu:.1f} s of CPU time, {wall:.1f} s of wall time")
    if not rows:
        print("crosscheck: nothing was checked", file=sys.stderr)
        return 2
    for row in disagreeing:
        print(f"crosscheck: disagreement: {row.cell} {row.figure} {row.point}", file=sys.stderr)
    for row in broken:
        print(f"crosscheck: cannot run: {row.cell} {row.figure}: {row.result}", file=sys.stderr)
    if broken:
        return 2
    return 1 if disagreeing else 0


if __name__ == "__main__":
    sys.exit(main())

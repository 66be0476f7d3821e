"""Behavioural Verilog models of the flops, written from a typical-corner Liberty file.

Each model keeps the state variables of the cell's ff group in one always block, which takes
next_state on the rising edge of clocked_on and obeys clear and preset at once, as levels.
Every function is written as a tree of ?: selections, because Verilog merges the two arms of
an unknown selection bit by bit, so an X gives X only where the choices differ. The specify
block takes its delays and limits from fixed entries of the cell's tables.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import expression, libertyfile
from .reference import CONSTRAINT_POINT, DELAY_POINT, PULSE_POINT

PROGRAM = "python -m sg13seq.verilog"


class VerilogError(Exception):
    pass


# Table entries, counted from 0
@dataclass(frozen=True)
class Grid:
    kind: str
    shape: tuple
    entry: tuple


DELAY = Grid("delay", (7, 7), DELAY_POINT)
CONSTRAINT = Grid("constraint", (4, 4), CONSTRAINT_POINT)
PULSE = Grid("pulse width", (1, 4), (0, PULSE_POINT))

TIME_UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
CAPACITANCE_UNITS = {"nf": 1e3, "pf": 1.0, "ff": 1e-3}

# Value of a state variable while clear and preset are both active. We take T as X,
# because a toggle that lasts as long as two levels has no single value.
BOTH_ACTIVE = {"L": "1'b0", "H": "1'b1", "X": "1'bx", "T": "1'bx"}

# Liberty names no value for a missing clear_preset_var1 or var2, so we take X, the
# unknown value.
BOTH_ACTIVE_DEFAULT = "X"

# Yosys and Verilator reject or ignore the notifier, the delayed signals and $width, so
# under either tool the model gets the bare limits and drives the delayed nets itself.
BARE_CHECKS = "SG13SEQ_BARE_TIMING_CHECKS"

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


def number(value):
    text = f"{value:.4f}"
    return "0.0000" if text == "-0.0000" else text


def index_value(value):
    return f"{value:g}"


# Liberty

@dataclass
class Library:
    path: Path
    groups: dict
    templates: dict
    time_scale: float
    capacitance_scale: float
    capacitance_unit: str


def read_library(path):
    path = Path(path)
    try:
        library = libertyfile.parse_library(path)
    except libertyfile.LibertyError as error:
        raise VerilogError(str(error)) from None

    groups = {}
    for group in library.get_groups("cell"):
        name = libertyfile.text_of(group.args[0]) if group.args else None
        if not name:
            raise VerilogError(f"{path} has a cell group with no name")
        groups[name] = group
    if not groups:
        raise VerilogError(f"{path} holds no cells")

    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            if group.args:
                templates[libertyfile.text_of(group.args[0])] = group

    time_scale = time_unit(library, path)
    capacitance_scale, capacitance_unit = load_unit(library, path)
    return Library(path, groups, templates, time_scale, capacitance_scale, capacitance_unit)


def time_unit(library, path):
    values = library.get_attributes("time_unit")
    if not values:
        text = "1ns"
    elif hasattr(values[0], "unit"):
        text = f"{values[0].value}{values[0].unit}"
    else:
        text = libertyfile.text_of(values[0])
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([a-z]+)\s*", text.lower())
    if not match or match[2] not in TIME_UNITS:
        raise VerilogError(f"{path} has the time unit {text!r}, which is not a time")
    return float(match[1]) * TIME_UNITS[match[2]]


def load_unit(library, path):
    values = library.get_attributes("capacitive_load_unit")
    if not values:
        return 1.0, ""
    try:
        scale, unit = values[0]
        unit = libertyfile.text_of(unit).lower()
        return float(libertyfile.text_of(scale)) * CAPACITANCE_UNITS[unit], " pF"
    except (TypeError, ValueError, KeyError):
        raise VerilogError(f"{path} has the capacitive load unit {values[0]!r}, which is not a capacitance") from None


def attribute(group, key, where):
    try:
        return libertyfile.attribute(group, key, where)
    except libertyfile.LibertyError as error:
        raise VerilogError(str(error)) from None


@dataclass
class Table:
    values: list
    index_1: list
    index_2: list


def numbers(text, what):
    try:
        return [float(item) for item in str(libertyfile.text_of(text)).split(",")]
    except ValueError:
        raise VerilogError(f"{what} holds something that is not a number") from None


def table_index(group, key, templates, what):
    found = group.get_attributes(key)
    if not found and group.args:
        template = templates.get(libertyfile.text_of(group.args[0]))
        if template is not None:
            found = template.get_attributes(key)
    if not found:
        return []
    return numbers(found[0][0], f"{key} of {what}")


def read_table(timing, name, grid, templates, where):
    what = f"the {name} table of {where}"
    found = timing.get_groups(name)
    if not found:
        raise VerilogError(f"{where} has no {name} table")
    if len(found) > 1:
        raise VerilogError(f"{where} has {len(found)} {name} tables")
    [group] = found

    rows = [numbers(row, what) for row in (group.get_attributes("values") or [[]])[0]]
    index_1 = table_index(group, "index_1", templates, what)
    index_2 = table_index(group, "index_2", templates, what)
    count, width = grid.shape
    if count == 1:
        expected = {"index_1": width}
    else:
        expected = {"index_1": count, "index_2": width}
    shape = f"{len(rows)}x{max(map(len, rows), default=0)}"
    if len(rows) != count or any(len(row) != width for row in rows):
        raise VerilogError(f"{what} is {shape}, not the {count}x{width} of a {grid.kind} table")
    for key, length in expected.items():
        index = index_1 if key == "index_1" else index_2
        if len(index) != length:
            raise VerilogError(f"{what} has {len(index)} values in {key}, not {length}")
    return Table(rows, index_1, index_2)


# Functions

class Functions:
    """Truth tables over the cell's input pins and state variables, one bit per row."""

    def __init__(self, cell):
        self.names = [*cell.inputs, *cell.variables]
        self.values, self.full = expression.variable_values(len(self.names))
        self.columns = dict(zip(self.names, self.values))
        self.verilog = {pin: f"delayed_{pin}" for pin in cell.inputs}
        self.verilog.update({variable: variable for variable in cell.variables})
        self.trees = {}

    def truth(self, tree):
        return expression.evaluate(tree, self.columns, self.full)

    def cofactors(self, truth, position):
        column = self.values[position]
        shift = 1 << position
        high = truth & column
        high |= high >> shift
        low = truth & ~column & self.full
        low |= (low << shift) & self.full
        return high, low

    def support(self, truth):
        return [name for position, name in enumerate(self.names)
                if len(set(self.cofactors(truth, position))) == 2]

    def literal(self, truth):
        """(name, True) when the function is that name, (name, False) for its complement."""
        for name, column in self.columns.items():
            if truth == column:
                return name, True
            if truth == self.full ^ column:
                return name, False
        return None

    def text(self, truth):
        return self.tree(truth)[1]

    def tree(self, truth):
        """The smallest ?: tree, as (selections, text). Ties go to the earlier name."""
        if truth in self.trees:
            return self.trees[truth]
        if truth == 0:
            result = (0, "1'b0")
        elif truth == self.full:
            result = (0, "1'b1")
        elif literal := self.literal(truth):
            name, positive = literal
            result = (0, self.verilog[name] if positive else f"~{self.verilog[name]}")
        else:
            result = None
            for position, name in enumerate(self.names):
                high, low = self.cofactors(truth, position)
                if high == low:
                    continue
                high_size, high_text = self.tree(high)
                low_size, low_text = self.tree(low)
                size = 1 + high_size + low_size
                if result is None or size < result[0]:
                    result = (size, f"{self.verilog[name]} ? {wrap(high_text)} : {wrap(low_text)}")
        self.trees[truth] = result
        return result


def wrap(text):
    return f"({text})" if "?" in text else text


# Cells

@dataclass
class Arc:
    edge: str
    pin: str
    output: str
    source: str
    rise: float
    fall: float

    def line(self):
        delays = f"({number(self.rise)}, {number(self.fall)})"
        return f"({self.edge} {self.pin} => ({self.output} : {self.source})) = {delays};"


@dataclass
class Check:
    task: str
    reference: tuple
    data: tuple
    limits: tuple

    def arguments(self):
        (reference_edge, reference), (data_edge, data) = self.reference, self.data
        return f"{reference_edge} {reference}, {data_edge} {data}, {number(self.limits[0])}, {number(self.limits[1])}"

    def bare(self):
        return f"{self.task}({self.arguments()});"

    def full(self):
        delayed = f"delayed_{self.reference[1]}, delayed_{self.data[1]}"
        return f"{self.task}({self.arguments()}, notifier, , , {delayed});"


@dataclass
class Width:
    edge: str
    pin: str
    limit: float

    def line(self):
        return f"$width({self.edge} {self.pin}, {number(self.limit)}, 0, notifier);"


@dataclass
class Model:
    name: str
    inputs: list
    outputs: dict
    variables: tuple
    clocked_on: str
    next_state: str
    clear: str = None
    preset: str = None
    both_active: tuple = None
    output_gates: list = field(default_factory=list)
    arcs: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    widths: list = field(default_factory=list)
    conditions: dict = field(default_factory=dict)


def opposite(edge):
    return "negedge" if edge == "posedge" else "posedge"


class CellReader:
    def __init__(self, library, name):
        self.library = library
        self.name = name
        group = library.groups[name]
        try:
            self.cell = libertyfile.liberty_cell(group, library.path)
        except libertyfile.LibertyError as error:
            raise VerilogError(str(error)) from None
        self.pins = {libertyfile.text_of(pin): pin_group
                     for pin_group in group.get_groups("pin") for pin in pin_group.args}
        self.conditions = {}

    def fail(self, problem):
        raise VerilogError(f"{self.name} {problem}")

    def compile(self, text, what):
        try:
            return self.functions.truth(self.cell.compile(text, what))
        except expression.ExpressionError as error:
            raise VerilogError(str(error)) from None

    def single_pin(self, truth, what):
        """The pin and active edge of a function that is one input pin or its complement."""
        literal = self.functions.literal(truth)
        if literal is None or literal[0] not in self.cell.inputs:
            self.fail(f"has a {what} that is not one input pin or its complement, so its edges are unknown")
        pin, positive = literal
        return pin, "posedge" if positive else "negedge"

    def timings(self, pin, related, kinds):
        where = f"pin {pin} of {self.name}"
        found = []
        for timing in self.pins[pin].get_groups("timing"):
            related_pins = (attribute(timing, "related_pin", where) or "").split()
            kind = attribute(timing, "timing_type", where) or "combinational"
            if related in related_pins and kind in kinds:
                found.append((kind, timing))

        # A conditional arc (when, sdf_cond) repeats the plain one for one state of
        # the other pins, so the plain arc is taken wherever there is one.
        plain = [(kind, timing) for kind, timing in found
                 if not timing.get_attributes("when") and not timing.get_attributes("sdf_cond")]
        return plain or found

    def timing(self, pin, related, kind):
        found = self.timings(pin, related, (kind,))
        if not found:
            self.fail(f"has no {kind} timing from {related} on pin {pin}")
        if len(found) > 1:
            self.fail(f"has {len(found)} {kind} timings from {related} on pin {pin}")
        return found[0][1]

    def entry(self, timing, table, grid, where):
        read = read_table(timing, table, grid, self.library.templates, where)
        row, column = grid.entry
        scale = self.library.time_scale
        if grid is DELAY:
            condition = (f"slew {index_value(read.index_1[row] * scale)} ns and load "
                         f"{index_value(read.index_2[column] * self.library.capacitance_scale)}"
                         f"{self.library.capacitance_unit}")
        elif grid is CONSTRAINT:
            constrained, related = index_value(read.index_1[row] * scale), index_value(read.index_2[column] * scale)
            condition = (f"{constrained} ns on both pins" if constrained == related
                         else f"{constrained} ns on the constrained pin and {related} ns on the related pin")
        else:
            condition = f"{index_value(read.index_1[column] * scale)} ns"
        self.conditions.setdefault(grid.kind, {}).setdefault(condition, where)
        if len(self.conditions[grid.kind]) > 1:
            first, second = self.conditions[grid.kind].items()
            self.fail(f"has {grid.kind} tables at different indices, {first[1]} at {first[0]} "
                      f"and {second[1]} at {second[0]}")
        return read.values[row][column] * scale

    def constraint(self, timing, table, kind, pin):
        return self.entry(timing, table, CONSTRAINT, f"the {kind} timing of {pin} on {self.name}")

    def model(self):
        cell = self.cell
        if cell.kind is None:
            self.fail("has no ff group")
        if cell.kind != "ff":
            found = "several sequential groups" if cell.kind == "several" else f"a {cell.kind} group"
            self.fail(f"has {found}, not one ff group")
        if len(cell.variables) != 2:
            self.fail("has an ff group without its two state variables")
        for key in libertyfile.REQUIRED["ff"]:
            if key not in cell.group:
                self.fail(f"has an ff group without {key}")
        self.check_names()
        self.functions = Functions(cell)

        # Function
        clocked_on = self.compile(cell.group["clocked_on"], "clocked_on")
        next_state = self.compile(cell.group["next_state"], "next_state")
        clear = self.compile(cell.group["clear"], "clear") if "clear" in cell.group else None
        preset = self.compile(cell.group["preset"], "preset") if "preset" in cell.group else None
        model = Model(cell.name, cell.inputs, cell.outputs, cell.variables,
                      self.functions.text(clocked_on), self.functions.text(next_state))
        model.clear = None if clear is None else self.functions.text(clear)
        model.preset = None if preset is None else self.functions.text(preset)
        if clear is not None and preset is not None:
            model.both_active = tuple(self.both_active(key, variable)
                                      for key, variable in zip(libertyfile.PRESET_VARIABLES, cell.variables))
        for output, function in cell.outputs.items():
            if function is None:
                self.fail(f"has no function on output {output}")
            model.output_gates.append((output, self.compile(function, f"output {output}")))

        # Timing
        clock, clock_edge = self.single_pin(clocked_on, "clocked_on")
        data = [pin for pin in self.functions.support(next_state) if pin in cell.inputs]
        if not data:
            self.fail("has a next_state that reads no input pin")
        asynchronous = [self.single_pin(truth, what) for truth, what in ((clear, "clear"), (preset, "preset"))
                        if truth is not None]
        asynchronous.sort(key=lambda found: cell.inputs.index(found[0]))
        self.read_arcs(model, clock, clock_edge, data[0], asynchronous)
        self.read_checks(model, clock, clock_edge, data, asynchronous)
        model.conditions = {kind: next(iter(found)) for kind, found in self.conditions.items()}
        return model

    def check_names(self):
        taken = {"notifier", "sampled", "clocked_on", "next_state", "clear", "preset",
                 "clocked_on_seen", "notifier_seen"}
        names = [*self.cell.inputs, *self.cell.outputs, *self.cell.variables]
        for name in names:
            if not IDENTIFIER.match(name) or name in taken or name.startswith("delayed_"):
                self.fail(f"has the pin or state variable {name!r}, which the model can't use as a Verilog name")
        if len(set(names)) != len(names):
            self.fail("has two pins or state variables of one name")

    def both_active(self, key, variable):
        value = self.cell.group.get(key) or BOTH_ACTIVE_DEFAULT
        if value == "N":
            return variable
        if value not in BOTH_ACTIVE:
            self.fail(f"has {key} {value!r}, which is none of {', '.join(libertyfile.PRESET_VALUES)}")
        return BOTH_ACTIVE[value]

    def read_arcs(self, model, clock, clock_edge, source, asynchronous):
        edge_type = "rising_edge" if clock_edge == "posedge" else "falling_edge"
        for output in model.outputs:
            where = f"the {edge_type} timing from {clock} on pin {output} of {self.name}"
            timing = self.timing(output, clock, edge_type)
            rise = self.entry(timing, "cell_rise", DELAY, where)
            fall = self.entry(timing, "cell_fall", DELAY, where)
            model.arcs.append(Arc(clock_edge, clock, output, source, rise, fall))

            for pin, active in asynchronous:
                found = self.timings(output, pin, ("preset", "clear"))
                if not found:
                    self.fail(f"has no preset or clear timing from {pin} on pin {output}")
                for kind, timing in found:
                    where = f"the {kind} timing from {pin} on pin {output} of {self.name}"
                    delay = self.entry(timing, "cell_rise" if kind == "preset" else "cell_fall", DELAY, where)
                    edge = self.arc_edge(kind, attribute(timing, "timing_sense", where), active, where)
                    level = "1'b1" if kind == "preset" else "1'b0"
                    model.arcs.append(Arc(edge, pin, output, level, delay, delay))

    def arc_edge(self, kind, sense, active, where):
        """A preset arc raises its output and a clear arc lowers it, so the unateness gives the pin's edge.
        Without a timing_sense the arc is taken to start where the pin becomes active."""
        if sense is None:
            return active
        if sense not in ("positive_unate", "negative_unate"):
            raise VerilogError(f"{where} has timing_sense {sense}, so the edge that causes it is unknown")
        rises = kind == "preset"
        return "posedge" if rises == (sense == "positive_unate") else "negedge"

    def read_checks(self, model, clock, clock_edge, data, asynchronous):
        suffix = "rising" if clock_edge == "posedge" else "falling"
        for pin in data:
            setup = self.timing(pin, clock, f"setup_{suffix}")
            hold = self.timing(pin, clock, f"hold_{suffix}")
            for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                limits = tuple(self.constraint(timing, table, f"{kind}_{suffix}", pin)
                               for kind, timing in (("setup", setup), ("hold", hold)))
                model.checks.append(Check("$setuphold", (clock_edge, clock), (edge, pin), limits))

        for pin, active in asynchronous:
            release = opposite(active)
            table = "rise_constraint" if release == "posedge" else "fall_constraint"
            recovery = self.timing(pin, clock, f"recovery_{suffix}")
            removal = self.timing(pin, clock, f"removal_{suffix}")
            limits = tuple(self.constraint(timing, table, f"{kind}_{suffix}", pin)
                           for kind, timing in (("recovery", recovery), ("removal", removal)))
            model.checks.append(Check("$recrem", (release, pin), (clock_edge, clock), limits))

        pulses = [(clock, "posedge"), (clock, "negedge")] + asynchronous
        for pin, edge in pulses:
            timing = self.timing(pin, pin, "min_pulse_width")
            table = "rise_constraint" if edge == "posedge" else "fall_constraint"
            limit = self.entry(timing, table, PULSE, f"the min_pulse_width timing of {pin} on {self.name}")
            model.widths.append(Width(edge, pin, limit))


# Verilog

def state_update(model, variable, both_active, cleared, preset):
    """The level-sensitive override of one state variable by clear and preset."""
    if model.clear and model.preset:
        return (f"{variable} = clear ? (preset ? {both_active} : {cleared}) : "
                f"(preset ? {preset} : {variable});")
    if model.clear:
        return f"{variable} = clear ? {cleared} : {variable};"
    if model.preset:
        return f"{variable} = preset ? {preset} : {variable};"
    return None


def output_gate(functions, output, truth):
    literal = functions.literal(truth)
    if literal:
        name, positive = literal
        return f"{'buf' if positive else 'not'} ({output}, {functions.verilog[name]});"
    return f"assign {output} = {functions.text(truth)};"


def header(model, source):
    conditions = model.conditions
    return (f"// Generated by {PROGRAM} from {source}; delays at {conditions['delay']}, "
            f"constraints at {conditions['constraint']}, pulse widths at {conditions['pulse width']}")


def text(model, functions, source):
    direct, delayed = model.variables
    events = ["clocked_on"] + [name for name in ("clear", "preset") if getattr(model, name)] + ["notifier"]
    inputs = model.inputs
    both = model.both_active or (None, None)
    lines = [
        header(model, source),
        f"// {model.name}, behavioural: an X on the clock or any other input gives X only where the outcomes differ",
        "`timescale 1ns/1ps",
        "`celldefine",
        "// Yosys and Verilator take no notifier, delayed signal or $width, so they get the bare limits",
        "`ifdef YOSYS",
        f"`define {BARE_CHECKS}",
        "`elsif VERILATOR",
        f"`define {BARE_CHECKS}",
        "`endif",
        f"module {model.name} ({', '.join([*model.outputs, *inputs])});",
        f"  output {', '.join(model.outputs)};",
        f"  input {', '.join(inputs)};",
        "",
        "  /* verilator lint_off UNDRIVEN */",
        "  reg notifier;",
        "  /* verilator lint_on UNDRIVEN */",
        f"  wire {', '.join(f'delayed_{pin}' for pin in inputs)};",
        "",
        "  // State",
        f"  reg {direct}, {delayed};",
        "  reg sampled, clocked_on_seen, notifier_seen;",
        f"  wire clocked_on = {model.clocked_on};",
        f"  wire next_state = {model.next_state};",
    ]
    for name in ("clear", "preset"):
        if getattr(model, name):
            lines.append(f"  wire {name} = {getattr(model, name)};")
    lines += [
        "",
        f"  always @({' or '.join(events)}) begin",
        "    sampled = next_state;",
        "    if (notifier !== notifier_seen) begin",
        f"      {direct} = 1'bx;",
        f"      {delayed} = 1'bx;",
        "    end else if (clocked_on_seen === 1'b0 && clocked_on === 1'b1) begin",
        f"      {direct} = sampled;",
        f"      {delayed} = ~sampled;",
        "    end else if (clocked_on_seen === 1'b0 && clocked_on !== 1'b0 ||",
        "                 clocked_on_seen !== 1'b1 && clocked_on === 1'b1) begin",
        f"      if ({direct} !== sampled) {direct} = 1'bx;",
        f"      if ({delayed} !== ~sampled) {delayed} = 1'bx;",
        "    end",
    ]
    for variable, both_active, cleared, preset in ((direct, both[0], "1'b0", "1'b1"),
                                                   (delayed, both[1], "1'b1", "1'b0")):
        update = state_update(model, variable, both_active, cleared, preset)
        if update:
            lines.append(f"    {update}")
    lines += [
        "    clocked_on_seen = clocked_on;",
        "    notifier_seen = notifier;",
        "  end",
        "",
    ]
    lines += [f"  {output_gate(functions, output, truth)}" for output, truth in model.output_gates]
    lines += [
        "",
        "  // Timing",
        f"`ifdef {BARE_CHECKS}",
        *[f"  assign delayed_{pin} = {pin};" for pin in inputs],
        "`endif",
        "  /* verilator lint_off SPECIFYIGN */",
        "  specify",
        *[f"    {arc.line()}" for arc in model.arcs],
        f"`ifdef {BARE_CHECKS}",
        *[f"    {check.bare()}" for check in model.checks],
        "`else",
        *[f"    {check.full()}" for check in model.checks],
        *[f"    {width.line()}" for width in model.widths],
        "`endif",
        "  endspecify",
        "  /* verilator lint_on SPECIFYIGN */",
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


def shown_path(path):
    """The Liberty path as the header gives it, free of this machine's folders where possible."""
    path = Path(path)
    resolved = path.resolve()
    try:
        return resolved.relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        pass
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root:
        try:
            return f"$PDK_ROOT/{resolved.relative_to(Path(pdk_root).resolve()).as_posix()}"
        except ValueError:
            pass
    return path.as_posix()


def generate(library, name):
    reader = CellReader(library, name)
    model = reader.model()
    return text(model, reader.functions, shown_path(library.path))


def write(library_path, folder, names=None):
    library = read_library(library_path)
    names = list(names or library.groups)
    for name in names:
        if name not in library.groups:
            raise VerilogError(f"unknown cell {name}, {library.path} does not hold it")
    models = {name: generate(library, name) for name in names}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, model in models.items():
        target = folder / f"{name}.v"
        target.write_text(model)
        written.append(target)
    return written


# Command line

class Arguments(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"verilog: {message}\n")


def main(argv=None):
    parser = Arguments(prog=PROGRAM, description="Write a behavioural Verilog model of each flop of a Liberty file.")
    parser.add_argument("liberty", type=Path, help="typical-corner Liberty file")
    parser.add_argument("folder", type=Path, help="folder for the CELL.v files")
    parser.add_argument("cells", nargs="*", help="cells to write (default all)")
    arguments = parser.parse_args(argv)

    try:
        written = write(arguments.liberty, arguments.folder, arguments.cells)
    except VerilogError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 2
    for target in written:
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

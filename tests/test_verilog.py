"""The Verilog models, on small Liberty cases of our own and on the kit's sg13g2_dfrbp_1."""

import itertools
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from sg13seq import expression, libertyfile, verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verilog"
FLOPS = CASES / "flops.lib"
TYPICAL_LIBERTY = ROOT / "lib" / "sg13seq_typ_1p20V_25C.lib"
COMMITTED_MODELS = ROOT / "verilog"
KIT_CELL = "sg13g2_dfrbp_1"

FLOP_CELLS = ["sg13seq_dfsbp_1", "sg13seq_edfrbp_1", "sg13seq_sdfsbp_1", "sg13seq_dfbbp_1",
              "test_dfbbp_unset", "test_dfnr_1"]

PATH_LINE = re.compile(r"\((posedge|negedge) (\w+) => \((\w+) : ([\w']+)\)\) = \((-?[\d.]+), (-?[\d.]+)\);")
CHECK_LINE = re.compile(r"\$(setuphold|recrem)\((posedge|negedge) (\w+), (posedge|negedge) (\w+), "
                        r"(-?[\d.]+), (-?[\d.]+), notifier, , , delayed_(\w+), delayed_(\w+)\);")
BARE_LINE = re.compile(r"\$(setuphold|recrem)\((posedge|negedge) (\w+), (posedge|negedge) (\w+), "
                       r"(-?[\d.]+), (-?[\d.]+)\);")
WIDTH_LINE = re.compile(r"\$width\((posedge|negedge) (\w+), (-?[\d.]+), 0, notifier\);")


@pytest.fixture(scope="module")
def library():
    return verilog.read_library(FLOPS)


@pytest.fixture(scope="module")
def models(library):
    return {name: verilog.generate(library, name) for name in FLOP_CELLS}


@pytest.fixture(scope="module")
def model_files(models, tmp_path_factory):
    folder = tmp_path_factory.mktemp("models")
    for name, text in models.items():
        (folder / f"{name}.v").write_text(text)
    return folder


# The kit's Liberty takes about a second to parse, so it is read once. A missing kit
# or PDK_ROOT fails here.
@pytest.fixture(scope="module")
def kit():
    return verilog.read_library(libertyfile.kit_liberty())


@pytest.fixture(scope="module")
def kit_model(kit, tmp_path_factory):
    path = tmp_path_factory.mktemp("kit") / f"{KIT_CELL}.v"
    path.write_text(verilog.generate(kit, KIT_CELL))
    return path


# Reference flop, from the Liberty functions alone

def settle(tree, values):
    """A function of 0, 1 and 'x': the value shared by every way of reading the unknowns, else 'x'."""
    unknown = [name for name, value in values.items() if value == "x"]
    results = set()
    for bits in itertools.product((0, 1), repeat=len(unknown)):
        results.add(expression.evaluate(tree, {**values, **dict(zip(unknown, bits))}, 1))
    return results.pop() if len(results) == 1 else "x"


def merge(first, second):
    return first if first == second else "x"


class Reference:
    """A Liberty ff taken one input change at a time, with 'x' for an unknown value."""

    def __init__(self, cell):
        names = [*cell.inputs, *cell.variables]
        self.variables = cell.variables
        self.trees = {key: expression.parse_expression(cell.group[key], names)
                      for key in ("clocked_on", "next_state", "clear", "preset") if key in cell.group}
        self.outputs = {pin: expression.parse_expression(function, names) for pin, function in cell.outputs.items()}
        self.both_active = [cell.group.get(key, "X") for key in libertyfile.PRESET_VARIABLES]
        self.state = dict.fromkeys(cell.variables, "x")
        self.inputs = dict.fromkeys(cell.inputs, "x")

    def value(self, key, inputs):
        if key not in self.trees:
            return 0
        return settle(self.trees[key], {**inputs, **self.state})

    def forced(self, clear, preset):
        direct, inverse = (self.state[variable] for variable in self.variables)
        if clear and preset:
            values = {"L": 0, "H": 1, "T": "x", "X": "x"}
            return tuple(values.get(setting, current) for setting, current
                         in zip(self.both_active, (direct, inverse)))
        if clear:
            return 0, 1
        if preset:
            return 1, 0
        return direct, inverse

    def step(self, changes):
        inputs = {**self.inputs, **changes}
        before, after = self.value("clocked_on", self.inputs), self.value("clocked_on", inputs)
        if before != after and (before == 0 or after == 1):
            sampled = self.value("next_state", self.inputs)
            inverse = "x" if sampled == "x" else 1 - sampled
            certain = before == 0 and after == 1
            for variable, value in zip(self.variables, (sampled, inverse)):
                self.state[variable] = value if certain else merge(self.state[variable], value)

        clear, preset = self.value("clear", inputs), self.value("preset", inputs)
        outcomes = [self.forced(one, other)
                    for one in ((0, 1) if clear == "x" else (clear,))
                    for other in ((0, 1) if preset == "x" else (preset,))]
        for position, variable in enumerate(self.variables):
            values = {outcome[position] for outcome in outcomes}
            self.state[variable] = values.pop() if len(values) == 1 else "x"
        self.inputs = inputs
        return " ".join(str(settle(tree, {**inputs, **self.state})) for tree in self.outputs.values())


# Icarus

def simulate(folder, model, cell, steps, options=(), probe=""):
    """Apply each step's pin values, print the outputs 1 ps later and wait 1 ns."""
    outputs, inputs = list(cell.outputs), cell.inputs
    connections = ", ".join(f".{pin}({pin})" for pin in [*outputs, *inputs])
    lines = ["`timescale 1ns/1ps", "module bench;", f"  reg {', '.join(inputs)};",
             f"  wire {', '.join(outputs)};", f"  {cell.name} dut ({connections});", probe, "  initial begin"]
    for step in steps:
        changes = " ".join(f"{pin} = 1'b{value};" for pin, value in step.items())
        formats = " ".join(["%b"] * len(outputs))
        lines.append(f'    {changes} #0.001 $display("{formats}", {", ".join(outputs)}); #1;')
    lines += ["    $finish;", "  end", "endmodule"]
    bench = folder / f"bench_{cell.name}.v"
    bench.write_text("\n".join(lines) + "\n")
    program = folder / f"bench_{cell.name}.vvp"
    subprocess.run(["iverilog", "-g2005", *options, "-o", program, bench, model], check=True,
                   capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", program], check=True, capture_output=True, text=True)
    return [line for line in result.stdout.splitlines() if "$finish" not in line]


def flop(library, name):
    return verilog.CellReader(library, name).cell


def random_steps(cell, count, seed):
    generator = random.Random(seed)
    [clock_pin] = [pin for pin in cell.inputs if pin in re.findall(r"\w+", cell.group["clocked_on"])]
    others = [pin for pin in cell.inputs if pin != clock_pin]
    level = {pin: generator.choice("01") for pin in cell.inputs}
    steps = [dict(level)]
    for _ in range(count):
        if generator.random() < 0.4:
            pin = clock_pin
            level[pin] = "1" if level[pin] == "0" else "0"
        else:
            pin = generator.choice(others)
            level[pin] = generator.choice("01")
        steps.append({pin: level[pin]})
    return steps


@pytest.mark.parametrize("name", FLOP_CELLS)
def test_model_follows_its_function(name, library, model_files):
    cell = flop(library, name)
    steps = random_steps(cell, 300, seed=name)
    reference = Reference(cell)
    expected = [reference.step({pin: int(value) for pin, value in step.items()}) for step in steps]
    assert simulate(model_files, model_files / f"{name}.v", cell, steps) == expected


def test_set_acts_without_a_clock(library, model_files):
    cell = flop(library, "sg13seq_dfsbp_1")
    steps = [
        {"CLK": "0", "D": "0", "SET_B": "1"},
        {"CLK": "1"}, {"CLK": "0"},
        {"SET_B": "0"},
        {"SET_B": "1"},
        {"SET_B": "0"}, {"CLK": "1"}, {"CLK": "0"},
        {"SET_B": "1"}, {"CLK": "1"},
    ]
    expected = ["x x", "0 1", "0 1", "1 0", "1 0", "1 0", "1 0", "1 0", "1 0", "0 1"]
    assert simulate(model_files, model_files / "sg13seq_dfsbp_1.v", cell, steps) == expected


def test_unknown_select_clock_and_clear(library, model_files):
    cell = flop(library, "sg13seq_edfrbp_1")
    steps = [
        {"CLK": "0", "D": "1", "E": "1", "RESET_B": "1"}, {"CLK": "1"}, {"CLK": "0"},
        {"E": "x"}, {"CLK": "1"}, {"CLK": "0"},
        {"D": "0"}, {"CLK": "1"}, {"CLK": "0"},
        {"E": "1"}, {"CLK": "1"}, {"CLK": "0"},
        {"CLK": "x"}, {"CLK": "0"},
        {"D": "1"}, {"CLK": "x"},
        {"CLK": "0"}, {"RESET_B": "0"}, {"RESET_B": "x"},
        {"CLK": "1"}, {"CLK": "0"},
    ]
    expected = [
        "x x", "1 0", "1 0",
        "1 0", "1 0", "1 0",
        "1 0", "x x", "x x",
        "x x", "0 1", "0 1",
        "0 1", "0 1",
        "0 1", "x x",
        "x x", "0 1", "0 1",
        "x x", "x x",
    ]
    assert simulate(model_files, model_files / "sg13seq_edfrbp_1.v", cell, steps) == expected


@pytest.mark.parametrize("name, both, clear_released, preset_released", [
    ("sg13seq_dfbbp_1", "1 0", "1 0", "0 1"),
    ("test_dfbbp_unset", "x x", "1 0", "0 1"),
])
def test_clear_and_preset_together(name, both, clear_released, preset_released, library, model_files):
    cell = flop(library, name)
    steps = [
        {"CLK": "0", "D": "0", "RESET_B": "0", "SET_B": "0"}, {"RESET_B": "1"},
        {"RESET_B": "0"}, {"SET_B": "1"},
    ]
    expected = [both, clear_released, both, preset_released]
    assert simulate(model_files, model_files / f"{name}.v", cell, steps) == expected


# Specify

def tables(library, cell, pin, related, kind):
    """The tables of one timing group, read by liberty-parser's own array reader."""
    group = library.groups[cell].get_group("pin", pin)
    for timing in group.get_groups("timing"):
        if timing["related_pin"] == related and timing["timing_type"] == kind:
            return {table.group_name: table.get_array("values") for table in timing.groups}
    raise AssertionError(f"no {kind} timing from {related} on {pin} of {cell}")


def located(array, text):
    """Every entry of a table that prints as `text`."""
    return [entry for entry in itertools.product(*map(range, array.shape))
            if verilog.number(float(array[entry])) == text]


def check_specify(model, library, name):
    """Each specify value against the one table entry that must give it, and no other."""
    ff = flop(library, name).group
    clock_edge = "negedge" if ff["clocked_on"].startswith("!") else "posedge"
    suffix = "rising" if clock_edge == "posedge" else "falling"
    counts = {"path": 0, "check": 0, "width": 0}
    for line in model.splitlines():
        line = line.strip()
        if match := PATH_LINE.fullmatch(line):
            edge, pin, output, source, rise, fall = match.groups()
            if source in ("1'b0", "1'b1"):
                kind = "preset" if source == "1'b1" else "clear"
                found = tables(library, name, output, pin, kind)
                table = found["cell_rise" if kind == "preset" else "cell_fall"]
                assert rise == fall
                assert located(table, rise) == [(3, 3)]
            else:
                assert edge == clock_edge
                found = tables(library, name, output, pin, f"{suffix}_edge")
                assert located(found["cell_rise"], rise) == [(3, 3)]
                assert located(found["cell_fall"], fall) == [(3, 3)]
            counts["path"] += 1
        elif match := CHECK_LINE.fullmatch(line):
            task, reference_edge, reference, data_edge, data, first, second, delayed_reference, delayed_data = \
                match.groups()
            assert (delayed_reference, delayed_data) == (reference, data)
            if task == "setuphold":
                pin, kinds, edge = data, ("setup", "hold"), data_edge
            else:
                pin, kinds, edge = reference, ("recovery", "removal"), reference_edge
            constraint = "rise_constraint" if edge == "posedge" else "fall_constraint"
            for kind, text in zip(kinds, (first, second)):
                table = tables(library, name, pin, reference if task == "setuphold" else data,
                               f"{kind}_{suffix}")[constraint]
                assert located(table, text) == [(1, 1)]
            counts["check"] += 1
        elif match := WIDTH_LINE.fullmatch(line):
            edge, pin, limit = match.groups()
            table = tables(library, name, pin, pin, "min_pulse_width")
            assert located(table["rise_constraint" if edge == "posedge" else "fall_constraint"], limit) == [(0, 1)]
            counts["width"] += 1
    return counts


@pytest.mark.parametrize("name", FLOP_CELLS)
def test_specify_values_are_the_stated_entries(name, library, models):
    counts = check_specify(models[name], library, name)
    cell = flop(library, name)
    asynchronous = ("clear" in cell.group) + ("preset" in cell.group)
    data = {"sg13seq_edfrbp_1": 2, "sg13seq_sdfsbp_1": 3}.get(name, 1)
    assert counts == {"path": 2 * (1 + asynchronous), "check": 2 * data + asynchronous, "width": 2 + asynchronous}


def test_bare_checks_repeat_the_full_ones(models):
    for text in models.values():
        full = [match.groups()[:7] for match in CHECK_LINE.finditer(text)]
        assert full and [match.groups() for match in BARE_LINE.finditer(text)] == full


def test_header_names_generator_and_entries(models):
    source = verilog.shown_path(FLOPS)
    for name, text in models.items():
        lines = text.splitlines()
        assert lines[0] == (f"// Generated by python -m sg13seq.verilog from {source}; delays at slew 0.3294 ns "
                            "and load 0.0648 pF, constraints at 0.51636 ns on both pins, pulse widths at 0.51636 ns")
        assert lines[2:4] == ["`timescale 1ns/1ps", "`celldefine"]


def test_ports_outputs_first_then_liberty_inputs(models):
    assert "module sg13seq_sdfsbp_1 (Q, Q_N, CLK, D, SCD, SCE, SET_B);" in models["sg13seq_sdfsbp_1"]
    assert "module test_dfnr_1 (Q, Q_N, CLK_N, D, CLR);" in models["test_dfnr_1"]


def test_negative_hold_is_written_and_icarus_times_it(library, models, model_files):
    setup = tables(library, "sg13seq_dfsbp_1", "D", "CLK", "setup_rising")["rise_constraint"][1, 1]
    hold = tables(library, "sg13seq_dfsbp_1", "D", "CLK", "hold_rising")["rise_constraint"][1, 1]
    assert hold < 0
    line = (f"$setuphold(posedge CLK, posedge D, {verilog.number(setup)}, {verilog.number(hold)}, "
            "notifier, , , delayed_CLK, delayed_D);")
    assert line in models["sg13seq_dfsbp_1"]

    # With -gspecify, Icarus accepts the negative limit and puts the path delay on Q.
    cell = flop(library, "sg13seq_dfsbp_1")
    probe = '  always @(Q) $display("Q %.3f", $realtime);'
    steps = [{"CLK": "0", "D": "1", "SET_B": "1"}, {"CLK": "1"}]
    lines = simulate(model_files, model_files / "sg13seq_dfsbp_1.v", cell, steps, ("-gspecify",), probe)
    rise = tables(library, "sg13seq_dfsbp_1", "Q", "CLK", "rising_edge")["cell_rise"][3, 3]
    [change] = [float(line.split()[1]) for line in lines if line.startswith("Q ")]
    assert change == pytest.approx(1.0 + rise, abs=0.001)


# Readers

def test_yosys_reads_the_models(model_files, models):
    files = [model_files / f"{name}.v" for name in sorted(models)]
    checks = [f"select -assert-count {text.count(' => (')} {name}/t:$specify3; "
              f"select -assert-count {len(BARE_LINE.findall(text))} {name}/t:$specrule"
              for name, text in sorted(models.items())]
    script = f"read_verilog -specify {' '.join(map(str, files))}; {'; '.join(checks)}"
    subprocess.run(["yosys", "-q", "-p", script], check=True, capture_output=True, text=True)


def test_verilator_lint_is_clean(model_files, models):
    files = [model_files / f"{name}.v" for name in sorted(models)]
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-MULTITOP", *files],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# Committed models

def regenerate(tmp_path, monkeypatch, text):
    """Models written from Liberty text at the path that the build writes the typical Liberty to,
    because each model's header names that path."""
    source = Path("build") / "lib" / TYPICAL_LIBERTY.name
    (tmp_path / source).parent.mkdir(parents=True)
    (tmp_path / source).write_text(text)
    monkeypatch.chdir(tmp_path)
    return {path.stem: path.read_text() for path in verilog.write(source, tmp_path / "models")}


def committed_models():
    return {path.stem: path.read_text() for path in sorted(COMMITTED_MODELS.glob("*.v"))}


def test_committed_models_are_rebuilt_byte_identical(tmp_path, monkeypatch):
    committed = committed_models()
    assert len(committed) == 3
    assert regenerate(tmp_path, monkeypatch, TYPICAL_LIBERTY.read_text()) == committed


def test_changed_delay_changes_the_rebuild(tmp_path, monkeypatch):
    row = "0.32386, 0.41696, 0.46769, 0.54885,"
    text = TYPICAL_LIBERTY.read_text()
    assert text.count(row) == 1
    rebuilt = regenerate(tmp_path, monkeypatch, text.replace(row, row.replace("0.54885", "0.64885")))
    committed = committed_models()
    changed = [name for name in committed if rebuilt[name] != committed[name]]
    assert len(changed) == 1


# Errors

def edited(tmp_path, change):
    """The case library with one change made by liberty-parser, written again."""
    library = parse_liberty(FLOPS.read_text())
    change(library)
    path = tmp_path / f"{change.__name__}.lib"
    path.write_text(str(library))
    return path


def set_flop(library):
    return library.get_group("cell", "sg13seq_dfsbp_1")


def without_hold(library):
    pin = set_flop(library).get_group("pin", "D")
    pin.groups = [group for group in pin.groups if group.get("timing_type") != "hold_rising"]


def without_low_pulse(library):
    timing = set_flop(library).get_group("pin", "CLK").get_group("timing")
    timing.groups = [group for group in timing.groups if group.group_name != "fall_constraint"]


def short_delay_table(library):
    table = set_flop(library).get_group("pin", "Q").get_groups("timing")[0].get_group("cell_fall")
    table.set_array("values", table.get_array("values")[:6])


def in_picoseconds(library):
    library["time_unit"] = "1ps"


def without_sense(library):
    for pin in set_flop(library).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if timing["timing_type"] in ("preset", "clear"):
                timing.attributes = [item for item in timing.attributes if item.name != "timing_sense"]


ERRORS = {
    "missing file": (lambda folder: folder / "absent.lib", "no Liberty file at"),
    "no ff group": (lambda folder: CASES / "no_ff.lib", "test_buf_1 has no ff group"),
    "bad expression": (lambda folder: CASES / "bad_expression.lib", "next_state: unexpected '&'"),
    "missing timing": (lambda folder: edited(folder, without_hold), "has no hold_rising timing from CLK on pin D"),
    "missing table": (lambda folder: edited(folder, without_low_pulse),
                      "the min_pulse_width timing of CLK on sg13seq_dfsbp_1 has no fall_constraint table"),
    "wrong shape": (lambda folder: edited(folder, short_delay_table), "is 6x7, not the 7x7 of a delay table"),
}


@pytest.mark.parametrize("case", ERRORS)
def test_errors_exit_2_with_one_line(case, tmp_path, run_main):
    source, message = ERRORS[case]
    path = source(tmp_path)
    out_folder = tmp_path / "out"
    status, out, err = run_main(verilog.main, path, out_folder)
    assert status == 2
    assert out == ""
    assert err.startswith("verilog: ") and err.count("\n") == 1
    assert message in err
    assert not out_folder.exists()


def test_unknown_cell_name_fails(tmp_path, run_main):
    status, out, err = run_main(verilog.main, FLOPS, tmp_path, "sg13seq_nothing_1")
    assert (status, out) == (2, "")
    assert err == f"verilog: unknown cell sg13seq_nothing_1, {FLOPS} does not hold it\n"


def test_command_line_writes_named_cells(tmp_path, run_main):
    status, out, err = run_main(verilog.main, FLOPS, tmp_path, "sg13seq_dfsbp_1", "test_dfnr_1")
    assert status == 0 and err == ""
    assert sorted(path.name for path in tmp_path.iterdir()) == ["sg13seq_dfsbp_1.v", "test_dfnr_1.v"]


def test_time_unit_is_scaled_to_ns(tmp_path, library, models):
    scaled = verilog.generate(verilog.read_library(edited(tmp_path, in_picoseconds)), "sg13seq_dfsbp_1")
    rise = tables(library, "sg13seq_dfsbp_1", "Q", "CLK", "rising_edge")["cell_rise"][3, 3]
    assert f"(posedge CLK => (Q : D)) = ({verilog.number(rise / 1000)}, " in scaled
    assert "delays at slew 0.0003294 ns and load 0.0648 pF" in scaled


def test_asynchronous_arc_without_sense_starts_where_the_pin_acts(tmp_path, models):
    plain = verilog.generate(verilog.read_library(edited(tmp_path, without_sense)), "sg13seq_dfsbp_1")
    section = (tmp_path / "without_sense.lib").read_text().split("cell (sg13seq_edfrbp_1)")[0]
    assert set(re.findall(r"timing_sense : (\w+)", section)) == {"non_unate"}
    assert plain.splitlines()[1:] == models["sg13seq_dfsbp_1"].splitlines()[1:]


def test_module_entry_point():
    result = subprocess.run([sys.executable, "-m", "sg13seq.verilog", "absent.lib", "out"],
                            cwd=ROOT, capture_output=True, text=True)
    assert (result.returncode, result.stderr) == (2, "verilog: no Liberty file at absent.lib\n")


# Kit

def test_kit_dfrbp(kit, kit_model, tmp_path):
    text = kit_model.read_text()
    assert text.startswith("// Generated by python -m sg13seq.verilog from $PDK_ROOT/ihp-sg13g2/libs.ref/"
                           "sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; delays at slew 0.3294 ns")
    assert f"module {KIT_CELL} (Q, Q_N, CLK, D, RESET_B);" in text
    assert check_specify(text, kit, KIT_CELL) == {"path": 4, "check": 3, "width": 3}

    cell = flop(kit, KIT_CELL)
    steps = [{"CLK": "0", "D": "1", "RESET_B": "1"}, {"CLK": "1"}, {"CLK": "0"}, {"RESET_B": "0"},
             {"CLK": "1"}, {"RESET_B": "1"}, {"CLK": "0"}, {"CLK": "1"}]
    expected = ["x x", "1 0", "1 0", "0 1", "0 1", "0 1", "0 1", "1 0"]
    assert simulate(tmp_path, kit_model, cell, steps) == expected

    subprocess.run(["yosys", "-q", "-p", f"read_verilog -specify {kit_model}; select -assert-count 4 t:$specify3; "
                    "select -assert-count 3 t:$specrule"], check=True, capture_output=True, text=True)
    subprocess.run(["verilator", "--lint-only", "-Wall", kit_model], check=True, capture_output=True, text=True)

"""Logic levels of a cell's nets, from its transistor netlist alone.

We read one subcircuit of a CDL file and apply steps of input levels one after another.
Every net carries 0, 1 or None (undetermined). A net takes the levels of the supplies and
input pins that it reaches through conducting devices, becomes None when it reaches both,
and keeps its charge when it reaches none. The nets are settled in groups joined by
device channels, each group after the groups that drive its gates, and passes repeat
until no level changes.
"""

from dataclasses import dataclass
from pathlib import Path

import networkx as nx

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# Our flops settle in three passes, so only an oscillation gets near this.
PASS_LIMIT = 100


class SwitchLevelError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Circuit:
    name: str
    pins: list[str]
    inputs: set[str]
    supplies: dict[str, int]
    devices: list[Device]

    def __post_init__(self):
        nets = dict.fromkeys(self.pins)
        for device in self.devices:
            nets.update(dict.fromkeys((device.drain, device.gate, device.source, device.bulk)))
        self.nets = list(nets)


# Netlist reading

def logical_lines(path):
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise SwitchLevelError(f"{path}:{number}: a continuation line opens the file")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:]}")
        elif line.strip():
            lines.append((number, line))
    return lines


def subcircuit_lines(path, cell):
    if not path.is_file():
        raise SwitchLevelError(f"the schematic is missing: {path}")
    body = None
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].upper()
        if body is None:
            if keyword == ".SUBCKT" and len(words) > 1 and words[1] == cell:
                body = [(number, line)]
        elif keyword == ".ENDS":
            return body
        else:
            body.append((number, line))
    if body is None:
        raise SwitchLevelError(f"{path} has no subcircuit {cell}")
    raise SwitchLevelError(f"{path}: the subcircuit {cell} has no .ENDS")


def supply_level(pin):
    name = pin.upper()
    if "VDD" in name:
        return 1
    if "VSS" in name or "GND" in name:
        return 0
    raise SwitchLevelError(f"the supply pin {pin} is neither a VDD nor a VSS")


def read_device(path, number, words):
    name = words[0]
    terminals = words[1:5]
    model = words[5] if len(words) > 5 else None
    if len(terminals) < 4 or any("=" in word for word in terminals) or model not in MODELS:
        raise SwitchLevelError(f"{path}:{number}: {name} is not read as drain, gate, source, "
                               f"bulk and an nmos or pmos model: {' '.join(words)}")
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise SwitchLevelError(f"{path}:{number}: {name} has the garbled parameter {word}")
    return Device(name, MODELS[model], *terminals)


def read_cell(schematic_path, cell):
    path = Path(schematic_path)
    lines = subcircuit_lines(path, cell)
    pins = lines[0][1].split()[2:]
    directions = {}
    devices = []

    for number, line in lines[1:]:
        words = line.split()
        if words[0].upper() == "*.PININFO":
            for entry in words[1:]:
                pin, _, direction = entry.rpartition(":")
                if pin not in pins:
                    raise SwitchLevelError(f"{path}:{number}: {pin} is not a pin of {cell}")
                directions[pin] = direction.upper()
        elif line.startswith("*"):
            continue
        elif words[0][0] in "Mm":
            devices.append(read_device(path, number, words))
        else:
            raise SwitchLevelError(f"{path}:{number}: only MOS devices can be evaluated: {line}")

    # Supplies and inputs
    if directions:
        supplies = {pin: supply_level(pin) for pin in pins if directions.get(pin) == "B"}
        inputs = {pin for pin in pins if directions.get(pin) == "I"}
    else:
        supplies = {pin: level for pin, level in (("VDD", 1), ("VSS", 0)) if pin in pins}
        inputs = set(pins) - set(supplies)
    return Circuit(cell, pins, inputs, supplies, devices)


# Evaluation order

def channel_groups(circuit, sources):
    """Nets joined by device channels, each group after the groups that drive its gates.

    We settle the local clock inverters before the latches that read them, as if they had
    no delay. Pass by pass, clkn would change one pass ahead of clkp, and in that pass a
    transmission gate and the keeper behind it both conduct. Without strengths the fight
    spreads back through the gate and wipes the stored value. Groups on a feedback loop
    keep their netlist order among themselves.
    """
    joined = nx.Graph()
    joined.add_nodes_from(net for net in circuit.nets if net not in sources)
    for device in circuit.devices:
        if device.drain not in sources and device.source not in sources:
            joined.add_edge(device.drain, device.source)
    groups = [[net for net in circuit.nets if net in component]
              for component in nx.connected_components(joined)]
    owner = {net: index for index, group in enumerate(groups) for net in group}

    members = [[] for _ in groups]
    gated = nx.DiGraph()
    gated.add_nodes_from(range(len(groups)))
    for device in circuit.devices:
        channel = next((net for net in (device.drain, device.source) if net in owner), None)
        if channel is None:
            continue
        members[owner[channel]].append(device)
        if device.gate in owner:
            gated.add_edge(owner[device.gate], owner[channel])

    condensed = nx.condensation(gated)
    order = [index for component in nx.topological_sort(condensed)
             for index in sorted(condensed.nodes[component]["members"])]
    return [(groups[index], members[index]) for index in order]


# Evaluation

def conducts(device, levels):
    gate = levels[device.gate]
    if gate is None:
        return None
    return gate == (1 if device.kind == "n" else 0)


def reach(net, neighbours, sources, certain):
    """Sources and nets reached from net, through conducting devices or also through possible ones."""
    found = set()
    group = {net}
    stack = [net]
    while stack:
        here = stack.pop()
        for other, state in neighbours[here]:
            if certain and state is not True:
                continue
            if other in sources:
                found.add(other)
            elif other not in group:
                group.add(other)
                stack.append(other)
    return found, group


def resolve(net, neighbours, sources, levels):
    possible, _ = reach(net, neighbours, sources, certain=False)
    certain, group = reach(net, neighbours, sources, certain=True)
    candidates = {levels[source] for source in possible}

    # A net that may be cut off from every source keeps its charge, which is shared
    # with the nets joined to it by conducting devices.
    if not certain:
        candidates |= {levels[other] for other in group}
    return candidates.pop() if len(candidates) == 1 else None


def settle_group(group, devices, sources, levels):
    neighbours = {net: [] for net in group}
    for device in devices:
        state = conducts(device, levels)
        if state is False:
            continue
        for here, there in ((device.drain, device.source), (device.source, device.drain)):
            if here in neighbours:
                neighbours[here].append((there, state))
    return {net: resolve(net, neighbours, sources, levels) for net in group}


def settle(circuit, sources, levels, limit):
    schedule = channel_groups(circuit, sources)
    for _ in range(limit):
        changed = False
        for group, devices in schedule:
            update = settle_group(group, devices, sources, levels)
            if any(levels[net] != level for net, level in update.items()):
                levels.update(update)
                changed = True
        if not changed:
            return levels
    raise SwitchLevelError(f"{circuit.name} does not settle within {limit} passes")


# Steps

def check_step(circuit, step):
    for pin, level in step.items():
        if pin not in circuit.pins:
            raise SwitchLevelError(f"{pin} is not a pin of {circuit.name}")
        if pin not in circuit.inputs:
            raise SwitchLevelError(f"{pin} is not an input of {circuit.name}")
        if level not in (0, 1):
            raise SwitchLevelError(f"{pin} is given the level {level!r}, not 0 or 1")


def simulate(circuit, steps, limit=PASS_LIMIT):
    """Levels of every net after the steps.

    An input pin drives its net from the first step that gives it a level. Until then it
    is an ordinary net, so a cell without PININFO can leave its outputs out of the steps.
    """
    sources = set(circuit.supplies)
    levels = {net: circuit.supplies.get(net) for net in circuit.nets}
    for step in steps:
        check_step(circuit, step)
        sources.update(step)
        levels.update({pin: int(level) for pin, level in step.items()})
        levels = settle(circuit, sources, levels, limit)
    return levels


def levels(schematic_path, cell, steps, limit=PASS_LIMIT):
    return simulate(read_cell(schematic_path, cell), steps, limit)


def held_levels(schematic_path, cell, load, hold, limit=PASS_LIMIT):
    return levels(schematic_path, cell, [*load, hold], limit)

"""Placement of a cell's stages in one N strip and one P strip.

Stages follow each other left to right in the order of the circuit description. Each
stage is placed as one of its shared Euler trails, in some order and direction, and a
dynamic programme over the stages picks the narrowest choice; a second pass then
trades a little width for shorter nets, stage by stage. Gate columns are common to
both strips, each diffusion slot takes the width that the wider of its two sides
needs, and the routing columns sit half a contacted pitch apart in every slot.
"""

from collections import Counter
from dataclasses import dataclass, field
from itertools import permutations

from .. import euler
from ..circuits import GROUND, POWER, check_spacing
from . import device


@dataclass
class GateColumn:
    x: int
    stage: str
    nmos: object
    pmos: object
    n_finger: str
    p_finger: str

    @property
    def shared(self):
        return self.nmos.gate == self.pmos.gate


@dataclass
class Placement:
    width: int
    gates: list
    runs: dict
    columns: list
    boundaries: list = field(default_factory=list)


def candidates(stage):
    """Trail sequences of one stage: each alternative, in every order and direction."""
    pairs = stage.finger_pairs()
    found = []
    for alternative in euler.stage_trails(pairs):
        for order in permutations(alternative):
            for flips in range(1 << len(order)):
                found.append(tuple(trail.reversed() if flips >> index & 1 else trail
                                   for index, trail in enumerate(order)))
    return pairs, found


def internal_nets(cell):
    """Nets that join exactly two diffusions and nothing else need no contact."""
    diffusion, gates = Counter(), Counter()
    for transistor in cell.transistors():
        for net in transistor.terminals:
            diffusion[net] += transistor.fingers
        gates[transistor.gate] += 1
    ports = set(cell.ports)
    return {net for net, count in diffusion.items()
            if count == 2 and not gates[net] and net not in ports}


def slot_kinds(left, right, pairs_left, pairs_right, internal, room):
    """Break, contacted or uncontacted diffusion on each side of one slot. An
    uncontacted diffusion joins two fingers of one width only, because a step in its
    Activ would leave the wider finger short of its drain extension."""
    kinds = {}
    for side, index, near, far in (("n", 0, left.n_right, right.n_left), ("p", 1, left.p_right, right.p_left)):
        same = (pairs_left[left.pair][index].finger_width == pairs_right[right.pair][index].finger_width)
        if near != far or room:
            kinds[side] = "break"
        elif near in internal and same:
            kinds[side] = "padded"
        else:
            kinds[side] = "contact"
    return kinds


def boundary(frame, left, right, pairs_left, pairs_right, internal, room):
    """Kinds and width of the slot between two columns with some room."""
    kinds = slot_kinds(left, right, pairs_left, pairs_right, internal, room)
    natural = slot(frame, slot_kinds(left, right, pairs_left, pairs_right, internal, 0), 0)
    return kinds, slot(frame, kinds, room, natural)


def slot(frame, kinds, room, natural=None):
    """Gate edge to gate edge across one slot. Room of k pitches makes the slot k
    contacted pitches wider than it would be without, and at least a break."""
    widest = max(device.slot_width(frame, kinds["n"]), device.slot_width(frame, kinds["p"]))
    if not room:
        return widest
    return max(widest, natural + room * device.contacted_pitch(frame))


@dataclass
class Sequence:
    """The placed columns of a whole cell, before any shape is drawn."""
    columns: list
    slots: list
    gate_x: list
    width: int


def sequence(frame, cell, chosen, spacing, internal):
    """Gate x of every column and the kind of every slot between neighbours."""
    rule = frame.rule
    length = rule["Gat.a"]
    margin = device.edge_margin(frame)
    columns = []
    for index, (stage, (pairs, trails)) in enumerate(zip(cell.stages, chosen)):
        for trail_index, trail in enumerate(trails):
            for column in trail.columns:
                columns.append((index, trail_index, stage, pairs, column))

    x = margin + device.end_width(frame) + length // 2
    gate_x, slots = [x], []
    for (stage_a, _, _, pairs_a, left), (stage_b, _, _, pairs_b, right) in zip(columns, columns[1:]):
        room = spacing[stage_a] if stage_a != stage_b else 0
        kinds, gap = boundary(frame, left, right, pairs_a, pairs_b, internal, room)
        slots.append((kinds, gap, stage_a != stage_b))
        x += length + gap
        gate_x.append(x)
    right_end = x + length - length // 2 + device.end_width(frame) + margin
    width = -(-right_end // frame.site) * frame.site
    return Sequence(columns, slots, gate_x, width)


# Each more diffusion contact of a net costs about one contacted pitch of wire.
CONTACT_COST = 500
ALIGN = {"n": "inner", "p": "outer"}


def _cost(frame, order, wiring_weight):
    spans = {}
    for x, (_, _, _, pairs, column) in zip(order.gate_x, order.columns):
        nmos, pmos = pairs[column.pair]
        for net in (nmos.gate, pmos.gate, column.n_left, column.n_right, column.p_left, column.p_right):
            if net not in (GROUND, POWER):
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
    wiring = sum(high - low for low, high in spans.values())
    contacts = Counter()
    ends = [order.columns[0][4]], [order.columns[-1][4]]
    for column in ends[0]:
        contacts.update([column.n_left, column.p_left])
    for column in ends[1]:
        contacts.update([column.n_right, column.p_right])
    for (kinds, _, _), (_, _, _, _, left), (_, _, _, _, right) in zip(order.slots, order.columns, order.columns[1:]):
        for side, near, far in (("n", left.n_right, right.n_left), ("p", left.p_right, right.p_left)):
            if kinds[side] == "contact":
                contacts[near] += 1
            elif kinds[side] == "break":
                contacts.update([near, far])
    extra = sum(count - 1 for net, count in contacts.items() if net not in (GROUND, POWER))
    return order.width + wiring_weight * wiring + CONTACT_COST * extra


def choose(frame, cell, spacing, wiring_weight=0.5):
    """Narrowest trail choice by dynamic programme over the stage boundaries, then
    stage by stage the candidate that also shortens the nets, until nothing helps."""
    internal = internal_nets(cell)
    options = [candidates(stage) for stage in cell.stages]
    rule = frame.rule

    def inner(pairs, trails):
        width = 0
        for before, after in zip(trails, trails[1:]):
            kinds = slot_kinds(before.columns[-1], after.columns[0], pairs, pairs, internal, 0)
            width += slot(frame, kinds, 0)
        for trail in trails:
            for left, right in zip(trail.columns, trail.columns[1:]):
                width += slot(frame, slot_kinds(left, right, pairs, pairs, internal, 0), 0)
        return width + rule["Gat.a"] * sum(len(trail.columns) for trail in trails)

    best = [(inner(options[0][0], trails), None) for trails in options[0][1]]
    history = [best]
    for index in range(1, len(options)):
        row = []
        previous_options = options[index - 1][1]
        ends = {}
        for previous, (cost, _) in enumerate(history[-1]):
            key = (previous_options[previous][-1].columns[-1].n_right,
                   previous_options[previous][-1].columns[-1].p_right)
            if key not in ends or cost < ends[key][0]:
                ends[key] = (cost, previous)
        pairs = options[index][0]
        previous_pairs = options[index - 1][0]
        for trails in options[index][1]:
            own = inner(pairs, trails)
            first = trails[0].columns[0]
            choice = None
            for (n_right, p_right), (cost, previous) in sorted(ends.items(), key=lambda item: item[1][1]):
                left = previous_options[previous][-1].columns[-1]
                join = boundary(frame, left, first, previous_pairs, pairs, internal, spacing[index - 1])[1]
                total = cost + join + own
                if choice is None or total < choice[0]:
                    choice = (total, previous)
            row.append(choice)
        history.append(row)

    pick = min(range(len(history[-1])), key=lambda item: (history[-1][item][0], item))
    chosen = []
    for index in range(len(options) - 1, -1, -1):
        chosen.append(pick)
        pick = history[index][pick][1]
    chosen.reverse()

    def evaluate(picks):
        trial = [(options[index][0], options[index][1][pick]) for index, pick in enumerate(picks)]
        return _cost(frame, sequence(frame, cell, trial, spacing, internal), wiring_weight)

    best_cost = evaluate(chosen)
    improved = True
    while improved:
        improved = False
        for index, (_, trails_list) in enumerate(options):
            for pick in range(len(trails_list)):
                if pick == chosen[index]:
                    continue
                trial = chosen[:index] + [pick] + chosen[index + 1:]
                cost = evaluate(trial)
                if cost < best_cost:
                    chosen, best_cost, improved = trial, cost, True
    return [(options[index][0], options[index][1][pick]) for index, pick in enumerate(chosen)], internal


def place(frame, cell, spacing=None, align=None):
    """Columns, diffusion runs and routing columns of a cell."""
    spacing = list(cell.spacing if spacing is None else spacing)
    check_spacing(cell, spacing)
    chosen, internal = choose(frame, cell, spacing)
    return arrange(frame, cell, chosen, spacing, internal, align or {})


def arrange(frame, cell, chosen, spacing, internal, align):
    rule = frame.rule
    length = rule["Gat.a"]
    half = length // 2
    end = device.end_width(frame)
    reach = rule["Cnt.f"] + rule["Cnt.a"] // 2
    order = sequence(frame, cell, chosen, spacing, internal)

    gates = []
    runs = {"n": [], "p": []}
    open_runs = {}
    counts = Counter()
    boundaries = []

    def finger(kind, transistor, x):
        counts[transistor.name] += 1
        name = f"{transistor.name}.{counts[transistor.name]}"
        width = round(transistor.finger_width * 1000)
        low, high = frame.extent(kind, width, align.get(name, ALIGN[kind]))
        return device.Finger(x, low, high, transistor.gate, name)

    for index, (x, (stage_index, _, stage, pairs, column)) in enumerate(zip(order.gate_x, order.columns)):
        nmos, pmos = pairs[column.pair]
        n_finger, p_finger = finger("n", nmos, x), finger("p", pmos, x)
        gates.append(GateColumn(x, stage.name, nmos, pmos, n_finger.device, p_finger.device))
        for kind, placed, left_net in (("n", n_finger, column.n_left), ("p", p_finger, column.p_left)):
            if kind not in open_runs:
                run = device.Run(kind, [], x - half - end, 0)
                run.contacts[x - half - reach] = left_net
                open_runs[kind] = run
            open_runs[kind].fingers.append(placed)

        if index + 1 == len(order.columns):
            for kind, net in (("n", column.n_right), ("p", column.p_right)):
                run = open_runs.pop(kind)
                run.right = x + half + end
                run.contacts[x + half + reach] = net
                runs[kind].append(run)
            break

        kinds, gap, stage_end = order.slots[index]
        if stage_end:
            boundaries.append(x + half + gap // 2)
        next_x = order.gate_x[index + 1]
        _, _, _, _, next_column = order.columns[index + 1]
        for kind, near, far in (("n", column.n_right, next_column.n_left),
                                ("p", column.p_right, next_column.p_left)):
            if kinds[kind] == "padded":
                continue
            if kinds[kind] == "contact":
                spot = (x + next_x) // 2 if gap == device.slot_width(frame, "contact") else x + half + reach
                open_runs[kind].contacts[spot] = near
                continue
            run = open_runs.pop(kind)
            run.right = x + half + end
            run.contacts[x + half + reach] = near
            runs[kind].append(run)
            run = device.Run(kind, [], next_x - half - end, 0)
            run.contacts[next_x - half - reach] = far
            open_runs[kind] = run

    # routing columns: gates, contacts, and free ones half a contacted pitch apart
    step = device.contacted_pitch(frame) // 2
    margin = device.edge_margin(frame)
    taken = {gate.x for gate in gates}
    for kind in runs:
        for run in runs[kind]:
            taken.update(run.contacts)
    free = []
    limits = [gates[0].x - 2 * step] + [gate.x for gate in gates] + [order.width]
    for low, high in zip(limits, limits[1:]):
        x = low + step
        while x < high - step // 2 and x + rule["M1.a"] // 2 + margin <= order.width:
            if x - rule["M1.a"] // 2 >= margin and all(abs(x - other) >= step for other in taken):
                free.append(x)
            x += step
    columns = sorted(taken | set(free))
    return Placement(order.width, gates, runs, columns, boundaries)

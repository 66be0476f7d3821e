"""Placement of a cell's stages in one N strip and one P strip.

Stages follow each other left to right in the order of the circuit description.
For every stage the placer picks one of its Euler trails and its direction so that
neighbouring stages share diffusion where their facing nets agree; a small dynamic
programme over the stages minimises the width. Gate columns are common to both
strips, and each diffusion slot takes the width that the wider of its two strips
needs.
"""

from collections import Counter
from dataclasses import dataclass, field
from itertools import permutations

from .. import euler
from ..circuits import GROUND, POWER
from . import device


@dataclass
class GateColumn:
    x: int
    stage: str
    nmos: object
    pmos: object


@dataclass
class ContactColumn:
    x: int
    nets: dict = field(default_factory=dict)


@dataclass
class Placement:
    width: int
    gates: list
    contacts: list
    strips: dict
    free: list = field(default_factory=list)


def _candidates(stage):
    """Trail sequences of one stage: each alternative, in every order and direction."""
    found = []
    for alternative in euler.stage_trails(stage.pairs):
        for order in permutations(alternative):
            for flips in range(1 << len(order)):
                trails = [trail.reversed() if flips >> index & 1 else trail
                          for index, trail in enumerate(order)]
                found.append(trails)
    return found


def _slot_kinds(left, right, same_trail, internal):
    kinds = {}
    for side, (near, far) in (("n", (left.n_right, right.n_left)), ("p", (left.p_right, right.p_left))):
        if near != far:
            kinds[side] = "break"
        elif same_trail and near in internal:
            kinds[side] = "padded"
        else:
            kinds[side] = "contact"
    return kinds


def _slot(frame, kinds):
    return max(device.slot_width(frame, kinds["n"]), device.slot_width(frame, kinds["p"]))


def _internal_nets(cell):
    """Nets that join exactly two diffusions and nothing else need no contact."""
    diffusion, gates = Counter(), Counter()
    for transistor in cell.transistors():
        diffusion[transistor.drain] += 1
        diffusion[transistor.source] += 1
        gates[transistor.gate] += 1
    ports = set(cell.ports)
    return {net for net, count in diffusion.items()
            if count == 2 and not gates[net] and net not in ports}


def _choose(frame, cell, internal):
    """Dynamic programme over stages: the trail sequence of each that gives the
    narrowest cell, ties going to the earlier candidate."""
    options = [_candidates(stage) for stage in cell.stages]

    def inner(trails):
        width = 0
        for before, after in zip(trails, trails[1:]):
            width += _slot(frame, _slot_kinds(before.columns[-1], after.columns[0], False, internal))
        return width

    best = [(inner(trails), None) for trails in options[0]]
    history = [best]
    for index in range(1, len(options)):
        row = []
        for trails in options[index]:
            own = inner(trails)
            choice = None
            for previous, (cost, _) in enumerate(history[-1]):
                left = options[index - 1][previous][-1].columns[-1]
                join = _slot(frame, _slot_kinds(left, trails[0].columns[0], False, internal))
                total = cost + join + own
                if choice is None or total < choice[0]:
                    choice = (total, previous)
            row.append(choice)
        history.append(row)

    pick = min(range(len(history[-1])), key=lambda item: (history[-1][item][0], item))
    chosen = []
    for index in range(len(options) - 1, -1, -1):
        chosen.append(options[index][pick])
        pick = history[index][pick][1]
    return list(reversed(chosen))


def place(frame, cell, wiring_weight=0.5, spread=None):
    """Narrowest placement, then stage by stage the candidate that also shortens the
    nets' spans, until no single change helps."""
    internal = _internal_nets(cell)
    chosen = _choose(frame, cell, internal)
    options = [_candidates(stage) for stage in cell.stages]
    best = _layout(frame, cell, chosen, internal, spread)
    best_cost = _cost(best, wiring_weight)
    improved = True
    while improved:
        improved = False
        for index, candidates in enumerate(options):
            for trails in candidates:
                if trails == chosen[index]:
                    continue
                trial = chosen[:index] + [trails] + chosen[index + 1:]
                placement = _layout(frame, cell, trial, internal, spread)
                cost = _cost(placement, wiring_weight)
                if cost < best_cost:
                    chosen, best, best_cost, improved = trial, placement, cost, True
    return best


def _cost(placement, wiring_weight):
    spans = {}
    for column in placement.gates:
        for net in (column.nmos.gate, column.pmos.gate):
            spans.setdefault(net, []).append(column.x)
    for column in placement.contacts:
        for net in column.nets.values():
            if net not in (GROUND, POWER):
                spans.setdefault(net, []).append(column.x)
    wiring = sum(max(xs) - min(xs) for xs in spans.values())
    return placement.width + wiring_weight * wiring


def _layout(frame, cell, chosen, internal, spread=None):
    rule = frame.rule
    free = []
    free_marks = []

    # flat sequence of placed pairs, each with the stage and trail it came from
    sequence = []
    for stage, trails in zip(cell.stages, chosen):
        for trail_index, trail in enumerate(trails):
            for column in trail.columns:
                sequence.append((stage, trail_index, column))

    length = rule["Gat.a"]
    margin = device.edge_margin(frame)
    end = device.end_width(frame)
    half = rule["Cnt.f"] + rule["Cnt.a"] // 2

    gates, contacts = [], {}
    n_chains, p_chains = [[]], [[]]

    def add_contact(x, side, net):
        column = contacts.setdefault(x, ContactColumn(x))
        column.nets[side] = net

    left_edge = margin + end
    first = sequence[0][2]
    add_contact(left_edge - half, "n", first.n_left)
    add_contact(left_edge - half, "p", first.p_left)
    chain_start = {"n": margin, "p": margin}

    for index, (stage, trail_index, column) in enumerate(sequence):
        nmos, pmos = stage.pairs[column.pair]
        x = left_edge + length // 2
        gates.append(GateColumn(x, stage.name, nmos, pmos))
        n_chains[-1].append(device.Finger(x, frame_width(nmos.width), nmos.gate, nmos.name))
        p_chains[-1].append(device.Finger(x, frame_width(pmos.width), pmos.gate, pmos.name))
        right_edge = left_edge + length
        if index + 1 == len(sequence):
            add_contact(right_edge + half, "n", column.n_right)
            add_contact(right_edge + half, "p", column.p_right)
            break
        next_stage, next_trail, next_column = sequence[index + 1]
        same_trail = next_stage is stage and next_trail == trail_index
        kinds = _slot_kinds(column, next_column, same_trail, internal)
        gap = _slot(frame, kinds)
        extra = (spread or {}).get(len(free_marks), 0)
        if not same_trail:
            free_marks.append(right_edge)
        if extra and not same_trail:
            gap = max(gap, device.slot_width(frame, "break") + extra)
            free.append((right_edge + gap // 2) // frame.grid * frame.grid)
        next_left = right_edge + gap
        for side, chains in (("n", n_chains), ("p", p_chains)):
            near = column.n_right if side == "n" else column.p_right
            far = next_column.n_left if side == "n" else next_column.p_left
            if kinds[side] == "padded":
                continue
            if gap == device.slot_width(frame, "contact"):
                add_contact(right_edge + gap // 2, side, near)
                continue
            add_contact(right_edge + half, side, near)
            add_contact(next_left - half, side, far)
            if kinds[side] == "break":
                chains[-1] = (chain_start[side], chains[-1], right_edge + end)
                chain_start[side] = next_left - end
                chains.append([])
        left_edge = next_left

    right_end = left_edge + length + end
    for side, chains in (("n", n_chains), ("p", p_chains)):
        chains[-1] = (chain_start[side], chains[-1], right_end)

    width = right_end + margin
    width = -(-width // frame.site) * frame.site

    strips = {"n": [], "p": []}
    columns = sorted(contacts.values(), key=lambda column: column.x)
    for side, chains in (("n", n_chains), ("p", p_chains)):
        for start, fingers, stop in chains:
            xs = [column.x for column in columns if side in column.nets and start < column.x < stop]
            strips[side].append(device.strip(frame, side, fingers, xs, start, stop))
    return Placement(width, gates, columns, strips, free)


def frame_width(width_um):
    return int(round(width_um * 1000))

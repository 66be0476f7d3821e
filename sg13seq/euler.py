"""Gate order of a stage from a shared Euler path of its pull-down and pull-up graphs.

Each side of a stage is a multigraph with nets as vertices and transistors as edges.
A placement of the stage in one N strip and one P strip is a sequence of its
complementary pairs in which consecutive transistors share a net on both sides, so
the pair order is an Euler trail of both graphs at once. When no single trail
exists, the stage is split into the fewest trails, and each break costs a gap in
both strips.
"""

from dataclasses import dataclass
from itertools import combinations

import networkx as nx


@dataclass(frozen=True)
class Column:
    """One pair as placed: the nets left and right of each transistor."""
    pair: int
    n_left: str
    n_right: str
    p_left: str
    p_right: str


@dataclass(frozen=True)
class Trail:
    columns: tuple

    @property
    def gates(self):
        return tuple(column.pair for column in self.columns)

    def ends(self):
        first, last = self.columns[0], self.columns[-1]
        return (first.n_left, first.p_left), (last.n_right, last.p_right)

    def reversed(self):
        return Trail(tuple(Column(c.pair, c.n_right, c.n_left, c.p_right, c.p_left)
                           for c in reversed(self.columns)))


def side_graph(pairs, side):
    graph = nx.MultiGraph()
    for index, pair in enumerate(pairs):
        device = pair[side]
        graph.add_edge(device.drain, device.source, key=index, gate=device.gate)
    return graph


def _orientations(device):
    yield device.drain, device.source
    if device.source != device.drain:
        yield device.source, device.drain


def _extend(pairs, remaining, trail, out):
    if not remaining:
        out.append(Trail(tuple(trail)))
        return
    last = trail[-1]
    for index in sorted(remaining):
        nmos, pmos = pairs[index]
        for n_left, n_right in _orientations(nmos):
            if n_left != last.n_right:
                continue
            for p_left, p_right in _orientations(pmos):
                if p_left != last.p_right:
                    continue
                trail.append(Column(index, n_left, n_right, p_left, p_right))
                _extend(pairs, remaining - {index}, trail, out)
                trail.pop()


def joint_trails(pairs, members=None):
    """Every trail through all the given pairs that is an Euler trail on both sides."""
    members = frozenset(range(len(pairs)) if members is None else members)
    found = []
    for index in sorted(members):
        nmos, pmos = pairs[index]
        for n_left, n_right in _orientations(nmos):
            for p_left, p_right in _orientations(pmos):
                _extend(pairs, members - {index},
                        [Column(index, n_left, n_right, p_left, p_right)], found)
    return found


def _single_trail_possible(pairs, members):
    subset = [pairs[index] for index in sorted(members)]
    return all(nx.has_eulerian_path(side_graph(subset, side)) for side in (0, 1))


def _partitions(items, parts):
    """Every way of dealing the items into the given number of non-empty groups."""
    items = list(items)
    if parts == 1:
        yield [frozenset(items)]
        return
    first, rest = items[0], items[1:]
    for size in range(0, len(rest) + 1):
        for chosen in combinations(rest, size):
            group = frozenset((first, *chosen))
            others = [item for item in rest if item not in group]
            if len(others) < parts - 1:
                continue
            for tail in _partitions(others, parts - 1):
                yield [group, *tail]


def stage_trails(pairs, limit=64):
    """The fewest trails that cover a stage, as a list of alternatives.

    Each alternative is a list of trails; the placer picks among alternatives and
    reverses trails to share diffusion with the neighbouring stages.
    """
    everything = frozenset(range(len(pairs)))
    for parts in range(1, len(pairs) + 1):
        alternatives = []
        for groups in _partitions(sorted(everything), parts):
            if parts == 1 and not _single_trail_possible(pairs, groups[0]):
                continue
            per_group = [joint_trails(pairs, group) for group in groups]
            if any(not trails for trails in per_group):
                continue
            alternatives.extend(_combine(per_group, limit - len(alternatives)))
            if len(alternatives) >= limit:
                break
        if alternatives:
            return alternatives
    raise ValueError("a stage has no placement in trails, which can't happen for paired devices")


def _combine(per_group, limit):
    combined = [[]]
    for trails in per_group:
        combined = [done + [trail] for done in combined for trail in _unique_ends(trails)]
    return combined[:max(limit, 0)]


def _unique_ends(trails):
    seen, kept = set(), []
    for trail in trails:
        signature = trail.ends()
        if signature in seen or tuple(reversed(signature)) in seen:
            continue
        seen.add(signature)
        kept.append(trail)
    return kept

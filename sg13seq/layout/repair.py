"""Exact repair of a negotiated routing that still has a few clashes.

Every net keeps what it holds outside a window of columns around the clashes. Inside
the window the clashing nets are cut back, and the pieces that each keeps become the
terminals of a small exact model, with every other net's elements held fixed. The
window widens step by step until the model settles or reaches the whole cell.
"""

from collections import defaultdict

from . import exact
from .grid import Joins
from .route import Net

MARGINS = (3, 6, 12)


class Settled:
    """The grid with some nets' routes fixed: what they hold or crowd is closed to
    every other net, and what they crowd on the cut layer to all."""

    def __init__(self, grid, held):
        self._grid = grid
        self._closed = defaultdict(set)
        self._shut = set()
        for signal, elements in held.items():
            for element in elements:
                self._closed[element].add(signal)
                for other in grid.clashes[element]:
                    self._closed[other].add(signal)
                self._shut.update(grid.hard[element])

    def __getattr__(self, name):
        return getattr(self._grid, name)

    def usable(self, element, signal):
        if element in self._shut or self._closed.get(element, set()) - {signal}:
            return False
        return self._grid.usable(element, signal)


def repair(grid, nets, held, disputed, report):
    """Returns the repaired routing as signal -> elements, or None with the reason of
    the model that failed. Clashes far apart are repaired one group at a time."""
    held = {signal: list(elements) for signal, elements in held.items()}
    for group in _groups(grid, disputed):
        held, reason = _repair_group(grid, nets, held, group, report)
        if held is None:
            return None, reason
    return held, "solved"


def _groups(grid, disputed):
    """Disputed elements in groups whose columns lie more than twice the widest
    margin apart."""
    placed = sorted((column, signal, element) for signal, element in disputed
                    for column in grid.columns_of(element))
    groups, last = [], None
    for column, signal, element in placed:
        if last is None or column - last > 2 * MARGINS[0]:
            groups.append([])
        groups[-1].append((signal, element))
        last = column
    return groups


def _repair_group(grid, nets, held, disputed, report):
    columns = sorted({column for _, element in disputed for column in grid.columns_of(element)})
    signals = {signal for signal, _ in disputed}
    reason = "not tried"
    for margin in MARGINS:
        low, high = columns[0] - margin, columns[-1] + margin
        inside = {element for element in range(len(grid.elements))
                  if any(low <= column <= high for column in grid.columns_of(element))}
        kept, part = {}, []
        for net in nets:
            own = held[net.signal]
            if net.signal not in signals:
                kept[net.signal] = own
                continue
            outside = [element for element in own if element not in inside]
            terminals, kept[net.signal] = _pieces(grid, net, outside, low, high)
            if len(terminals) > 1:
                part.append(Net(net.name, terminals, net.signal))
        found, reason = exact.solve(Settled(grid, kept), part,
                                    {net.signal: [e for e in held[net.signal] if e in inside] for net in part})
        if found is not None:
            for signal, elements in found.items():
                kept[signal] = sorted(set(kept[signal]) | set(elements))
            report(f"exact repair of {', '.join(sorted(signals))} within columns {low} to {high}")
            return kept, reason
        signals |= {net.signal for net in nets if any(
            low <= column <= high for element in held[net.signal] for column in grid.columns_of(element))}
    return None, reason


def _pieces(grid, net, outside, low, high):
    """The pieces of a net after cutting it back to the given elements: for each piece
    that holds a terminal, the vertices it offers inside or beside the window, and the
    elements that the pieces keep. A stray element joined to no terminal is dropped."""
    joins = Joins()
    for terminal in net.terminals:
        first = min(terminal)
        for vertex in terminal:
            joins.join(vertex, first)
    for element in outside:
        ends = grid.elements[element].ends
        if len(ends) == 2:
            joins.join(ends[0], ends[1])
        else:
            joins.root(element)
    rooted = {joins.root(min(terminal)) for terminal in net.terminals}
    groups = defaultdict(set)
    for vertex in list(joins.parent):
        if joins.root(vertex) in rooted:
            groups[joins.root(vertex)].add(vertex)

    pieces = []
    for vertices in groups.values():
        near = {vertex for vertex in vertices
                if not grid.columns_of(vertex) or any(low - 1 <= column <= high + 1 for column in grid.columns_of(vertex))}
        if near:
            pieces.append(frozenset(near))
    kept = [element for element in outside
            if joins.root(grid.elements[element].ends[0] if len(grid.elements[element].ends) == 2 else element) in rooted]
    return sorted(pieces, key=min), kept

"""Finishing a routed cell on its grid: more contacts where a diffusion has room,
bridges between two pieces of one net that are closer than their layer's spacing, and
Metal1 added to an island under its minimum area. Every shape added is a grid element
that no other net's element clashes with, so the spacing model still holds."""

from collections import defaultdict

import klayout.db as db

from .grid import M1, POLY
from .route import RoutingError
from .template import Rect


class Occupancy:
    """Which nets hold or crowd each element, to test an addition against the others."""

    def __init__(self, grid, held):
        self.grid = grid
        self.held = held
        self.crowd = defaultdict(set)
        self.hard = defaultdict(int)
        for signal, elements in held.items():
            for element in elements:
                self._mark(signal, element)

    def _mark(self, signal, element):
        for other in self.grid.clashes[element] + [element]:
            self.crowd[other].add(signal)
        for other in self.grid.hard[element]:
            self.hard[other] += 1

    def free(self, element, signal):
        return (self.grid.usable(element, signal) and not (self.crowd[element] - {signal})
                and not self.hard[element])

    def add(self, signal, elements):
        mine = self.held[signal]
        for element in elements:
            if element not in mine:
                mine.append(element)
                self._mark(signal, element)


def add_contacts(grid, occupancy):
    """More contacts on a diffusion where its Metal1 can grow along the column."""
    for signal, elements in sorted(occupancy.held.items()):
        for element in [item for item in elements if grid.elements[item].kind == "cut"]:
            port = grid.elements[element].ends[0]
            row = grid.elements[element].place[2]
            siblings = sorted((arc for arc, _ in grid.adjacent[port] if arc != element),
                              key=lambda arc: abs(grid.elements[arc].place[2] - row))
            for arc in siblings:
                extra = _bar(grid, element, arc)
                if all(item in occupancy.held[signal] or occupancy.free(item, signal) for item in extra):
                    occupancy.add(signal, extra)


def _bar(grid, first, second):
    """The second contact of a diffusion with the Metal1 that joins it to the first."""
    _, column, row = grid.elements[first].place
    _, _, other = grid.elements[second].place
    low, high = min(row, other), max(row, other)
    return ([grid.node[M1, column, r] for r in range(low, high + 1)]
            + [grid.wire[M1, column, r, "v"] for r in range(low, high)] + [second])


def anchors(grid, element, layer):
    """Grid nodes of one layer that an element's shapes sit on."""
    item = grid.elements[element]
    if item.kind == "node":
        return [element] if item.place[0] == layer else []
    if item.kind == "wire":
        return list(item.ends) if item.place[0] == layer else []
    if item.kind in ("via", "cut"):
        _, column, row = item.place
        if item.kind == "cut" and layer == POLY:
            return []
        return [grid.node[layer, column, row]]
    if item.kind == "pin":
        _, column, row = item.place
        return [grid.node[M1, column, r] for r in range(row, row + 3)] if layer == M1 else []
    return []


def close_gaps(grid, occupancy, fixed):
    """Closes every gap under the layer's spacing between two pieces of one net, or
    within one piece. A free grid wire across the gap is taken first. Otherwise
    the strip between the two facing edges fills it where that leaves no part too
    narrow; the strip lies within both pieces' rows or columns, so it crowds no other
    net that the pieces do not crowd already."""
    fills = defaultdict(list)
    for layer in (M1, POLY):
        space, narrowest = grid.space[layer], grid.width_rule[layer]
        candidates = [number for number, element in enumerate(grid.elements)
                      if element.kind in ("wire", "node") and element.place[0] == layer]
        for signal in sorted(occupancy.held):
            for _ in range(40):
                rects = (_shapes(grid, occupancy.held[signal], layer) + fixed.get((signal, layer), [])
                         + fills[signal, layer])
                own = _region(rects)
                gaps = [pair for check in (own.space_check, own.notch_check)
                        for pair in check(space, False, db.Metrics.Euclidian).each()]
                if not gaps:
                    break
                gap = _between(gaps[0])
                cover = [number for number in candidates
                         if gap.overlaps(grid.elements[number].shapes[0][1]) and occupancy.free(number, signal)
                         and number not in occupancy.held[signal]
                         and all(end in occupancy.held[signal] or grid.owner.get(end) == signal
                                 or occupancy.free(end, signal) for end in grid.elements[number].ends)]
                if cover:
                    best = min(cover, key=lambda number: (grid.elements[number].cost, number))
                    occupancy.add(signal, [best] + [end for end in grid.elements[best].ends
                                                    if end not in occupancy.held[signal]
                                                    and grid.owner.get(end) != signal])
                    continue
                window = db.Region(db.Box(gap.x0 - 400, gap.y0 - 400, gap.x1 + 400, gap.y1 + 400))
                filled = _region(rects + [gap]) & window
                narrow = filled.width_check(narrowest, False, db.Metrics.Euclidian)
                if gap.width > 0 and gap.height > 0 and narrow.inside(window.sized(-10)).is_empty():
                    fills[signal, layer].append(gap)
                    continue
                raise RoutingError(f"two pieces of {signal} on {layer} are too close and can't be joined",
                                   nets=[signal])
            else:
                raise RoutingError(f"gaps of {signal} on {layer} keep appearing", nets=[signal])
    return dict(fills)


def _between(pair):
    """The area between the two edges of a spacing error: the strip where they face
    each other, or the box between their nearest ends where they do not."""
    first, second = pair.first, pair.second
    if first.dy() == 0 and second.dy() == 0:
        low = max(min(first.x1, first.x2), min(second.x1, second.x2))
        high = min(max(first.x1, first.x2), max(second.x1, second.x2))
        if high > low:
            return Rect(low, min(first.y1, second.y1), high, max(first.y1, second.y1))
    if first.dx() == 0 and second.dx() == 0:
        low = max(min(first.y1, first.y2), min(second.y1, second.y2))
        high = min(max(first.y1, first.y2), max(second.y1, second.y2))
        if high > low:
            return Rect(min(first.x1, second.x1), low, max(first.x1, second.x1), high)
    box = pair.bbox()
    return Rect(box.left, box.bottom, box.right, box.top)


def _region(rects):
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return region.merged()


def _boxes(region):
    boxes = [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def _shapes(grid, elements, layer):
    return [rect for element in elements for kind, rect in grid.elements[element].shapes if kind == layer]


def _components(pieces):
    groups = []
    for piece in pieces:
        joined = [group for group in groups if any(piece[1].touches(other) for _, other in group)]
        merged = [piece]
        for group in joined:
            merged.extend(group)
            groups.remove(group)
        groups.append(merged)
    return groups


def grow_islands(grid, occupancy, minimum):
    """Adds Metal1 wires to an island of a net that is under the minimum area."""
    for signal in sorted(occupancy.held):
        while True:
            elements = occupancy.held[signal]
            pieces = [(element, rect) for element in elements
                      for kind, rect in grid.elements[element].shapes if kind == M1]
            small = [group for group in _components(pieces) if _area([rect for _, rect in group]) < minimum]
            if not small:
                break
            step = _extension(grid, occupancy, signal, small[0])
            if step is None:
                raise RoutingError(f"a Metal1 island of {signal} is under its minimum area and has no room",
                                   nets=[signal])
            occupancy.add(signal, step)


def _extension(grid, occupancy, signal, group):
    """The cheapest free wire and node that lengthen the island."""
    nodes = set()
    for element, _ in group:
        nodes.update(anchors(grid, element, M1))
    best = None
    for node in sorted(nodes):
        for wire, other in grid.adjacent[node]:
            item = grid.elements[wire]
            if item.kind != "wire" or item.place[0] != M1 or other in nodes:
                continue
            if not (occupancy.free(wire, signal) and occupancy.free(other, signal)):
                continue
            if best is None or item.cost < best[0]:
                best = (item.cost, [wire, other])
    return None if best is None else best[1]


def _area(rects):
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return region.merged().area()

"""Routing grid of a placed cell, on GatPoly and Metal1 only.

A node sits on each layer at every routing column and row. Arcs join neighbouring
nodes of one layer (wires), the two layers of one place (poly contacts), a diffusion
to a Metal1 node above it (a contact at one of the rows that fit the diffusion), and
a Metal1 node to a net's pin (a pad wide enough for the block's Via1). Every node and arc is an element with
the shapes it draws. The grid works out once which elements no net or only one net may
use against the fixed shapes (Activ, gates, rails, taps), and which pairs of elements
clash when two nets hold them, so a routed cell keeps the kit's spacing by construction.
"""

from collections import defaultdict
from dataclasses import dataclass

import numpy as np

from .template import Rect, centred

M1, POLY, CONT, DCONT, ACTIV = "m1", "poly", "cont", "dcont", "activ"
BUCKET = 600


@dataclass
class Fixed:
    layer: str
    rect: Rect
    net: object
    group: int = 0


@dataclass(frozen=True)
class Diffusion:
    kind: str
    x: int
    net: str
    rows: tuple


@dataclass
class Element:
    kind: str
    ends: tuple
    shapes: tuple
    cost: float
    place: tuple


class Grid:
    def __init__(self, frame, width, columns, fixed, diffusions, pin_nets=(), gate_columns=()):
        self.frame = frame
        rule = frame.rule
        self.rule = rule
        self.width = width
        self.columns = list(columns)
        self.rows = list(frame.rows)
        self.fixed = list(fixed)
        self.diffusions = list(diffusions)
        self.pin_nets = frozenset(pin_nets)
        self.gate_columns = set(gate_columns)
        self.space = {M1: rule["M1.b"], POLY: rule["Gat.b"], "cut": rule["Cnt.b"]}
        self.width_rule = {M1: rule["M1.a"], POLY: rule["Gat.a"]}
        self.margin = -(-max(rule["M1.b"], rule["Gat.b"]) // 2)

        _group(self.fixed)
        self.elements = []
        self.node = {}
        self.points = {}
        self.wire = {}
        self.port = {}
        self.adjacent = defaultdict(list)
        self.restricted = {}
        self._build_elements()
        self._judge_fixed()
        self._find_clashes()
        self._reserve_single_contacts()

    # elements
    def _add(self, kind, ends, shapes, cost, place, nets=None):
        index = len(self.elements)
        self.elements.append(Element(kind, ends, tuple(shapes), cost, place))
        if nets is not None:
            self.restricted[index] = frozenset(nets)
        if len(ends) == 2:
            a, b = ends
            self.adjacent[a].append((index, b))
            self.adjacent[b].append((index, a))
        return index

    def _build_elements(self):
        rule = self.rule
        size = {M1: rule["M1.a"], POLY: rule["Gat.a"]}
        self.port["pin"] = self._add("port", (), [], 0, ("pin",))
        for layer in (M1, POLY):
            for c, x in enumerate(self.columns):
                for r, y in enumerate(self.rows):
                    self.node[layer, c, r] = self._add(
                        "node", (), [(layer, centred(x, y, size[layer], size[layer]))], 0, (layer, c, r))
                    self.points[self.node[layer, c, r]] = (x, y)

        # wires; poly costs more than Metal1 for its resistance and because gates need it
        weight = {M1: 1.0, POLY: 2.5}
        for layer in (M1, POLY):
            half = size[layer] // 2
            for c, x in enumerate(self.columns):
                for r, y in enumerate(self.rows):
                    here = self.node[layer, c, r]
                    if c + 1 < len(self.columns):
                        x1 = self.columns[c + 1]
                        rect = Rect(x - half, y - half, x1 + size[layer] - half, y + size[layer] - half)
                        self.wire[layer, c, r, "h"] = self._add(
                            "wire", (here, self.node[layer, c + 1, r]), [(layer, rect)],
                            weight[layer] * (x1 - x), (layer, c, r, "h"))
                    if r + 1 < len(self.rows):
                        y1 = self.rows[r + 1]
                        rect = Rect(x - half, y - half, x + size[layer] - half, y1 + size[layer] - half)
                        self.wire[layer, c, r, "v"] = self._add(
                            "wire", (here, self.node[layer, c, r + 1]), [(layer, rect)],
                            weight[layer] * (y1 - y), (layer, c, r, "v"))

        # poly contacts: a pad on poly, the cut, and Metal1 with its end caps sideways
        pad = rule["Cnt.a"] + 2 * rule["Cnt.d"]
        cap = rule["Cnt.a"] + 2 * rule["M1.c1"]
        for c, x in enumerate(self.columns):
            for r, y in enumerate(self.rows):
                shapes = [(POLY, centred(x, y, pad, pad)), (CONT, centred(x, y, rule["Cnt.a"], rule["Cnt.a"])),
                          (M1, centred(x, y, cap, rule["M1.a"]))]
                self._add("via", (self.node[POLY, c, r], self.node[M1, c, r]), shapes, 400, ("via", c, r))

        # diffusion contacts
        index = {x: c for c, x in enumerate(self.columns)}
        for number, diffusion in enumerate(self.diffusions):
            c = index[diffusion.x]
            vertex = self._add("port", (), [], 0, ("diffusion", c, number))
            self.port["diffusion", number] = vertex
            for y in diffusion.rows:
                r = self.rows.index(y)
                shapes = [(DCONT, centred(diffusion.x, y, rule["Cnt.a"], rule["Cnt.a"])),
                          (M1, centred(diffusion.x, y, cap, rule["M1.a"]))]
                self._add("cut", (vertex, self.node[M1, c, r]), shapes, 100, ("cut", c, r), nets=[diffusion.net])

        # pin pads, two rows tall and wide enough for a Via1 with its end caps
        if self.pin_nets:
            wide = rule["V1.a"] + 2 * rule["V1.c1"]
            for c, x in enumerate(self.columns):
                if x in self.gate_columns:
                    continue
                for r in range(len(self.rows) - 2):
                    low, high = self.rows[r], self.rows[r + 2]
                    rect = Rect(x - wide // 2, low - rule["M1.a"] // 2, x + wide - wide // 2,
                                high + rule["M1.a"] - rule["M1.a"] // 2)
                    self._add("pin", (self.node[M1, c, r], self.port["pin"]), [(M1, rect)], 300,
                              ("pin", c, r), nets=self.pin_nets)

    # fixed shapes
    def _judge_fixed(self):
        """Sets, for each element, the nets that may use it (None for any net), and the
        net that owns a node lying inside its fixed poly."""
        rule = self.rule
        index = defaultdict(list)
        for shape in self.fixed:
            for key in _keys(shape.layer, shape.rect, 0):
                index[key].append(shape)

        def near(layer, rect, reach):
            seen = set()
            for key in _keys(layer, rect, reach):
                for shape in index.get(key, ()):
                    if id(shape) not in seen:
                        seen.add(id(shape))
                        yield shape

        self.allowed = []
        self.owner = {}
        low, high = self.margin, self.width - self.margin
        for number, element in enumerate(self.elements):
            nets = self.restricted.get(number)
            blocked = False
            for layer, rect in element.shapes:
                if layer in (M1, POLY) and (rect.x0 < low or rect.x1 > high):
                    blocked = True
                elif layer == M1:
                    for other in near(M1, rect, 300):
                        wide = min(other.rect.width, other.rect.height) > rule["M1.e.w"]
                        need = rule["M1.e"] if wide else rule["M1.b"]
                        if rect.gap(other.rect) < need:
                            nets = _narrow(nets, other.net)
                elif layer == POLY:
                    touching, close = set(), set()
                    for other in near(POLY, rect, 200):
                        if rect.touches(other.rect):
                            touching.add((other.group, other.net))
                        elif rect.gap(other.rect) < rule["Gat.b"]:
                            close.add((other.group, other.net))
                    # a gap to a poly shape that this one does not join could only be
                    # closed over Activ, so it blocks the same net too
                    if close - touching or len({net for _, net in touching}) > 1:
                        blocked = True
                    joined = {net for _, net in touching}
                    for net in joined:
                        nets = _narrow(nets, net)
                    owned = [other.rect for other in near(POLY, rect, 0) if other.net in joined]
                    for piece in _subtract(rect, owned):
                        if any(piece.gap(other.rect) < rule["Gat.d"] for other in near(ACTIV, piece, 100)):
                            blocked = True
                    if any(rect.gap(other.rect) < rule["Cnt.f"] for other in near(CONT, rect, 200)):
                        blocked = True
                elif layer == CONT:
                    if any(rect.gap(other.rect) < rule["Cnt.e"] for other in near(ACTIV, rect, 200)):
                        blocked = True
                    if any(rect.gap(other.rect) < rule["Cnt.b"] for other in near(CONT, rect, 200)):
                        blocked = True
                elif layer == DCONT:
                    if any(rect.gap(other.rect) < rule["Cnt.f"] for other in near(POLY, rect, 200)):
                        blocked = True
                    if any(rect.gap(other.rect) < rule["Cnt.b"] for other in near(CONT, rect, 200)):
                        blocked = True
                if blocked or nets == frozenset():
                    break
            if blocked or nets == frozenset():
                self.allowed.append(frozenset())
                continue
            self.allowed.append(nets)
            if element.kind == "node":
                layer, rect = element.shapes[0]
                for other in near(layer, rect, 0):
                    if layer == POLY and rect.inside(other.rect) and other.net is not None:
                        self.owner[number] = other.net
                        break

    def _reserve_single_contacts(self):
        """A diffusion with room for one contact must take it, so its neighbourhood is
        closed to other nets from the start, as if the contact were drawn already."""
        for number, diffusion in enumerate(self.diffusions):
            cuts = [arc for arc, _ in self.adjacent[self.port["diffusion", number]]
                    if self.allowed[arc] != frozenset()]
            if len(cuts) != 1:
                continue
            cut = cuts[0]
            net = diffusion.net
            node = self.elements[cut].ends[1]
            self.allowed[node] = _narrow(self.allowed[node], net)
            for element in (cut, node):
                for other in self.clashes[element]:
                    self.allowed[other] = _narrow(self.allowed[other], net)
                for other in self.hard[element]:
                    if other != node:
                        self.allowed[other] = frozenset()

    def columns_of(self, element):
        """Grid columns that an element lies in; none for a port."""
        place = self.elements[element].place
        return [place[1]] if len(place) > 2 else []

    def usable(self, element, net):
        nets = self.allowed[element]
        return nets is None or net in nets

    # clashes between elements
    def _find_clashes(self):
        """Pairs of elements whose shapes are closer than their rule allows. Clashes
        between cuts, and between a diffusion contact and poly, bind one net too."""
        rule = self.rule
        family = {M1: M1, POLY: POLY, CONT: "cut", DCONT: "cut"}
        shapes = defaultdict(list)
        for number, element in enumerate(self.elements):
            if self.allowed[number] == frozenset():
                continue
            for layer, rect in element.shapes:
                shapes[family[layer]].append((number, rect, layer == DCONT))
        clashes = [set() for _ in self.elements]
        hard = [set() for _ in self.elements]
        for name in (M1, POLY, "cut"):
            for a, b in _close_pairs(shapes[name], shapes[name], self.space[name]):
                if name == "cut":
                    hard[a].add(b)
                    hard[b].add(a)
                else:
                    clashes[a].add(b)
                    clashes[b].add(a)
        dcont = [item for item in shapes["cut"] if item[2]]
        for a, b in _close_pairs(dcont, shapes[POLY], rule["Cnt.f"]):
            hard[a].add(b)
            hard[b].add(a)
        self.clashes = [sorted(items) for items in clashes]
        self.hard = [sorted(items) for items in hard]


def _close_pairs(first, second, space):
    """Pairs of distinct elements, one shape from each list, closer than space."""
    if not first or not second:
        return []
    ids_b = np.array([item[0] for item in second])
    boxes_b = np.array([(r.x0, r.y0, r.x1, r.y1) for _, r, _ in second], dtype=np.int64)
    order = np.argsort(boxes_b[:, 0], kind="stable")
    ids_b, boxes_b = ids_b[order], boxes_b[order]
    widest = int((boxes_b[:, 2] - boxes_b[:, 0]).max())
    limit = space * space
    found = set()
    for number, rect, _ in first:
        low = np.searchsorted(boxes_b[:, 0], rect.x0 - widest - space, "left")
        high = np.searchsorted(boxes_b[:, 0], rect.x1 + space, "right")
        if high <= low:
            continue
        near = boxes_b[low:high]
        dx = np.maximum(0, np.maximum(near[:, 0] - rect.x1, rect.x0 - near[:, 2]))
        dy = np.maximum(0, np.maximum(near[:, 1] - rect.y1, rect.y0 - near[:, 3]))
        hits = ids_b[low:high][dx * dx + dy * dy < limit]
        for other in hits.tolist():
            if other != number:
                found.add((min(number, other), max(number, other)))
    return sorted(found)


class Joins:
    """Items joined pairwise into sets, each set named by one of its items."""

    def __init__(self):
        self.parent = {}

    def root(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.root(first)] = self.root(second)


def _group(fixed):
    """Numbers the pieces of one net that touch on one layer as one polygon."""
    joins = Joins()
    by_layer = defaultdict(list)
    for number, shape in enumerate(fixed):
        if shape.net is not None:
            by_layer[shape.layer, shape.net].append(number)
    for members in by_layer.values():
        for position, a in enumerate(members):
            for b in members[position + 1:]:
                if fixed[a].rect.touches(fixed[b].rect):
                    joins.join(a, b)
    for number, shape in enumerate(fixed):
        shape.group = joins.root(number)


def _narrow(nets, net):
    if net is None:
        return frozenset()
    if nets is None:
        return frozenset([net])
    return nets & {net}


def _keys(layer, rect, reach):
    for bx in range((rect.x0 - reach) // BUCKET, (rect.x1 + reach) // BUCKET + 1):
        for by in range((rect.y0 - reach) // BUCKET, (rect.y1 + reach) // BUCKET + 1):
            yield layer, bx, by


def _subtract(rect, holes):
    """Pieces of rect outside the given rectangles."""
    pieces = [rect]
    for hole in holes:
        cut = []
        for piece in pieces:
            if not piece.overlaps(hole):
                cut.append(piece)
                continue
            if piece.x0 < hole.x0:
                cut.append(Rect(piece.x0, piece.y0, hole.x0, piece.y1))
            if piece.x1 > hole.x1:
                cut.append(Rect(hole.x1, piece.y0, piece.x1, piece.y1))
            x0, x1 = max(piece.x0, hole.x0), min(piece.x1, hole.x1)
            if piece.y0 < hole.y0:
                cut.append(Rect(x0, piece.y0, x1, hole.y0))
            if piece.y1 > hole.y1:
                cut.append(Rect(x0, hole.y1, x1, piece.y1))
        pieces = cut
    return pieces

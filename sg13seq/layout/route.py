"""In-cell routing on GatPoly, Metal1 and short Metal2 straps.

The routing grid has a column at every gate and every contacted diffusion and a row
at every height that the frame derives from the rule table. A step on the grid is
allowed only if the shapes that it draws keep the kit's spacing from the fixed
shapes (Activ, contacts, rails, contact bars, gates and pins of other nets). Nets
are routed as trees of shortest paths with negotiated congestion: at first the
routed wires of other nets only cost extra, and the cost of every place that two
nets share grows until no net touches another.
"""

import heapq
from collections import defaultdict
from dataclasses import dataclass, field

from .template import Rect, centred

POLY, M1, M2 = "poly", "m1", "m2"
BUCKET = 1000
REACH = 300


class RoutingError(Exception):
    pass


@dataclass
class Shape:
    layer: str
    rect: Rect
    net: str
    fixed: bool = False
    rail: bool = False
    # a place kept clear for the block's via onto a pin; never drawn
    keepout: bool = False


class Space:
    """Shapes by layer in coarse buckets, for spacing queries."""

    def __init__(self, shapes=()):
        self.buckets = defaultdict(list)
        self.count = 0
        for shape in shapes:
            self.add(shape)

    @staticmethod
    def _keys(layer, rect, reach):
        for bx in range((rect.x0 - reach) // BUCKET, (rect.x1 + reach) // BUCKET + 1):
            for by in range((rect.y0 - reach) // BUCKET, (rect.y1 + reach) // BUCKET + 1):
                yield layer, bx, by

    def add(self, shape):
        self.count += 1
        for key in self._keys(shape.layer, shape.rect, 0):
            self.buckets[key].append(shape)

    def discard(self, shape):
        for key in self._keys(shape.layer, shape.rect, 0):
            bucket = self.buckets[key]
            for index, item in enumerate(bucket):
                if item is shape:
                    del bucket[index]
                    break

    def near(self, layer, rect, reach=REACH):
        seen = set()
        for key in self._keys(layer, rect, reach):
            for shape in self.buckets.get(key, ()):
                if id(shape) not in seen:
                    seen.add(id(shape))
                    yield shape


@dataclass
class Move:
    """One step of a path: the node it reaches and the shapes it draws."""
    source: tuple
    target: tuple
    shapes: list
    cost: float


@dataclass
class Net:
    name: str
    terminals: list
    routed: list = field(default_factory=list)


class Grid:
    def __init__(self, frame, placement, fixed, gate_access):
        self.frame = frame
        self.split_columns = {column.x for column in placement.gates
                              if column.nmos.gate != column.pmos.gate}
        rule = frame.rule
        self.rule = rule
        self.columns = sorted({column.x for column in placement.contacts}
                              | {column.x for column in placement.gates} | set(placement.free))
        self.rows = list(frame.rows)
        self.gate_columns = {column.x for column in placement.gates}
        self.width = placement.width
        self.wire = {POLY: rule["Gat.a"], M1: rule["M1.a"], M2: rule["M2.a"]}
        self.space = {POLY: rule["Gat.b"], M1: rule["M1.b"], M2: rule["M2.b"],
                      "via1": rule["V1.b"], "cont": rule["Cnt.b"]}
        half = -(-max(rule["Act.b"], rule["Gat.b"], rule["M1.b"]) // 2)
        self.side_margin = {POLY: half, M1: half, M2: -(-rule["M2.b"] // 2),
                            "via1": -(-rule["V1.b"] // 2), "cont": half}
        # Metal2 runs on a sparser grid, at contact columns and on rows far enough
        # apart that a via landing on one row keeps its spacing from a wire on the next.
        contact_columns = {column.x for column in placement.contacts} | set(placement.free)
        self.m2_columns = [index for index, x in enumerate(self.columns) if x in contact_columns]
        landing = rule["V1.a"] + 2 * rule["M2.c1"]
        pitch = landing // 2 + rule["M2.b"] + rule["M2.a"] // 2
        self.m2_rows = []
        for index, y in enumerate(self.rows):
            if not self.m2_rows or y - self.rows[self.m2_rows[-1]] >= pitch:
                self.m2_rows.append(index)
        self.fixed = fixed
        self.gate_access = gate_access
        self.gate_entry = defaultdict(list)
        for gate, accesses in gate_access.items():
            for target, rects in accesses:
                self.gate_entry[target].append((gate, rects))

    def x(self, column):
        return self.columns[column]

    def y(self, row):
        return self.rows[row]

    def m2_step(self, column, row, direction, vertical):
        """The next Metal2 node to one side."""
        if vertical:
            position = self.m2_rows.index(row) + direction
            if 0 <= position < len(self.m2_rows):
                return column, self.m2_rows[position]
            return None
        position = self.m2_columns.index(column) + direction
        if 0 <= position < len(self.m2_columns):
            return self.m2_columns[position], row
        return None

    def gate_step(self, column, direction):
        """The next gate column to one side, which a poly wire reaches past contacts."""
        index = column + direction
        while 0 <= index < len(self.columns):
            if self.columns[index] in self.gate_columns:
                return index
            index += direction
        return None

    def node_rect(self, layer, column, row):
        size = self.wire[layer]
        return centred(self.x(column), self.y(row), size, size)

    def edge_rect(self, layer, a, b):
        return self.node_rect(layer, a[1], a[2]).union(self.node_rect(layer, b[1], b[2]))

    def contact_shapes(self, column, row, net):
        rule = self.rule
        x, y = self.x(column), self.y(row)
        pad = rule["Cnt.a"] + 2 * rule["Cnt.d"]
        return [
            Shape(POLY, centred(x, y, pad, pad), net),
            Shape("cont", centred(x, y, rule["Cnt.a"], rule["Cnt.a"]), net),
            Shape(M1, centred(x, y, rule["Cnt.a"] + 2 * rule["M1.c1"], rule["M1.a"]), net),
        ]

    def pin_landings(self, column, row, net):
        """A pin: a Via1 landing on the nearest Metal2 tracks of the site grid, joined
        to this node by a Metal1 stub along the row."""
        rule = self.rule
        x, y = self.x(column), self.y(row)
        cap = (rule["V1.a"] + 2 * rule["V1.c1"]) // 2
        height = rule["V1.a"] + 2 * rule["V1.c"]
        half = rule["M1.a"] // 2
        site = self.frame.site
        below = x // site * site
        for track in (below, below + site):
            if not cap <= track - self.side_margin[M1] or track + cap > self.width - self.side_margin[M1]:
                continue
            landing = Rect(track - cap, y - height // 2, track + cap, y + height - height // 2)
            stub = Rect(min(x, track) - half, y - half, max(x, track) + half, y + half)
            access = centred(track, y, 2 * cap, 2 * cap)
            yield track, [Shape(M1, landing, net), Shape(M1, stub, net),
                          Shape(M2, access, net, keepout=True)]

    def via_shapes(self, column, row, net):
        rule = self.rule
        x, y = self.x(column), self.y(row)
        cut = rule["V1.a"]
        return [
            Shape("via1", centred(x, y, cut, cut), net),
            Shape(M1, centred(x, y, cut + 2 * rule["V1.c1"], cut + 2 * rule["V1.c"]), net),
            Shape(M2, centred(x, y, cut + 2 * rule["M2.c"], cut + 2 * rule["M2.c1"]), net),
        ]


class Router:
    # Costs per nm of wire, and per via or contact in nm of wire. Metal2 is preferred
    # for long horizontal runs and Metal1 for the drops between them, as in two-layer
    # channel routing.
    COST = {M1: 1.0, M2: 1.0, POLY: 3.0}
    ACROSS = {M1: 1.5, M2: 1.0, POLY: 1.0}
    ALONG = {M1: 1.0, M2: 3.0, POLY: 1.0}
    CONTACT_COST = 400
    VIA_COST = 300
    STUB_COST = 2.0
    SHARE_COST = 300
    SHARE_GROWTH = 1.15
    HISTORY_STEP = 300
    PIN_COST = 300

    def __init__(self, grid, nets, pins=(), rounds=100):
        self.grid = grid
        self.pins = set(pins)
        self.nets = {net.name: net for net in nets}
        self.order = [net.name for net in nets]
        self.rounds = rounds
        self.fixed = Space(grid.fixed)
        self.routed = Space()
        self.history = defaultdict(float)
        self.share = 1.0
        self.owner = {}
        self._fixed_cache = {}
        self._own_fixed()

    def _own_fixed(self):
        """Grid nodes that lie inside a fixed shape belong to its net."""
        grid = self.grid
        for layer in (POLY, M1, M2):
            for column in range(len(grid.columns)):
                for row in range(len(grid.rows)):
                    rect = grid.node_rect(layer, column, row)
                    for shape in self.fixed.near(layer, rect, 0):
                        if shape.layer == layer and _inside(rect, shape.rect):
                            self.owner[(layer, column, row)] = shape.net
                            break

    # spacing
    def _neighbours(self, space, shape):
        layers = {shape.layer}
        if shape.layer == POLY:
            layers |= {"activ", "cont"}
        if shape.layer == "cont":
            layers |= {"activ", POLY}
        for layer in layers:
            yield from space.near(layer, shape.rect)

    def _within_sides(self, shape):
        margin = self.grid.side_margin.get(shape.layer)
        if margin is None:
            return True
        return shape.rect.x0 >= margin and shape.rect.x1 <= self.grid.width - margin

    def _clash(self, shape, other, net):
        rule = self.grid.rule
        gap = shape.rect.gap(other.rect)
        pair = (shape.layer, other.layer)
        if pair == (POLY, "activ"):
            return False
        if pair == ("cont", "activ"):
            return gap < rule["Cnt.e"]
        if pair in ((POLY, "cont"), ("cont", POLY)):
            if other.net == net:
                return False
            return gap < rule["Cnt.f"]
        if shape.layer != other.layer:
            return False
        need = self.grid.space[shape.layer]
        if other.rail and shape.layer == M1 and shape.rect.run(other.rect) > rule["M1.e.cr"]:
            need = rule["M1.e"]
        if other.net == net:
            if shape.layer in ("via1", "cont"):
                return 0 < gap < need or (gap == 0 and shape.rect != other.rect
                                          and not _inside(shape.rect, other.rect))
            if gap == 0 and (shape.rect.joins(other.rect) or _overlaps(shape.rect, other.rect)):
                return False
            return gap < need
        return gap < need

    def _bridged(self, shape, other, near):
        """Two close shapes of one net make no notch where a third fills the gap."""
        box = _gap_box(shape.rect, other.rect)
        return any(third.net == shape.net and third.layer == shape.layer
                   and _inside(box, third.rect) for third in near)

    def _own_poly_cut(self, shape, net):
        """The part of a poly shape that lies outside its own net's fixed poly, which
        alone must keep Gat.d from Activ; a wire along a gate's own finger may not."""
        pieces = [shape.rect]
        for other in self.fixed.near(POLY, shape.rect, 0):
            if other.layer != POLY or other.net != net:
                continue
            cut = []
            for piece in pieces:
                if not (other.rect.x0 <= piece.x0 and piece.x1 <= other.rect.x1):
                    cut.append(piece)
                    continue
                if piece.y0 < other.rect.y0:
                    cut.append(Rect(piece.x0, piece.y0, piece.x1, min(piece.y1, other.rect.y0)))
                if piece.y1 > other.rect.y1:
                    cut.append(Rect(piece.x0, max(piece.y0, other.rect.y1), piece.x1, piece.y1))
            pieces = [piece for piece in cut if piece.y1 > piece.y0]
        return pieces

    def _check(self, space, shapes, net, hard):
        """Nets whose shapes in this space clash with the given shapes; None where a
        clash is with a hard shape (a fixed one, or one of the same net)."""
        clashes = set()
        for shape in shapes:
            if shape.layer == POLY and hard:
                for piece in self._own_poly_cut(shape, net):
                    for activ in space.near("activ", piece):
                        if piece.gap(activ.rect) < self.grid.rule["Gat.d"]:
                            return None
            near = list(self._neighbours(space, shape))
            for other in near:
                if not self._clash(shape, other, net):
                    continue
                if other.net == net and other.layer == shape.layer:
                    if self._bridged(shape, other, near + shapes + self._same_net_fixed(shape, net)):
                        continue
                if hard:
                    return None
                clashes.add(other.net)
        return clashes

    def _same_net_fixed(self, shape, net):
        return [other for other in self.fixed.near(shape.layer, shape.rect) if other.net == net]

    def fixed_ok(self, move, net):
        key = (move.source, move.target, net)
        if key not in self._fixed_cache:
            ok = all(self._within_sides(shape) for shape in move.shapes)
            if ok:
                ok = self._check(self.fixed, move.shapes, net, hard=True) is not None
            self._fixed_cache[key] = ok
        return self._fixed_cache[key]

    def legal(self, shapes, net):
        """Spacing of loose shapes against everything drawn so far."""
        if not all(self._within_sides(shape) for shape in shapes):
            return False
        if self._check(self.fixed, shapes, net, hard=True) is None:
            return False
        clashes = self._check(self.routed, shapes, net, hard=False)
        return clashes is not None and not clashes

    # graph
    def moves(self, node, net):
        grid = self.grid
        if node[0] == "pin":
            return
        if node[0] == "gate":
            for target, rects in grid.gate_access.get(node, []):
                yield Move(node, target, [Shape(POLY, rect, net) for rect in rects],
                           self.STUB_COST * _length(rects))
            return
        layer, column, row = node
        steps = [(column - 1, row), (column + 1, row), (column, row - 1), (column, row + 1)]
        if layer == POLY:
            steps[0] = (grid.gate_step(column, -1), row)
            steps[1] = (grid.gate_step(column, 1), row)
        elif layer == M2:
            steps = [grid.m2_step(column, row, -1, False), grid.m2_step(column, row, 1, False),
                     grid.m2_step(column, row, -1, True), grid.m2_step(column, row, 1, True)]
            steps = [step or (None, None) for step in steps]
        for c, r in steps:
            if c is None or not (0 <= c < len(grid.columns) and 0 <= r < len(grid.rows)):
                continue
            target = (layer, c, r)
            rect = grid.edge_rect(layer, node, target)
            across = abs(grid.x(c) - grid.x(column))
            along = abs(grid.y(r) - grid.y(row))
            cost = self.COST[layer] * (across * self.ACROSS[layer] + along * self.ALONG[layer])
            yield Move(node, target, [Shape(layer, rect, net)], cost)
        if layer == POLY:
            yield Move(node, (M1, column, row), grid.contact_shapes(column, row, net), self.CONTACT_COST)
            for gate, rects in grid.gate_entry.get(node, ()):
                if gate[-1] == net:
                    yield Move(node, gate, [Shape(POLY, rect, net) for rect in rects],
                               self.STUB_COST * _length(rects))
        elif layer == M1:
            if net in self.pins:
                for track, shapes in grid.pin_landings(column, row, net):
                    yield Move(node, ("pin", net), shapes, self.PIN_COST + abs(track - grid.x(column)))
            if grid.x(column) in grid.gate_columns:
                yield Move(node, (POLY, column, row), grid.contact_shapes(column, row, net),
                           self.CONTACT_COST)
            if column in grid.m2_columns and row in grid.m2_rows:
                yield Move(node, (M2, column, row), grid.via_shapes(column, row, net), self.VIA_COST)
        else:
            yield Move(node, (M1, column, row), grid.via_shapes(column, row, net), self.VIA_COST)

    def _enterable(self, target, net):
        if target[0] in ("gate", "pin"):
            return target[-1] == net
        if target[0] == POLY and self.grid.x(target[1]) in self.grid.split_columns:
            # a split column's channel belongs to neither of its gates
            y = self.grid.y(target[2])
            if self.grid.frame.n_top < y < self.grid.frame.p_bottom:
                return False
        owner = self.owner.get(target)
        return owner is None or owner == net

    def search(self, net, sources, targets):
        """Cheapest path from the tree to any target node; routed wires of other nets
        are passable at the sharing cost."""
        best = {node: 0.0 for node in sources}
        back = {}
        heap = [(0.0, index, node) for index, node in enumerate(sorted(sources, key=repr))]
        heapq.heapify(heap)
        counter = len(heap)
        while heap:
            cost, _, node = heapq.heappop(heap)
            if cost > best.get(node, float("inf")):
                continue
            if node in targets:
                path = []
                while node in back:
                    node, move = back[node]
                    path.append(move)
                return list(reversed(path))
            for move in self.moves(node, net):
                if not self._enterable(move.target, net) or not self.fixed_ok(move, net):
                    continue
                clashes = self._check(self.routed, move.shapes, net, hard=False)
                if clashes is None:
                    continue
                step = move.cost + self.history[move.target] + self.SHARE_COST * self.share * len(clashes)
                total = cost + step
                if total < best.get(move.target, float("inf")):
                    best[move.target] = total
                    back[move.target] = (node, move)
                    counter += 1
                    heapq.heappush(heap, (total, counter, move.target))
        return None

    def rip(self, name):
        for move in self.nets[name].routed:
            for shape in move.shapes:
                self.routed.discard(shape)
        self.nets[name].routed = []

    def route_net(self, name):
        net = self.nets[name]
        tree = set(net.terminals[0])
        pending = [set(terminal) for terminal in net.terminals[1:]]
        while pending:
            targets = set().union(*pending)
            path = self.search(name, tree, targets)
            if path is None:
                raise RoutingError(f"net {name} can't reach all its terminals")
            for move in path:
                for shape in move.shapes:
                    self.routed.add(shape)
                net.routed.append(move)
                tree.add(move.target)
            reached = path[-1].target if path else next(iter(tree & targets))
            for terminal in pending:
                if reached in terminal:
                    tree |= terminal
                    pending.remove(terminal)
                    break

    def shared_moves(self):
        """Moves of every net whose shapes clash with another net's routed shapes."""
        found = []
        for name in self.order:
            for move in self.nets[name].routed:
                clashes = self._check(self.routed, move.shapes, name, hard=False)
                if clashes:
                    found.append(move)
        return found

    def run(self):
        for _ in range(self.rounds):
            for name in self.order:
                self.rip(name)
                self.route_net(name)
            shared = self.shared_moves()
            if not shared:
                return self.nets
            for move in shared:
                self.history[move.target] += self.HISTORY_STEP
            self.share *= self.SHARE_GROWTH
        raise RoutingError(f"nets still share wires after {self.rounds} rounds")


def _gap_box(a, b):
    xs = sorted((a.x0, a.x1, b.x0, b.x1))
    ys = sorted((a.y0, a.y1, b.y0, b.y1))
    return Rect(xs[1], ys[1], xs[2], ys[2])


def _inside(inner, outer):
    return (outer.x0 <= inner.x0 and inner.x1 <= outer.x1
            and outer.y0 <= inner.y0 and inner.y1 <= outer.y1)


def _overlaps(a, b):
    return min(a.x1, b.x1) > max(a.x0, b.x0) and min(a.y1, b.y1) > max(a.y0, b.y0)


def _length(rects):
    return sum(max(rect.width, rect.height) for rect in rects)

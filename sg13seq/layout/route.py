"""Negotiated-congestion routing on the cell's grid.

Each net is grown as a tree of shortest paths from one terminal to the next. At first
an element that clashes with another net's only costs extra; after every round the
elements still in dispute get a lasting history cost and the price of sharing grows,
until no two nets clash or the rounds run out.
"""

import heapq
from collections import defaultdict
from dataclasses import dataclass, field



class RoutingError(Exception):
    def __init__(self, message, nets=(), places=(), unreachable=False):
        super().__init__(message)
        self.nets = sorted(nets)
        self.places = list(places)
        self.unreachable = unreachable


@dataclass
class Net:
    name: str
    terminals: list
    signal: str = None
    held: list = field(default_factory=list)

    def __post_init__(self):
        if self.signal is None:
            self.signal = self.name


class Router:
    SHARE = 100.0
    SHARE_GROWTH = 1.15
    # The price of sharing stops growing at ten times its start, so that the history
    # of the places still in dispute keeps steering the search late in a run.
    SHARE_LIMIT = 10.0
    HISTORY_STEP = 100.0
    REACH = 6

    def __init__(self, grid, nets, rounds=150):
        self.grid = grid
        self.nets = {net.name: Net(net.name, net.terminals, net.signal) for net in nets}
        self.order = [net.name for net in nets]
        self.rounds = rounds
        self.holders = [defaultdict(int) for _ in grid.elements]
        self.distinct = [0] * len(grid.elements)
        self.hard_count = [0] * len(grid.elements)
        self.history = [0.0] * len(grid.elements)
        self.share = 1.0
        self.rounds_run = 0
        self.windows = {net.name: self._window(net) for net in nets}

    # bookkeeping
    def _window(self, net):
        columns = []
        for terminal in net.terminals:
            for vertex in terminal:
                columns.extend(self.grid.columns_of(vertex))
        if not columns:
            return 0, len(self.grid.columns) - 1
        return max(0, min(columns) - self.REACH), min(len(self.grid.columns) - 1, max(columns) + self.REACH)

    def _take(self, name, element, sign):
        holders, distinct = self.holders, self.distinct
        for other in [element] + self.grid.clashes[element]:
            before = holders[other][name]
            holders[other][name] = before + sign
            if before == 0:
                distinct[other] += 1
            elif before + sign == 0:
                distinct[other] -= 1
        for other in self.grid.hard[element]:
            self.hard_count[other] += sign

    def rip(self, name):
        net = self.nets[name]
        for element in net.held:
            self._take(net.signal, element, -1)
        net.held = []

    def others(self, element, name):
        return self.distinct[element] - (self.holders[element].get(name, 0) > 0)

    def price(self, element, name):
        crowd = self.others(element, name) + self.hard_count[element]
        base = self.grid.elements[element].cost + self.history[element]
        return base + (base + self.SHARE) * self.share * crowd

    # search
    def _search(self, signal, sources, targets, window):
        grid = self.grid
        owner = grid.owner
        low, high = window
        guess = self._estimate(targets)
        best = {vertex: 0.0 for vertex in sources}
        back = {}
        heap = [(guess(vertex), 0.0, vertex) for vertex in sorted(sources)]
        heapq.heapify(heap)
        while heap:
            _, cost, vertex = heapq.heappop(heap)
            if cost > best.get(vertex, float("inf")):
                continue
            if vertex in targets:
                path = []
                while vertex in back:
                    arc, previous = back[vertex]
                    path.append((arc, vertex))
                    vertex = previous
                return path
            # A pin is reached through its pad, never left through another one; a
            # diffusion may be left through its other contacts.
            if vertex == grid.port["pin"] or (grid.elements[vertex].kind == "port" and vertex not in sources):
                continue
            for arc, other in grid.adjacent[vertex]:
                if not grid.usable(arc, signal):
                    continue
                element = grid.elements[other]
                if element.kind == "port":
                    if other not in targets:
                        continue
                    step = self.price(arc, signal)
                else:
                    if not low <= element.place[1] <= high or not grid.usable(other, signal):
                        continue
                    step = self.price(arc, signal)
                    if owner.get(other) != signal:
                        step += self.price(other, signal)
                total = cost + step
                if total < best.get(other, float("inf")):
                    best[other] = total
                    back[other] = (arc, vertex)
                    heapq.heappush(heap, (total + guess(other), total, other))
        return None

    def _estimate(self, targets):
        """A lower bound of the cost from a vertex to the targets: the Metal1 length to
        their bounding box, since no step costs less per nm."""
        grid = self.grid
        if grid.port["pin"] in targets:
            return lambda vertex: 0.0
        xs, ys = [], []
        for vertex in targets:
            place = grid.elements[vertex].place
            if grid.elements[vertex].kind == "node":
                xs.append(grid.columns[place[1]])
                ys.append(grid.rows[place[2]])
            else:
                xs.append(grid.columns[place[1]])
                ys.extend((grid.rows[0], grid.rows[-1]))
        x0, x1, y0, y1 = min(xs), max(xs), min(ys), max(ys)
        points = grid.points

        def guess(vertex):
            point = points.get(vertex)
            if point is None:
                return 0.0
            x, y = point
            return max(0, x0 - x, x - x1) + max(0, y0 - y, y - y1)
        return guess

    def route_net(self, name):
        net = self.nets[name]
        signal = net.signal
        grid = self.grid
        tree = set(net.terminals[0])
        pending = [set(terminal) for terminal in net.terminals[1:]]
        window = self.windows[name]
        while pending:
            targets = set().union(*pending)
            path = self._search(signal, tree, targets, window)
            if path is None:
                where = sorted(grid.elements[vertex].place for vertex in targets)[:3]
                raise RoutingError(f"net {name} can't reach its terminal at {where}", nets=[signal],
                                   unreachable=True)
            for arc, vertex in path:
                net.held.append(arc)
                self._take(signal, arc, 1)
                if grid.elements[vertex].kind == "node" and grid.owner.get(vertex) != signal:
                    net.held.append(vertex)
                    self._take(signal, vertex, 1)
                tree.add(vertex)
            reached = path[0][1] if path else next(iter(tree & targets))
            for terminal in pending:
                if reached in terminal:
                    tree |= terminal
                    pending.remove(terminal)
                    break

    # rounds
    def disputed(self):
        found = set()
        for net in self.nets.values():
            for element in net.held:
                if self.others(element, net.signal) or self.hard_count[element]:
                    found.add((net.signal, element))
        return found

    def run(self):
        for round_number in range(self.rounds):
            self.rounds_run = round_number + 1
            for name in self.order:
                self.rip(name)
                self.route_net(name)
            disputed = self.disputed()
            if not disputed:
                return self.nets
            for _, element in disputed:
                self.history[element] += self.HISTORY_STEP
            self.share = min(self.share * self.SHARE_GROWTH, self.SHARE_LIMIT)
        disputed = self.disputed()
        nets = {signal for signal, _ in disputed}
        columns = sorted(c for _, element in disputed for c in self.grid.columns_of(element))
        raise RoutingError(f"nets still clash after {self.rounds} rounds: {', '.join(sorted(nets))}",
                           nets=nets, places=[self.grid.columns[c] for c in columns])

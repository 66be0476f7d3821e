"""Exact routing of a cell's grid as one CP-SAT model.

Each net is a tree grown from one of its terminals: every arc it holds points one way,
every vertex it reaches has one arc pointing into it, and one unit of flow for each
other terminal runs from the root along those arcs. The grid's clash and hard pairs
limit what different nets hold, and the summed element cost is minimised. One worker,
a fixed seed and a deterministic-time limit give one routing on every machine.
"""

from ortools.sat.python import cp_model

from .grid import Joins
from .route import Router

# Deterministic seconds; about a minute of CPU for sg13seq_dfsbp_1, half of it presolve.
LIMIT = 12.0
SEED = 1
REACH = Router.REACH

# Element costs come in halves; doubled, they are the integers the solver takes.
COST_SCALE = 2


class _Tree:
    """One net's variables: the elements it holds, the direction of each arc and the
    flow to each terminal."""

    def __init__(self, model, grid, net):
        self.signal = net.signal
        self.held = {}
        self.reached = {}
        self.links = []
        self.flows = {}
        self.key = _contract(net.terminals)
        self.terminals = sorted(set(self.key.values()))
        if len(self.terminals) < 2:
            return

        # vertices: terminals contracted, usable nodes inside the window
        low, high = _window(grid, net)
        keep = {}
        for vertex, element in enumerate(grid.elements):
            if vertex in self.key:
                keep[vertex] = self.key[vertex]
            elif element.kind == "node" and low <= element.place[1] <= high and grid.usable(vertex, self.signal):
                keep[vertex] = vertex
        arcs = sorted({arc for vertex in keep for arc, other in grid.adjacent[vertex]
                       if other in keep and keep[vertex] != keep[other] and grid.usable(arc, self.signal)})

        # A pin is a leaf: nothing points out of it, so it is reached through one pad
        # and never passed. The root is therefore another terminal.
        pin = self.key.get(grid.port["pin"])
        self.root = next(terminal for terminal in self.terminals if terminal != pin)

        # arcs and their directions
        incoming, outgoing, touching = {}, {}, {}
        for arc in arcs:
            chosen = self.held[arc] = model.new_bool_var(f"{self.signal} {arc}")
            ends = [keep[end] for end in grid.elements[arc].ends]
            directions = []
            for tail, head in (ends, ends[::-1]):
                if head == self.root or tail == pin:
                    continue
                link = model.new_bool_var(f"{self.signal} {arc} to {head}")
                directions.append(link)
                self.links.append((arc, tail, head, link))
                incoming.setdefault(head, []).append(link)
                outgoing.setdefault(tail, []).append(link)
            model.add(chosen == sum(directions))
            for end in ends:
                if end not in self.terminals:
                    touching.setdefault(end, []).append(chosen)

        # one arc into each vertex reached, and none left hanging
        for terminal in self.terminals:
            if terminal != self.root:
                model.add_exactly_one(incoming.get(terminal, []))
        for vertex, arcs_here in sorted(touching.items()):
            reached = self.reached[vertex] = model.new_bool_var(f"{self.signal} {vertex}")
            if grid.owner.get(vertex) != self.signal:
                self.held[vertex] = reached
            for chosen in arcs_here:
                model.add_implication(chosen, reached)
            model.add(sum(incoming.get(vertex, [])) == reached)
            model.add_bool_or(outgoing.get(vertex, [])).only_enforce_if(reached)

        # a unit of flow from the root to each other terminal
        for terminal in self.terminals:
            if terminal == self.root:
                continue
            balance = {}
            for arc, tail, head, link in self.links:
                flow = self.flows[terminal, arc, tail] = model.new_bool_var(f"{self.signal} {arc} for {terminal}")
                model.add_implication(flow, link)
                balance.setdefault(tail, []).append(flow)
                balance.setdefault(head, []).append(-flow)
            for vertex in dict.fromkeys(list(balance) + self.terminals):
                supply = 1 if vertex == self.root else -1 if vertex == terminal else 0
                model.add(sum(balance.get(vertex, [])) == supply)

    def add_hint(self, model, grid, elements):
        """Hints every variable from the elements that the net held: arcs pointing away
        from the root as far as they reach it, and the flows along them."""
        wanted = set(elements)
        ahead = {}
        for arc, tail, head, _ in self.links:
            if arc in wanted:
                ahead.setdefault(tail, []).append((arc, head))
        parent = {self.root: None}
        queue = [self.root]
        for vertex in queue:
            for arc, head in ahead.get(vertex, []):
                if head not in parent:
                    parent[head] = (arc, vertex)
                    queue.append(head)
        used = {step for step in parent.values() if step}
        arcs = {arc for arc, _ in used}

        for arc, tail, _, link in self.links:
            model.add_hint(link, (arc, tail) in used)
        for element, chosen in self.held.items():
            if grid.elements[element].kind != "node":
                model.add_hint(chosen, element in arcs)
        for vertex, reached in self.reached.items():
            model.add_hint(reached, any(arc in arcs for arc, _ in grid.adjacent[vertex]))
        for terminal in self.terminals:
            path = set()
            vertex = terminal
            while parent.get(vertex):
                path.add(parent[vertex])
                vertex = parent[vertex][1]
            for arc, tail, _, _ in self.links:
                if (terminal, arc, tail) in self.flows:
                    model.add_hint(self.flows[terminal, arc, tail], (arc, tail) in path)


def solve(grid, nets, hint=None, limit=LIMIT, seed=SEED):
    """Routes all nets at once. Returns (held, "solved") with held as signal -> element
    ids, or (None, reason) when the model is infeasible or undecided at its limit.
    hint is a routing in the same form, clashes allowed."""
    _check(grid, nets, hint)
    model = cp_model.CpModel()
    trees = [_Tree(model, grid, net) for net in nets]

    holders = {}
    for tree in trees:
        for element, chosen in tree.held.items():
            holders.setdefault(element, []).append((tree, chosen))

    # exclusive use
    for element, found in sorted(holders.items()):
        if len(found) > 1:
            model.add_at_most_one([chosen for _, chosen in found])

    # Clashes between nets, each pair once from its side with fewer holders. A pair is
    # left out where nodes held along with its arcs already clash or coincide, which
    # drops most pairs of wires.
    along = {element: [end for end in grid.elements[element].ends
                       if all(end in tree.held for tree, _ in found)]
             for element, found in holders.items()}
    for a in sorted(holders):
        for b in grid.clashes[a]:
            if b <= a or b not in holders or _covered(grid, a, b, along):
                continue
            near, far = (a, b) if len(holders[a]) <= len(holders[b]) else (b, a)
            for tree, chosen in holders[near]:
                others = [other for owner, other in holders[far] if owner is not tree]
                if others:
                    model.add_at_most_one([chosen] + others)

    # hard pairs bind one net too
    for a in sorted(holders):
        for b in grid.hard[a]:
            if b > a and b in holders:
                model.add_at_most_one([chosen for _, chosen in holders[a] + holders[b]])

    costs = [(chosen, round(grid.elements[element].cost * COST_SCALE))
             for element, found in sorted(holders.items()) for _, chosen in found]
    model.minimize(cp_model.LinearExpr.weighted_sum([chosen for chosen, _ in costs], [cost for _, cost in costs]))

    for tree in trees:
        if hint and tree.held:
            tree.add_hint(model, grid, hint.get(tree.signal, ()))

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = limit
    # Put the flow and direction links into the relaxation too. It is then the directed
    # Steiner bound, which proves a one-inverter cell optimal in about a second; without
    # them the cell is still open after a minute.
    solver.parameters.linearization_level = 2
    status = solver.solve(model)

    if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return {tree.signal: sorted(element for element, chosen in tree.held.items() if solver.value(chosen))
                for tree in trees}, "solved"
    if status == cp_model.INFEASIBLE:
        return None, "infeasible"
    if status == cp_model.UNKNOWN:
        return None, "undecided at its limit"
    raise RuntimeError(f"CP-SAT ended with status {solver.status_name(status)}: {model.validate()}")


def _check(grid, nets, hint):
    size = len(grid.elements)
    signals = [net.signal for net in nets]
    if len(set(signals)) != len(signals):
        raise ValueError(f"two nets share a signal: {', '.join(sorted(signals))}")
    for net in nets:
        if not net.terminals:
            raise ValueError(f"net {net.name} has no terminals")
        for terminal in net.terminals:
            if not terminal:
                raise ValueError(f"net {net.name} has an empty terminal")
            for vertex in terminal:
                if not isinstance(vertex, int) or not 0 <= vertex < size:
                    raise ValueError(f"net {net.name} has a terminal vertex {vertex!r} outside the grid")
                if grid.elements[vertex].kind not in ("node", "port"):
                    raise ValueError(f"net {net.name} has a terminal on a {grid.elements[vertex].kind}, "
                                     "which is no vertex")
    for signal, elements in (hint or {}).items():
        if signal not in signals:
            raise ValueError(f"the hint names {signal}, which is no net here")
        for element in elements:
            if not isinstance(element, int) or not 0 <= element < size:
                raise ValueError(f"the hint of {signal} holds {element!r}, which is outside the grid")


def _covered(grid, a, b, along):
    """Whether a clash pair is already ruled out by a pair of elements held with it."""
    for first in [a] + along[a]:
        for second in [b] + along[b]:
            if (first, second) != (a, b) and (first == second or second in grid.clashes[first]):
                return True
    return False


def _contract(terminals):
    """Each terminal vertex mapped to its terminal; terminals that share a vertex are
    one."""
    joins = Joins()
    first = {}
    for number, terminal in enumerate(terminals):
        joins.root(number)
        for vertex in terminal:
            if vertex in first:
                joins.join(number, first[vertex])
            else:
                first[vertex] = number
    return {vertex: ("terminal", joins.root(number)) for vertex, number in first.items()}


def _window(grid, net):
    columns = [column for terminal in net.terminals for vertex in terminal for column in grid.columns_of(vertex)]
    if not columns:
        return 0, len(grid.columns) - 1
    return max(0, min(columns) - REACH), min(len(grid.columns) - 1, max(columns) + REACH)

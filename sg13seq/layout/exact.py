"""Exact routing of a cell's grid as one CP-SAT model.

Each net holds a boolean variable for every arc and node in its column window, and a
single-commodity flow from one terminal to all others keeps what it holds connected.
The grid's clash and hard pairs become constraints between the variables, and the
summed element cost is minimised. The solver runs with one worker, a fixed seed and a
deterministic-time limit, so one grid gives one routing on every machine.
"""

from ortools.sat.python import cp_model

from .route import Router

LIMIT = 120.0
SEED = 1
REACH = Router.REACH

# Element costs come in halves; doubled, they are the integers the solver takes.
COST_SCALE = 2


class _Tree:
    """One net's variables: held elements and the flow through its arcs."""

    def __init__(self, model, grid, net):
        self.net = net
        self.signal = net.signal
        self.held = {}
        self.pins = []
        self.flows = []
        self.key = _contract(net.terminals)
        if len(set(self.key.values())) < 2:
            return

        low, high = _window(grid, net)
        keep = {}
        for vertex in range(len(grid.elements)):
            element = grid.elements[vertex]
            if vertex in self.key:
                keep[vertex] = self.key[vertex]
            elif (element.kind == "node" and low <= element.place[1] <= high
                  and grid.usable(vertex, self.signal)):
                keep[vertex] = vertex

        arcs = sorted({arc for vertex in keep for arc, other in grid.adjacent[vertex]
                       if other in keep and keep[vertex] != keep[other] and grid.usable(arc, self.signal)})
        count = len(set(self.key.values()))
        balance = {}
        needs = {}
        for arc in arcs:
            chosen = self.held[arc] = model.new_bool_var(f"{self.signal}/{arc}")
            ends = grid.elements[arc].ends
            forward = model.new_int_var(0, count - 1, f"{self.signal}/{arc}+")
            backward = model.new_int_var(0, count - 1, f"{self.signal}/{arc}-")
            model.add(forward + backward <= (count - 1) * chosen)
            model.add(chosen <= forward + backward)
            self.flows.append((arc, forward, backward))
            first, second = (keep[end] for end in ends)
            balance.setdefault(first, []).extend([(-1, forward), (1, backward)])
            balance.setdefault(second, []).extend([(1, forward), (-1, backward)])
            if grid.elements[arc].kind == "pin":
                self.pins.append(chosen)
            for end in ends:
                if keep[end] == end and grid.owner.get(end) != self.signal:
                    needs.setdefault(end, []).append(chosen)

        # nodes held exactly where an arc runs
        for node, touching in sorted(needs.items()):
            held = self.held[node] = model.new_bool_var(f"{self.signal}/{node}")
            for chosen in touching:
                model.add_implication(chosen, held)
            model.add_bool_or(touching).only_enforce_if(held)

        # flow balance: the root sends one unit to every other terminal
        root = self.key[min(net.terminals[0])]
        terminals = set(self.key.values())
        for vertex in dict.fromkeys(list(balance) + sorted(terminals)):
            terms = balance.get(vertex, [])
            demand = 0 if vertex not in terminals else 1 - count if vertex == root else 1
            model.add(cp_model.LinearExpr.weighted_sum([var for _, var in terms],
                                                       [sign for sign, _ in terms]) == demand)

        # a pin is reached through one pad and never passed
        if len(self.pins) > 1:
            model.add_at_most_one(self.pins)


def solve(grid, nets, hint=None, limit=LIMIT, seed=SEED):
    """Routes all nets at once. Returns (held, "solved") with held as signal -> element
    ids, or (None, reason) when the model is infeasible or undecided at its limit."""
    _check(grid, nets, hint)
    model = cp_model.CpModel()
    trees = [_Tree(model, grid, net) for net in nets]

    holders = {}
    holder_trees = {}
    for number, tree in enumerate(trees):
        for element, chosen in tree.held.items():
            holders.setdefault(element, []).append((tree.signal, chosen))
            holder_trees.setdefault(element, []).append(number)

    # exclusive use
    for element, found in sorted(holders.items()):
        if len(found) > 1:
            model.add_at_most_one([chosen for _, chosen in found])

    # Clashes between nets, each pair once from its side with fewer holders. A pair is
    # left out where the node ends held along with its arcs already clash or coincide,
    # which drops most wire pairs.
    along = {}
    for element, found in holders.items():
        ends = [end for end in grid.elements[element].ends if end in holders]
        along[element] = [end for end in ends
                          if all(end in trees[number].held for number in holder_trees[element])]
    for a in sorted(holders):
        for b in grid.clashes[a]:
            if b <= a or b not in holders or _covered(grid, a, b, along):
                continue
            near, far = (a, b) if len(holders[a]) <= len(holders[b]) else (b, a)
            for signal, chosen in holders[near]:
                others = [other for owner, other in holders[far] if owner != signal]
                if others:
                    model.add_at_most_one([chosen] + others)

    # hard pairs bind one net too
    for a in sorted(holders):
        for b in grid.hard[a]:
            if b > a and b in holders:
                model.add_at_most_one([chosen for _, chosen in holders[a] + holders[b]])

    model.minimize(cp_model.LinearExpr.weighted_sum(
        [chosen for element, found in sorted(holders.items()) for _, chosen in found],
        [round(grid.elements[element].cost * COST_SCALE)
         for element, found in sorted(holders.items()) for _ in found]))

    if hint:
        for tree in trees:
            wanted = set(hint.get(tree.signal, ()))
            for element, chosen in tree.held.items():
                model.add_hint(chosen, element in wanted)

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = limit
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
        raise ValueError(f"two nets share a signal: {sorted(signals)}")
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
                                     "not a vertex")
    for signal, elements in (hint or {}).items():
        if signal not in signals:
            raise ValueError(f"the hint names {signal}, which is no net here")
        for element in elements:
            if not isinstance(element, int) or not 0 <= element < size:
                raise ValueError(f"the hint of {signal} holds {element!r}, which is outside the grid")


def _covered(grid, a, b, along):
    for first in [a] + along[a]:
        for second in [b] + along[b]:
            if (first, second) != (a, b) and (first == second or second in grid.clashes[first]):
                return True
    return False


def _contract(terminals):
    """Each terminal vertex mapped to its terminal's number; terminals that share a
    vertex are one."""
    parent = list(range(len(terminals)))

    def root(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    first = {}
    for number, terminal in enumerate(terminals):
        for vertex in terminal:
            if vertex in first:
                parent[root(number)] = root(first[vertex])
            else:
                first[vertex] = number
    return {vertex: ("terminal", root(number)) for vertex, number in first.items()}


def _window(grid, net):
    columns = [column for terminal in net.terminals for vertex in terminal for column in grid.columns_of(vertex)]
    if not columns:
        return 0, len(grid.columns) - 1
    return max(0, min(columns) - REACH), min(len(grid.columns) - 1, max(columns) + REACH)

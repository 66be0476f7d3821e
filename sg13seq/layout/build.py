"""Cell assembly: template, diffusion runs, contact bars, routing and pins, and the
shapes by layer and net that the GDS and LEF writers take.

A cell that does not route is widened by one contacted pitch at the stage boundary
nearest the nets left in dispute, and routed again, up to a fixed count of widenings.
Each widening is printed with its reason, and a cell that still does not route fails
with the nets that were left.
"""

from collections import defaultdict
from dataclasses import dataclass, field

from ..circuits import GROUND, POWER
from . import device, exact, finish, repair
from . import place as placer
from .grid import ACTIV, CONT, DCONT, M1, POLY, Diffusion, Fixed, Grid
from .route import Net, Router, RoutingError
from .template import Frame, Rect

WIDENINGS = 6
LAYER_NAMES = {M1: "Metal1", POLY: "GatPoly", CONT: "Cont", DCONT: "Cont", ACTIV: "Activ"}

# Template layers that routing keeps clear of, in the order that the grid takes them
TEMPLATE_LAYERS = {"Metal1": M1, "Activ": ACTIV, "Cont": CONT}


@dataclass
class Layout:
    name: str
    width: int
    height: int
    shapes: dict = field(default_factory=lambda: defaultdict(list))
    pins: dict = field(default_factory=dict)
    rails: int = 0
    widenings: list = field(default_factory=list)
    router: str = ""

    def add(self, layer, rect, net=None):
        self.shapes[layer].append((rect, net))

    def pin_shapes(self):
        """Signal pin pads and the two rails, which carry the pin layer and labels."""
        for net, pad in sorted(self.pins.items()):
            yield net, pad
        yield GROUND, Rect(0, -self.rails, self.width, self.rails)
        yield POWER, Rect(0, self.height - self.rails, self.width, self.height + self.rails)


def supply_net(name, rect, frame):
    """The rail that a template shape sits on, where it is metal or a contact, and None for the taps."""
    if name == "Activ":
        return None
    return GROUND if rect.y0 + rect.y1 < frame.height else POWER


def fixed_shapes(frame, placement):
    """Everything that routing keeps clear of, with its net, the drawn runs and the
    diffusions that take contacts."""
    rule = frame.rule
    template = frame.template_shapes(placement.width)
    fixed = [Fixed(layer, rect, supply_net(name, rect, frame))
             for name, layer in TEMPLATE_LAYERS.items() for rect in template[name]]

    gate_net = {}
    for column in placement.gates:
        gate_net[column.n_finger] = column.nmos.gate
        gate_net[column.p_finger] = column.pmos.gate
    pictures = []
    diffusions = []
    fingers = {}
    for kind, runs in placement.runs.items():
        for run in runs:
            picture = device.draw(frame, run, (GROUND, POWER))
            pictures.append(picture)
            fingers.update(picture.poly)
            for rect in picture.activ:
                fixed.append(Fixed(ACTIV, rect, None))
            for name, rect in picture.poly.items():
                fixed.append(Fixed(POLY, rect, gate_net[name]))
            for x, rows in sorted(picture.contacts.items()):
                diffusions.append(Diffusion(kind, x, run.contacts[x], tuple(rows)))

    # a gate column that carries one net is one poly line through the channel
    channel = []
    half = rule["Gat.a"] // 2
    for column in placement.gates:
        if column.shared:
            low, high = fingers[column.n_finger].y0, fingers[column.p_finger].y1
            rect = Rect(column.x - half, low, column.x + rule["Gat.a"] - half, high)
            fixed.append(Fixed(POLY, rect, column.nmos.gate))
            channel.append((column, rect))
    return fixed, pictures, diffusions, fingers, channel


def terminals(grid, placement, fingers, channel, pins):
    """Each net's terminals as sets of grid vertices: its diffusions, its gates and its
    pin."""
    owned = defaultdict(lambda: defaultdict(set))
    for element, net in grid.owner.items():
        layer, column, row = grid.elements[element].place
        owned[net][layer, column].add(element)
    index = {x: column for column, x in enumerate(grid.columns)}
    groups = defaultdict(list)

    for number, diffusion in enumerate(grid.diffusions):
        groups[diffusion.net].append({grid.port["diffusion", number]})

    joined = {column.x: rect for column, rect in channel}
    for column in placement.gates:
        sides = [(column.nmos.gate, [joined[column.x]])] if column.shared else [
            (column.nmos.gate, [fingers[column.n_finger]]), (column.pmos.gate, [fingers[column.p_finger]])]
        for net, rects in sides:
            nodes = {element for element in owned[net][POLY, index[column.x]]
                     if any(grid.elements[element].shapes[0][1].inside(rect) for rect in rects)}
            if not nodes:
                raise RoutingError(f"the gate of {net} at x = {column.x} nm has no routing node", nets=[net])
            groups[net].append(nodes)

    for pin in pins:
        groups[pin].append({grid.port["pin"]})

    signals = [Net(net, [frozenset(terminal) for terminal in found])
               for net, found in groups.items() if len(found) > 1]
    span = {}
    for net in signals:
        columns = [c for terminal in net.terminals for v in terminal for c in grid.columns_of(v)]
        span[net.name] = max(columns) - min(columns) if columns else 0
    signals.sort(key=lambda net: (-span[net.name], net.name))
    return signals


def route(grid, nets, report):
    """Negotiated congestion first. Where that leaves clashes, the nets around them
    are routed again by an exact model in a window with everything else fixed, and
    where that fails too, all nets are routed as one exact model."""
    router = Router(grid, nets)
    try:
        router.run()
        return {net.signal: list(net.held) for net in router.nets.values()}, f"negotiated, {router.rounds_run} rounds"
    except RoutingError as error:
        if error.unreachable:
            raise
        report(f"negotiated congestion stopped: {error}; trying the exact model")
        first = error
    held = {net.signal: list(net.held) for net in router.nets.values()}
    found, reason = repair.repair(grid, nets, held, router.disputed(), report)
    if found is not None:
        return found, "negotiated, then an exact repair"
    report(f"the exact repair is {reason}; trying all nets")
    found, reason = exact.solve(grid, nets, held)
    if found is None:
        raise RoutingError(f"{first}, and the exact model is {reason}", nets=first.nets, places=first.places)
    return found, "exact model"


def build(rules, cell, spacing=None, limit=WIDENINGS, report=print):
    frame = Frame(rules)
    spacing = list(cell.spacing if spacing is None else spacing)
    widenings = []
    while True:
        placement = placer.place(frame, cell, spacing)
        try:
            layout = assemble(frame, cell, placement, report)
        except RoutingError as error:
            if len(widenings) >= limit or not placement.boundaries:
                raise RoutingError(f"{cell.name} does not route after {limit} widenings; "
                                   f"nets left: {', '.join(error.nets) or 'none named'} ({error})",
                                   nets=error.nets) from error
            boundary = _busiest_boundary(placement, error.places)
            spacing[boundary] += 1
            note = (f"{cell.name}: one contacted pitch more between {cell.stages[boundary].name} and "
                    f"{cell.stages[boundary + 1].name}, because {error}")
            widenings.append(note)
            report(note)
            continue
        layout.widenings = widenings
        layout.spacing = spacing
        return layout


def _busiest_boundary(placement, places):
    """The stage boundary with the most disputed places nearest to it."""
    boundaries = placement.boundaries
    counts = [0] * len(boundaries)
    for x in places:
        counts[min(range(len(boundaries)), key=lambda index: (abs(boundaries[index] - x), index))] += 1
    return max(range(len(boundaries)), key=lambda index: (counts[index], -index))


def assemble(frame, cell, placement, report=print):
    fixed, pictures, diffusions, fingers, channel = fixed_shapes(frame, placement)
    pins = cell.outputs + cell.inputs
    gate_columns = {column.x for column in placement.gates}
    grid = Grid(frame, placement.width, placement.columns, fixed, diffusions, pins, gate_columns)
    nets = terminals(grid, placement, fingers, channel, pins)
    held, method = route(grid, nets, report)
    occupancy = finish.Occupancy(grid, held)
    finish.add_contacts(grid, occupancy)
    fixed_by_net = defaultdict(list)
    for shape in fixed:
        if shape.layer in (M1, POLY) and shape.net is not None:
            fixed_by_net[shape.net, shape.layer].append(shape.rect)
    finish.grow_islands(grid, occupancy, frame.rule["M1.d"] * 1000)
    fills = finish.close_gaps(grid, occupancy, fixed_by_net)

    layout = Layout(cell.name, placement.width, frame.height, rails=frame.rail_half, router=method)
    for name, rects in frame.template_shapes(placement.width).items():
        for rect in rects:
            layout.add(name, rect, supply_net(name, rect, frame) if name == "Metal1" else None)
    for picture in pictures:
        for rect in picture.activ:
            layout.add("Activ", rect)
        for rect in picture.poly.values():
            layout.add("GatPoly", rect)
    for column, rect in channel:
        layout.add("GatPoly", rect, column.nmos.gate)
    for signal, elements in sorted(held.items()):
        for element in elements:
            item = grid.elements[element]
            for layer, rect in item.shapes:
                layout.add(LAYER_NAMES[layer], rect, signal)
            if item.kind == "pin":
                layout.pins[signal] = item.shapes[0][1]
    for (signal, layer), rects in sorted(fills.items()):
        for rect in rects:
            layout.add(LAYER_NAMES[layer], rect, signal)
    missing = [pin for pin in pins if pin not in layout.pins]
    if missing:
        raise RoutingError(f"pins without a pad: {', '.join(missing)}", nets=missing)
    return layout

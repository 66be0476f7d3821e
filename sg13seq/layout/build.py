"""Cell assembly: template, strips, contact bars, pins and routing, and the shapes
by layer and net that the GDS and LEF writers take."""

from collections import defaultdict
from dataclasses import dataclass, field

from ..circuits import GROUND, POWER
from . import device
from . import place as placer
from .route import M1, M2, POLY, Grid, Move, Net, Router, RoutingError, Shape
from .template import Frame, Rect


@dataclass
class Layout:
    name: str
    width: int
    height: int
    shapes: dict = field(default_factory=lambda: defaultdict(list))
    pins: dict = field(default_factory=dict)
    placement: object = None
    rails: int = 0

    def add(self, layer, rect, net=None):
        self.shapes[layer].append((rect, net))

    def pin_shapes(self):
        """Signal pin bars and the two rails, which carry the pin layer and labels."""
        for net, bar in self.pins.items():
            yield net, bar
        yield GROUND, Rect(0, -self.rails, self.width, self.rails)
        yield POWER, Rect(0, self.height - self.rails, self.width, self.height + self.rails)


def contact_bars(frame, placement):
    """Metal1 over each contact stack, with a sideways end cap on the contact nearest
    the channel and a strap to the rail for a power stack."""
    rule = frame.rule
    half = rule["M1.a"] // 2
    cap = rule["Cnt.a"] // 2 + rule["M1.c1"]
    nets = {column.x: column.nets for column in placement.contacts}
    bars = []
    for strips in placement.strips.values():
        for strip in strips:
            for x, contacts in strip.contacts.items():
                net = nets[x][strip.kind]
                # the channel side gets the sideways cap, the far side a plain end cap
                near = contacts[0]
                if strip.kind == "n":
                    low = min(contact.y0 for contact in contacts) - rule["M1.c1"]
                    high = near.y1
                else:
                    low = near.y0
                    high = max(contact.y1 for contact in contacts) + rule["M1.c1"]
                if net == GROUND:
                    low = 0
                if net == POWER:
                    high = frame.height
                rects = [Rect(x - half, low, x + half, high), Rect(x - cap, near.y0, x + cap, near.y1)]
                bars.append(Bar(strip.kind, net, rects, strip))
    return bars


@dataclass
class Bar:
    kind: str
    net: str
    rects: list
    strip: object


def _channel_poly(frame, placement):
    """A gate column whose two devices share their input is one poly line."""
    rule = frame.rule
    shapes = []
    half = rule["Gat.a"] // 2
    for column in placement.gates:
        if column.nmos.gate == column.pmos.gate:
            shapes.append((column.nmos.gate, Rect(column.x - half, frame.n_top,
                                                  column.x + rule["Gat.a"] - half, frame.p_bottom)))
    return shapes


def _gate_access(frame, placement, grid):
    """Poly stubs from each gate's end caps to the routing rows beside its strip."""
    rule = frame.rule
    half = rule["Gat.a"] // 2
    access = {}
    terminals = {}
    fingers = {}
    for strips in placement.strips.values():
        for strip in strips:
            for device, poly in strip.poly.items():
                fingers[device] = poly
    for column in placement.gates:
        index = grid.columns.index(column.x)
        shared = column.nmos.gate == column.pmos.gate
        n_poly = fingers[column.nmos.name]
        p_poly = fingers[column.pmos.name]
        sides = [("np", column.nmos.gate, n_poly.y0, p_poly.y1)] if shared else [
            ("n", column.nmos.gate, n_poly.y0, n_poly.y1),
            ("p", column.pmos.gate, p_poly.y0, p_poly.y1),
        ]
        for side, net, low, high in sides:
            key = ("gate", column.x, side, net)
            entries = []
            for row, y in enumerate(grid.rows):
                node = (POLY, index, row)
                # a split column's two gates both reaching into the channel would
                # block each other, so each reaches out past its own strip
                if side != "np" and frame.n_top < y < frame.p_bottom:
                    continue
                if y + half <= low + rule["Gat.c"]:
                    stub = Rect(column.x - half, y - half, column.x + rule["Gat.a"] - half, max(low, y + half))
                elif y - half >= high - rule["Gat.c"]:
                    stub = Rect(column.x - half, min(high, y - half), column.x + rule["Gat.a"] - half, y + half)
                else:
                    continue
                entries.append((node, [stub]))
            access[key] = entries
            terminals[key] = net
    return access, terminals


def _fixed_shapes(frame, placement, template, bars):
    """Everything the router must keep clear of, with the net it belongs to."""
    fixed = [
        Shape(M1, Rect(0, -frame.rail_half, placement.width, frame.rail_half), GROUND, fixed=True, rail=True),
        Shape(M1, Rect(0, frame.height - frame.rail_half, placement.width, frame.height + frame.rail_half),
              POWER, fixed=True, rail=True),
    ]
    for rect in template["Activ"]:
        fixed.append(Shape("activ", rect, None, fixed=True))
    for rect in template["Cont"]:
        fixed.append(Shape("cont", rect, GROUND if rect.y0 < frame.height // 2 else POWER, fixed=True))
    gate_net = {}
    for column in placement.gates:
        gate_net[column.nmos.name] = column.nmos.gate
        gate_net[column.pmos.name] = column.pmos.gate
    nets = {column.x: column.nets for column in placement.contacts}
    for strips in placement.strips.values():
        for strip in strips:
            for rect in strip.activ:
                fixed.append(Shape("activ", rect, None, fixed=True))
            for device, rect in strip.poly.items():
                fixed.append(Shape(POLY, rect, gate_net[device], fixed=True))
            for x, contacts in strip.contacts.items():
                for contact in contacts:
                    fixed.append(Shape("cont", contact, nets[x][strip.kind], fixed=True))
    for net, rect in _channel_poly(frame, placement):
        fixed.append(Shape(POLY, rect, net, fixed=True))
    for bar in bars:
        for rect in bar.rects:
            fixed.append(Shape(M1, rect, bar.net, fixed=True))
    return fixed


def spreads(frame, spacing):
    """Routing room at each stage boundary, in nm, from a cell's spacing units."""
    unit = device.contacted_pitch(frame) // 2
    return {index: units * unit for index, units in enumerate(spacing) if units}


def build(rules, cell, spacing=None, rounds=None):
    frame = Frame(rules)
    spacing = cell.spacing if spacing is None else spacing
    placement = placer.place(frame, cell, spread=spreads(frame, spacing))
    template = frame.template_shapes(placement.width)
    bars = contact_bars(frame, placement)
    fixed = _fixed_shapes(frame, placement, template, bars)

    grid = Grid(frame, placement, fixed, {})
    access, gate_nets = _gate_access(frame, placement, grid)
    grid = Grid(frame, placement, fixed, access)
    pins = cell.outputs + cell.inputs
    router = Router(grid, [], pins)
    nets = _terminals(grid, router, bars, gate_nets, pins)
    router = Router(grid, nets, pins) if rounds is None else Router(grid, nets, pins, rounds)
    router.run()
    _fix_min_area(frame, router, grid)
    return _collect(frame, cell, placement, template, bars, router)


def _collect(frame, cell, placement, template, bars, router):
    layout = Layout(cell.name, placement.width, frame.height, placement=placement, rails=frame.rail_half)
    for name, rects in template.items():
        for rect in rects:
            layout.add(name, rect)
    for strips in placement.strips.values():
        for strip in strips:
            for rect in strip.activ:
                layout.add("Activ", rect)
            for rect in strip.poly.values():
                layout.add("GatPoly", rect)
            for contacts in strip.contacts.values():
                for rect in contacts:
                    layout.add("Cont", rect)
            for rect in strip.psd:
                layout.add("pSD", rect)
    for net, rect in _channel_poly(frame, placement):
        layout.add("GatPoly", rect, net)
    for bar in bars:
        for rect in bar.rects:
            layout.add("Metal1", rect, bar.net)
    layout.add("Metal1", Rect(0, -frame.rail_half, placement.width, frame.rail_half), GROUND)
    layout.add("Metal1", Rect(0, frame.height - frame.rail_half, placement.width,
                              frame.height + frame.rail_half), POWER)
    names = {POLY: "GatPoly", M1: "Metal1", M2: "Metal2", "via1": "Via1", "cont": "Cont"}
    for net in router.nets.values():
        for move in net.routed:
            for shape in move.shapes:
                if not shape.keepout:
                    layout.add(names[shape.layer], shape.rect, net.name)
            if move.target == ("pin", net.name):
                layout.pins[net.name] = move.shapes[0].rect
    return layout


def _terminals(grid, router, bars, gate_nets, pins):
    """Each net's terminals as sets of grid nodes: its contact bars, its gates and its
    pin. Two bars of one net on one diffusion, with no gate between them, are one
    terminal, since the diffusion already joins them."""
    groups = defaultdict(list)
    owner = router.owner
    joined = {}
    for bar in bars:
        if bar.net in (GROUND, POWER):
            continue
        nodes = {node for node, who in owner.items()
                 if who == bar.net and node[0] == M1
                 and any(_node_inside(grid, node, rect) for rect in bar.rects)}
        if not nodes:
            raise RoutingError(f"the contact bar of {bar.net} at x = {bar.rects[0].x0} has no routing node")
        x = bar.rects[0].x0
        fingers = [poly.x0 for poly in bar.strip.poly.values()]
        for (net, strip, other_x), terminal in joined.items():
            if (net == bar.net and strip == id(bar.strip)
                    and not any(min(x, other_x) < finger < max(x, other_x) for finger in fingers)):
                terminal |= nodes
                break
        else:
            groups[bar.net].append(nodes)
            joined[(bar.net, id(bar.strip), x)] = nodes
    for key, net in gate_nets.items():
        nodes = {key}
        if key[2] == "np":
            index = grid.columns.index(key[1])
            for row in range(len(grid.rows)):
                node = (POLY, index, row)
                if owner.get(node) == net:
                    nodes.add(node)
        groups[net].append(nodes)
    for pin in pins:
        groups[pin].append({("pin", pin)})

    nets = [Net(net, terminals) for net, terminals in groups.items() if len(terminals) > 1]
    span = {net.name: _span(grid, net) for net in nets}
    nets.sort(key=lambda net: (-span[net.name], net.name))
    return nets


def _node_inside(grid, node, rect):
    x, y = grid.x(node[1]), grid.y(node[2])
    return rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1


def _span(grid, net):
    xs = []
    for terminal in net.terminals:
        for node in terminal:
            if node[0] == "gate":
                xs.append(node[1])
            elif node[0] != "pin":
                xs.append(grid.x(node[1]))
    return max(xs) - min(xs)


def _fix_min_area(frame, router, grid):
    """Grow a Metal1 or Metal2 island that is under its minimum area."""
    rule = frame.rule
    minimum = {M1: rule["M1.d"] * 1000, M2: rule["M2.d"] * 1000}
    for net in router.nets.values():
        for layer in (M1, M2):
            rects = [shape.rect for move in net.routed for shape in move.shapes
                     if shape.layer == layer and not shape.keepout]
            rects += [shape.rect for shape in router.grid.fixed if shape.net == net.name and shape.layer == layer]
            for island in _islands(rects):
                if _area(island) < minimum[layer] and not _grow(router, grid, net, layer, island, minimum[layer]):
                    raise RoutingError(f"a {layer} island of {net.name} is under its minimum area "
                                       "and has no room to grow")


def _islands(rects):
    groups = []
    for rect in rects:
        joined = [group for group in groups
                  if any(rect.joins(other) or _overlap(rect, other) for other in group)]
        merged = [rect]
        for group in joined:
            merged.extend(group)
            groups.remove(group)
        groups.append(merged)
    return groups


def _overlap(a, b):
    return min(a.x1, b.x1) > max(a.x0, b.x0) and min(a.y1, b.y1) > max(a.y0, b.y0)


def _area(rects):
    """Area of a union of rectangles, by slicing on x."""
    xs = sorted({rect.x0 for rect in rects} | {rect.x1 for rect in rects})
    total = 0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((rect.y0, rect.y1) for rect in rects if rect.x0 <= left and rect.x1 >= right)
        covered, top = 0, None
        for low, high in spans:
            if top is None or low > top:
                covered += high - low
                top = high
            elif high > top:
                covered += high - top
                top = high
        total += covered * (right - left)
    return total


def _grow(router, grid, net, layer, island, minimum):
    """Extends the island with a wire of its own width, to either side along x or y."""
    box = island[0]
    for rect in island[1:]:
        box = box.union(rect)
    wire = grid.wire[layer]
    step = grid.frame.grid
    extra = -(-(minimum - _area(island)) // wire)
    extra = -(-extra // step) * step
    centre_x = (box.x0 + box.x1) // 2 // step * step
    centre_y = (box.y0 + box.y1) // 2 // step * step
    low, high = wire // 2, wire - wire // 2
    for rect in (Rect(box.x1 - wire, centre_y - low, box.x1 + extra, centre_y + high),
                 Rect(box.x0 - extra, centre_y - low, box.x0 + wire, centre_y + high),
                 Rect(centre_x - low, box.y1 - wire, centre_x + high, box.y1 + extra),
                 Rect(centre_x - low, box.y0 - extra, centre_x + high, box.y0 + wire)):
        shape = Shape(layer, rect, net.name)
        if router.legal([shape], net.name):
            router.routed.add(shape)
            net.routed.append(Move(None, None, [shape], 0))
            return True
    return False

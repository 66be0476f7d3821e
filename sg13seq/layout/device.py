"""Diffusion runs: the Activ of a series of fingers that share diffusion, their
straight GatPoly fingers with end caps, and the contacts of the contacted diffusions.
Every spacing comes from the rule table."""

from dataclasses import dataclass, field

from .template import Rect


@dataclass(frozen=True)
class Finger:
    x: int
    low: int
    high: int
    gate: str
    device: str

    @property
    def width(self):
        return self.high - self.low


@dataclass
class Run:
    """One piece of diffusion: fingers in x order, the x of its two Activ ends, and the
    contacted diffusions as x and net."""
    kind: str
    fingers: list
    left: int
    right: int
    contacts: dict = field(default_factory=dict)


@dataclass
class Drawn:
    activ: list
    poly: dict
    contacts: dict


def end_width(frame):
    """From a gate's edge to the end of the Activ past a contact."""
    rule = frame.rule
    return rule["Cnt.f"] + rule["Cnt.a"] + rule["Cnt.c"]


def edge_margin(frame):
    """Activ, GatPoly and Metal1 keep half their spacing from a cell's side, and P
    Activ keeps its pSD enclosure with the pSD that the template draws past the side."""
    rule = frame.rule
    half = -(-max(rule["Act.b"], rule["Gat.b"], rule["M1.b"]) // 2)
    margin = max(half, rule["pSD.c"] - frame.psd_past_side)
    return -(-margin // frame.grid) * frame.grid


def slot_width(frame, kind):
    """Gate edge to gate edge across one diffusion."""
    rule = frame.rule
    if kind == "internal":
        return rule["Gat.b"]
    if kind == "padded":
        # uncontacted, but wide enough for a poly contact pad beside the next finger
        pad_half = rule["Cnt.a"] // 2 + rule["Cnt.d"]
        return max(rule["Gat.b"], pad_half + rule["Gat.b"] - rule["Gat.a"] // 2)
    if kind == "contact":
        return 2 * rule["Cnt.f"] + rule["Cnt.a"]
    if kind == "break":
        return 2 * end_width(frame) + rule["Act.b"]
    raise ValueError(f"unknown diffusion kind {kind!r}")


def contacted_pitch(frame):
    return frame.rule["Gat.a"] + slot_width(frame, "contact")


def draw(frame, run, supplies=("VSS", "VDD")):
    """Activ, poly and the contact rows of one run; supplies are the N and the P
    strip's own supply nets."""
    """Activ, poly and contacts of one run."""
    rule = frame.rule
    length = rule["Gat.a"]
    if not run.fingers:
        raise ValueError("a run needs at least one finger")

    # Activ, stepping at the middle of each diffusion between fingers, except that a
    # finger whose diffusion is not covered by its neighbour's keeps its drain extension
    reach = rule["Act.c"] + length // 2
    bounds = [run.left]
    for before, after in zip(run.fingers, run.fingers[1:]):
        bounds.append((before.x + after.x) // 2)
    bounds.append(run.right)
    activ = []
    for index, finger in enumerate(run.fingers):
        left, right = bounds[index], bounds[index + 1]
        for neighbour, toward in ((run.fingers[index - 1] if index else None, -1),
                                  (run.fingers[index + 1] if index + 1 < len(run.fingers) else None, 1)):
            if neighbour is None or (neighbour.low <= finger.low and finger.high <= neighbour.high):
                continue
            edge = finger.x + toward * reach
            if abs(neighbour.x - edge) < length // 2 + rule["Gat.d"]:
                raise ValueError(f"the finger at x = {finger.x} nm steps to a narrower neighbour "
                                 "too close for its drain extension")
            if toward < 0:
                left = min(left, edge)
            else:
                right = max(right, edge)
        activ.append(Rect(left, finger.low, right, finger.high))

    # straight fingers with their end caps
    poly = {finger.device: Rect(finger.x - length // 2, finger.low - rule["Gat.c"],
                                finger.x + length - length // 2, finger.high + rule["Gat.c"])
            for finger in run.fingers}

    # A supply diffusion reaches its rail's tap through a neck of Activ, as the kit's
    # clock inverters do, so that it needs no contact and no Metal1 strap.
    spots = {}
    half_neck = slot_width(frame, "contact") // 2 - rule["Gat.d"]
    for x, net in run.contacts.items():
        sides = [piece for piece in activ if piece.x0 <= x <= piece.x1]
        if not sides:
            raise ValueError(f"contact column at {x} nm lies off the run")
        low = max(piece.y0 for piece in sides)
        high = min(piece.y1 for piece in sides)
        own = (supplies[0] if run.kind == "n" else supplies[1]) if supplies else None
        if net in supplies and net != own:
            raise ValueError(f"a {run.kind.upper()} diffusion on {net} at x = {x} nm can't reach its rail")
        if net == own:
            if run.kind == "n":
                activ.append(Rect(x - half_neck, -frame.tap_half, x + half_neck, max(piece.y0 for piece in sides)))
            else:
                activ.append(Rect(x - half_neck, min(piece.y1 for piece in sides), x + half_neck,
                                  frame.height + frame.tap_half))
            continue
        rows = frame.contact_spots(low, high)
        if not rows:
            raise ValueError(f"no contact fits the diffusion from {low} to {high} nm at x = {x} nm")
        spots[x] = rows
    return Drawn(activ, poly, spots)

"""Diffusion strip: the Activ of a series of transistors that share diffusion, their
straight GatPoly fingers with end caps, the contact stacks of the contacted
diffusions, and pSD over a P strip. Every spacing comes from the rule table."""

from dataclasses import dataclass, field

from .template import Rect, centred


@dataclass(frozen=True)
class Finger:
    x: int
    width: int
    gate: str
    device: str


@dataclass
class Strip:
    kind: str
    activ: list = field(default_factory=list)
    poly: dict = field(default_factory=dict)
    contacts: dict = field(default_factory=dict)
    psd: list = field(default_factory=list)


def end_width(frame):
    """From a gate's edge to the end of the Activ past a contact."""
    rule = frame.rule
    return rule["Cnt.f"] + rule["Cnt.a"] + rule["Cnt.c"]


def edge_margin(frame):
    """Activ, GatPoly and Metal1 keep half their spacing from a cell's side."""
    rule = frame.rule
    half = -(-max(rule["Act.b"], rule["Gat.b"], rule["M1.b"]) // 2)
    return -(-half // frame.grid) * frame.grid


def slot_width(frame, kind):
    """Gate edge to gate edge across one diffusion."""
    rule = frame.rule
    if kind == "internal":
        return rule["Gat.b"]
    if kind == "padded":
        # uncontacted, but wide enough for a poly contact pad beside the next finger
        pad_half = rule["Cnt.a"] // 2 + rule["Cnt.d"]
        return max(rule["Gat.b"], pad_half + rule["Gat.b"] + rule["Gat.a"] // 2 - rule["Gat.a"])
    if kind == "contact":
        return 2 * rule["Cnt.f"] + rule["Cnt.a"]
    if kind == "break":
        return 2 * end_width(frame) + rule["Act.b"]
    raise ValueError(f"unknown diffusion kind {kind!r}")


def contacted_pitch(frame):
    return frame.rule["Gat.a"] + slot_width(frame, "contact")


def contact_rows(frame, kind, width):
    """Centres of the contacts that fit a diffusion of this width, from the channel side."""
    rows = frame.n_contact_rows if kind == "n" else frame.p_contact_rows
    rule = frame.rule
    reach = rule["Cnt.c"] + rule["Cnt.a"] // 2
    if kind == "n":
        bottom = frame.n_top - width
        return [y for y in rows if y - reach >= bottom]
    top = frame.p_bottom + width
    return [y for y in rows if y + reach <= top]


def span(frame, kind, width):
    """Vertical extent of a diffusion of this width."""
    if kind == "n":
        return frame.n_top - width, frame.n_top
    return frame.p_bottom, frame.p_bottom + width


def strip(frame, kind, fingers, contacts, left, right):
    """Draws one strip from its fingers (in x order), the x of its contact columns
    and the x of its two Activ ends."""
    rule = frame.rule
    length = rule["Gat.a"]
    result = Strip(kind)
    if not fingers:
        raise ValueError("a strip needs at least one transistor")

    # Activ, stepping at the middle of each diffusion between fingers
    bounds = [left]
    for before, after in zip(fingers, fingers[1:]):
        bounds.append((before.x + after.x) // 2)
    bounds.append(right)
    for index, finger in enumerate(fingers):
        frame.check_width(kind, finger.width)
        low, high = span(frame, kind, finger.width)
        result.activ.append(Rect(bounds[index], low, bounds[index + 1], high))

    # straight fingers with their end caps
    for finger in fingers:
        low, high = span(frame, kind, finger.width)
        result.poly[finger.device] = Rect(finger.x - length // 2, low - rule["Gat.c"],
                                          finger.x + length - length // 2, high + rule["Gat.c"])

    # contact stacks, sized by the narrower of the two sides
    for x in contacts:
        widths = [activ.height for activ in result.activ if activ.x0 <= x <= activ.x1]
        if not widths:
            raise ValueError(f"contact column at {x} nm lies off the strip")
        rows = contact_rows(frame, kind, min(widths))
        if not rows:
            raise ValueError(f"no contact fits a diffusion of {min(widths)} nm")
        result.contacts[x] = [centred(x, y, rule["Cnt.a"], rule["Cnt.a"]) for y in rows]

    if kind == "p":
        box = result.activ[0]
        for activ in result.activ[1:]:
            box = box.union(activ)
        result.psd.append(Rect(box.x0 - rule["pSD.c"], box.y0 - rule["pSD.i"],
                               box.x1 + rule["pSD.c"], box.y1 + rule["pSD.i"]))
    return result


def series_strip(frame, kind, widths, contacted, x_start=None, gates=None):
    """A strip at the smallest pitch: fingers of the given widths, and for each
    diffusion between them whether it is contacted. Both ends are contacted."""
    rule = frame.rule
    if len(contacted) != len(widths) - 1:
        raise ValueError("one contacted flag is needed for each inner diffusion")
    margin = edge_margin(frame) if x_start is None else x_start
    length = rule["Gat.a"]
    gates = gates or [f"g{index}" for index in range(len(widths))]
    x = margin + end_width(frame) + length // 2
    fingers, contacts = [], [margin + rule["Cnt.c"] + rule["Cnt.a"] // 2]
    for index, width in enumerate(widths):
        fingers.append(Finger(x, width, gates[index], f"M{index}"))
        if index < len(contacted):
            kind_of = "contact" if contacted[index] else "internal"
            gap = slot_width(frame, kind_of)
            if contacted[index]:
                contacts.append(x + length - length // 2 + gap // 2)
            x += length + gap
    last = fingers[-1].x + length - length // 2
    contacts.append(last + rule["Cnt.f"] + rule["Cnt.a"] // 2)
    return strip(frame, kind, fingers, contacts, margin, last + end_width(frame))

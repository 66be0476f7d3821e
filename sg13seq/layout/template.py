"""Row template: rails, taps, wells and implants of one 3.78 um CoreSite row cell, the
limits of the two strips and the routing rows, all from the rule table.

All lengths are integer nanometres, so that shapes compare exactly on the 5 nm grid.
"""

from dataclasses import dataclass


def nm(value):
    return int(round(value * 1000))


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def area(self):
        return self.width * self.height

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def gap(self, other):
        """Euclidean distance between the two rectangles, 0 where they touch or overlap."""
        dx = max(0, other.x0 - self.x1, self.x0 - other.x1)
        dy = max(0, other.y0 - self.y1, self.y0 - other.y1)
        return (dx * dx + dy * dy) ** 0.5

    def overlaps(self, other):
        return min(self.x1, other.x1) > max(self.x0, other.x0) and min(self.y1, other.y1) > max(self.y0, other.y0)

    def touches(self, other):
        """Overlapping, or sharing an edge of positive length."""
        ox = min(self.x1, other.x1) - max(self.x0, other.x0)
        oy = min(self.y1, other.y1) - max(self.y0, other.y0)
        return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)

    def inside(self, other):
        return other.x0 <= self.x0 and self.x1 <= other.x1 and other.y0 <= self.y0 and self.y1 <= other.y1


def centred(x, y, width, height):
    return Rect(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


class Frame:
    """Heights of the template, the strip limits and the routing rows for the rule table."""

    def __init__(self, rules):
        self.rules = rules
        rule = {name: nm(value) for name, value in rules.values.items()}
        tpl = {name: nm(value) for name, value in rules.template.items()}
        self.rule = rule
        self.grid = rule["grid"]

        self.height = tpl["cell_height"]
        self.site = tpl["site_width"]
        self.rail_half = tpl["rail_width"] // 2
        self.tap_half = tpl["tap_activ_half"]
        self.psd_tap_half = tpl["psd_tap_half"]
        self.psd_bottom = tpl["psd_region_bottom"]
        self.psd_top = tpl["psd_region_top"]
        self.psd_past_side = tpl["psd_past_side"]
        self.nwell_bottom = tpl["nwell_bottom"]
        self.nwell_top = self.height + tpl["nwell_above_top"]
        self.nwell_past_side = tpl["nwell_past_side"]
        self.strip = {"n": tpl["n_strip_height"], "p": tpl["p_strip_height"]}

        # N gates clear of both pSD regions and the NWell, P gates inside the pSD region
        self.n_floor = self.psd_tap_half + rule["pSD.j"]
        self.n_ceiling = min(self.psd_bottom - rule["pSD.j"], self.nwell_bottom - rule["NW.d"])
        self.p_floor = max(self.psd_bottom + rule["pSD.i"], self.nwell_bottom + rule["NW.c"])
        self.p_ceiling = self.psd_top - rule["pSD.i"]
        for kind, low, high in (("n", self.n_floor, self.n_ceiling), ("p", self.p_floor, self.p_ceiling)):
            if high - low < self.strip[kind]:
                raise ValueError(f"the {kind.upper()} strip of {self.strip[kind]} nm does not fit "
                                 f"between {low} and {high} nm")

        self.contact_reach = rule["Cnt.a"] // 2 + rule["Cnt.c"]

        # Rows are half a Metal1 pitch apart, so that a contact or a wire may sit on
        # either of two neighbouring rows; the spacing model keeps wires two rows apart.
        self.row_pitch = (rule["M1.a"] + rule["M1.b"]) // 2
        low = self.rail_half + rule["M1.e"] + rule["M1.a"] // 2
        high = self.height - low
        self.rows = list(range(low, high + 1, self.row_pitch))

    def snap_down(self, value):
        return value // self.grid * self.grid

    def extent(self, kind, width, align):
        """Diffusion under a gate of this width, against the channel side (inner) or
        the rail side (outer) of its strip. The edge is drawn back from its limit to
        the nearest row that takes a contact, so that even the narrowest finger has one."""
        if width > self.strip[kind]:
            raise ValueError(f"a {kind.upper()} finger of {width / 1000:.3f} um does not fit "
                             f"the strip ({self.strip[kind] / 1000:.3f} um at most)")
        reach = self.contact_reach
        if kind == "n":
            top = max(y + reach for y in self.rows if y + reach <= self.n_ceiling)
            bottom = min(y - reach for y in self.rows if y - reach >= self.n_floor)
            return (top - width, top) if align == "inner" else (bottom, bottom + width)
        bottom = min(y - reach for y in self.rows if y - reach >= self.p_floor)
        top = max(y + reach for y in self.rows if y + reach <= self.p_ceiling)
        return (bottom, bottom + width) if align == "inner" else (top - width, top)

    def contact_spots(self, low, high):
        """Rows that take a contact inside the diffusion from low to high."""
        return [y for y in self.rows if y - self.contact_reach >= low and y + self.contact_reach <= high]

    def template_shapes(self, width):
        """Rails, taps with their contacts, NWell, pSD and the boundary, by layer."""
        rule = self.rule
        shapes = {name: [] for name in ("Activ", "Cont", "Metal1", "pSD", "NWell", "prBoundary")}
        top = self.height
        shapes["prBoundary"].append(Rect(0, 0, width, top))
        shapes["Metal1"].append(Rect(0, -self.rail_half, width, self.rail_half))
        shapes["Metal1"].append(Rect(0, top - self.rail_half, width, top + self.rail_half))
        shapes["Activ"].append(Rect(0, -self.tap_half, width, self.tap_half))
        shapes["Activ"].append(Rect(0, top - self.tap_half, width, top + self.tap_half))
        for site in range(width // self.site):
            x = site * self.site + self.site // 2
            shapes["Cont"].append(centred(x, 0, rule["Cnt.a"], rule["Cnt.a"]))
            shapes["Cont"].append(centred(x, top, rule["Cnt.a"], rule["Cnt.a"]))
        shapes["pSD"].append(Rect(-self.psd_past_side, -self.psd_tap_half,
                                  width + self.psd_past_side, self.psd_tap_half))
        shapes["pSD"].append(Rect(-self.psd_past_side, self.psd_bottom,
                                  width + self.psd_past_side, self.psd_top))
        shapes["NWell"].append(Rect(-self.nwell_past_side, self.nwell_bottom,
                                    width + self.nwell_past_side, self.nwell_top))
        return shapes

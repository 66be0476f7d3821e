"""Row template: rails, taps, wells and implants of one 3.78 um CoreSite row cell,
and the heights that the strips and routing rows derive from the rule table.

All lengths are integer nanometres, so that shapes compare exactly on the 5 nm grid.
"""

from dataclasses import dataclass

from ..circuits import mobility_ratio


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

    def joins(self, other):
        """True where the two share an area or an edge of positive length."""
        ox = min(self.x1, other.x1) - max(self.x0, other.x0)
        oy = min(self.y1, other.y1) - max(self.y0, other.y0)
        return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0) and not (ox == 0 and oy == 0)

    def run(self, other):
        """Length over which the two face each other, in x or in y."""
        ox = min(self.x1, other.x1) - max(self.x0, other.x0)
        oy = min(self.y1, other.y1) - max(self.y0, other.y0)
        return max(ox, oy)


def centred(x, y, width, height):
    return Rect(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


class Frame:
    """Heights of the template, the strips and the routing rows for the rule table."""

    def __init__(self, rules, ratio=None):
        self.rules = rules
        ratio = mobility_ratio() / 2 if ratio is None else ratio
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

        # strip limits: N gates clear of the tap's pSD and of the region's, P gates inside it
        contact = rule["Cnt.a"]
        self.contact_pitch = contact + rule["Cnt.b"]
        self.m1_pitch = rule["M1.a"] + rule["M1.b"]
        n_gate_bottom = self.psd_tap_half + rule["pSD.j"]
        n_top_limit = min(self.psd_bottom - rule["pSD.j"], self.nwell_bottom - rule["NW.d"])
        p_gate_top = self.psd_top - rule["pSD.i"]
        p_bottom_limit = max(self.psd_bottom + rule["pSD.i"], self.nwell_bottom + rule["NW.c"])

        # Contact bars get a sideways end cap on their channel side, so a channel row
        # only needs Metal1 spacing from the contact itself.
        contact_to_row = contact // 2 + rule["M1.b"] + rule["M1.a"] // 2
        poly_contact_clear = rule["Cnt.e"] + contact // 2
        edge_to_contact = rule["Cnt.c"] + contact // 2

        # The channel holds three Metal1 rows. The height left over for the two strips
        # is split in the width ratio that the sizing gives the devices.
        rows_below = poly_contact_clear
        channel = 2 * self.m1_pitch
        rows_above = contact_to_row - edge_to_contact
        strips = (p_gate_top - n_gate_bottom) - rows_below - channel - rows_above
        n_share = self.snap_down(strips / (1 + ratio))
        self.n_top = min(n_gate_bottom + n_share, n_top_limit)
        self.n_width_max = self.n_top - n_gate_bottom

        n_contact = self.n_top - edge_to_contact
        channel_low = max(n_contact + contact_to_row, self.n_top + poly_contact_clear)
        self.channel_rows = [channel_low + index * self.m1_pitch for index in range(3)]
        p_contact = self.channel_rows[-1] + contact_to_row
        self.p_bottom = max(p_bottom_limit, p_contact - edge_to_contact)
        self.p_width_max = p_gate_top - self.p_bottom

        self.row_low = self.rail_half + rule["M1.e"] + rule["M1.a"] // 2
        self.row_high = self.height - self.row_low
        self.n_contact_rows = []
        y = n_contact
        while y - edge_to_contact >= self.n_top - self.n_width_max:
            self.n_contact_rows.append(y)
            y -= self.contact_pitch
        self.p_contact_rows = []
        y = self.p_bottom + edge_to_contact
        while y + edge_to_contact <= self.p_bottom + self.p_width_max:
            self.p_contact_rows.append(y)
            y += self.contact_pitch

        rows = {self.row_low, self.row_high, *self.n_contact_rows, *self.p_contact_rows,
                *self.channel_rows}
        self.rows = sorted(rows)

    def snap_down(self, value):
        return int(value // self.grid) * self.grid

    def check_width(self, kind, width):
        limit = self.n_width_max if kind == "n" else self.p_width_max
        if width > limit:
            raise ValueError(f"a {kind.upper()} device of {width / 1000:.3f} um does not fit "
                             f"the strip ({limit / 1000:.3f} um at most)")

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
        half = rule["Cnt.a"] // 2
        for site in range(width // self.site):
            x = site * self.site + self.site // 2
            shapes["Cont"].append(centred(x, 0, rule["Cnt.a"], rule["Cnt.a"]))
            shapes["Cont"].append(centred(x, top, rule["Cnt.a"], rule["Cnt.a"]))
        assert half + rule["Cnt.g2"] <= self.psd_tap_half
        shapes["pSD"].append(Rect(-self.psd_past_side, -self.psd_tap_half,
                                  width + self.psd_past_side, self.psd_tap_half))
        shapes["pSD"].append(Rect(-self.psd_past_side, self.psd_bottom,
                                  width + self.psd_past_side, self.psd_top))
        shapes["NWell"].append(Rect(-self.nwell_past_side, self.nwell_bottom,
                                    width + self.nwell_past_side, self.nwell_top))
        return shapes

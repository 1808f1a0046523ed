"""Device primitives"""

from dataclasses import dataclass

from icdualrail.rules import default as default_rules

GATE_LENGTH = 0.13


@dataclass
class Device:
    """One transistor of a circuit, as the kit's CDL names it."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float = GATE_LENGTH
    fingers: int = 1

    # the gate of a cell of several gates that the device belongs to; each is drawn as a part of its own
    group: int = 0


class Primitives:
    """Shapes that every cell is drawn from, sized by the rule table."""

    def __init__(self, rules=None):
        self.rules = rules or default_rules()
        r = self.rules
        self.contact = r["Cnt.a"]
        self.via = r["V1.a"]
        self.via2_size = r["V2.a"]

        # contact and via pads that meet the end-of-line enclosures and least areas
        self.m1_contact_end = r["M1.c1"]
        self.poly_pad = self.contact + 2 * r["Cnt.d"]
        self.contact_pitch = self.contact + r["Cnt.b"]

    def cont(self, drawing, x, y):
        half = self.contact / 2
        drawing.rect("Cont", x - half, y - half, x + half, y + half)

    def contact_column(self, drawing, x, y_low, y_high):
        """Place as many contacts as fit between two heights, from the lower end up."""
        ys = []
        y = y_low + self.contact / 2
        while y + self.contact / 2 <= y_high + 1e-9:
            ys.append(round(y, 6))
            y += self.contact_pitch
        if not ys:
            raise ValueError(f"no contact fits between {y_low} and {y_high} um")
        for y in ys:
            self.cont(drawing, x, y)
        return ys

    def contact_row(self, drawing, y, x_low, x_high):
        """Place contacts along a row, centred between two x positions."""
        count = int((x_high - x_low - self.contact) // self.contact_pitch + 1 + 1e-9)
        if count < 1:
            raise ValueError(f"no contact fits between {x_low} and {x_high} um")
        span = (count - 1) * self.contact_pitch
        start = self.rules.down((x_low + x_high - span) / 2)
        xs = [round(start + i * self.contact_pitch, 6) for i in range(count)]
        for x in xs:
            self.cont(drawing, x, y)
        return xs

    def m1_over_column(self, drawing, x, ys, net, reach_low=None, reach_high=None):
        """Cover a column of contacts with Metal1, end caps included."""
        half = self.contact / 2
        low = min(ys) - half - self.m1_contact_end
        high = max(ys) + half + self.m1_contact_end
        if reach_low is not None:
            low = min(low, reach_low)
        if reach_high is not None:
            high = max(high, reach_high)
        drawing.rect("Metal1", x - half, low, x + half, high, net=net)

    def gate_contact(self, drawing, x, y, net):
        """Draw a GatPoly pad with its contact and a Metal1 end-cap pad."""
        half = self.poly_pad / 2
        drawing.rect("GatPoly", x - half, y - half, x + half, y + half)
        self.cont(drawing, x, y)
        reach = self.contact / 2 + self.m1_contact_end
        drawing.rect("Metal1", x - reach, y - self.contact / 2, x + reach, y + self.contact / 2, net=net)

    def mos(self, drawing, x_low, x_high, y_low, y_high, gates, poly_low, poly_high):
        """Draw a straight-gate MOS: Activ and one vertical GatPoly finger per gate centre."""
        r = self.rules
        drawing.rect("Activ", x_low, y_low, x_high, y_high)
        half = GATE_LENGTH / 2
        for x in gates:
            if x - half - x_low < r["Act.c"] - 1e-9 or x_high - x - half < r["Act.c"] - 1e-9:
                raise ValueError(f"gate at {x} um leaves less than Act.c of Activ")
            drawing.rect("GatPoly", x - half, min(poly_low, y_low - r["Gat.c"]),
                         x + half, max(poly_high, y_high + r["Gat.c"]))

    def fingers(self, drawing, x_low, y_low, y_high, count, poly_low, poly_high):
        """Draw a MOS of `count` straight fingers with a contacted region beside each.

        Returns the gate centres, the contact column centres (count + 1) and the right Activ edge.
        """
        r = self.rules
        if count < 1:
            raise ValueError(f"a MOS needs at least one finger, not {count}")
        end = r["Cnt.c"] + self.contact + r["Cnt.f"]
        inner = r["Cnt.f"] + self.contact + r["Cnt.f"]
        gates = [round(x_low + end + GATE_LENGTH / 2 + i * (GATE_LENGTH + inner), 6) for i in range(count)]
        x_high = round(gates[-1] + GATE_LENGTH / 2 + end, 6)
        columns = [round(x_low + r["Cnt.c"] + self.contact / 2, 6)]
        columns += [round(x + GATE_LENGTH / 2 + r["Cnt.f"] + self.contact / 2, 6) for x in gates]
        self.mos(drawing, x_low, x_high, y_low, y_high, gates, poly_low, poly_high)
        for x in columns:
            self.contact_column(drawing, x, y_low + r["Cnt.c"], y_high - r["Cnt.c"])
        return gates, columns, x_high

    def tap_length(self, kind, width):
        """Return the least length of a tap of a given width that meets Act.d (and pSD.k for a ptap)."""
        r = self.rules
        length = r["Act.d"] / width
        if kind == "ptap":
            grow = r["pSD.c1"]
            length = max(length, r["pSD.k"] / (width + 2 * grow) - 2 * grow, r["pSD.a"] - 2 * grow)
        return r.up(max(length, width))

    def tap(self, drawing, kind, x_low, y_low, x_high, y_high, contacts=True):
        """Draw a ptap or ntap; a ptap carries its own pSD."""
        r = self.rules
        drawing.rect("Activ", x_low, y_low, x_high, y_high)
        if kind == "ptap":
            grow = r["pSD.c1"]
            drawing.rect("pSD", x_low - grow, y_low - grow, x_high + grow, y_high + grow)
        if not contacts:
            return []
        margin = r["Cnt.c"]
        if x_high - x_low >= y_high - y_low:
            xs = self.contact_row(drawing, (y_low + y_high) / 2, x_low + margin, x_high - margin)
            return [(x, (y_low + y_high) / 2) for x in xs]
        ys = self.contact_column(drawing, (x_low + x_high) / 2, y_low + margin, y_high - margin)
        return [((x_low + x_high) / 2, y) for y in ys]

    def via1(self, drawing, x, y):
        half = self.via / 2
        drawing.rect("Via1", x - half, y - half, x + half, y + half)

    def via2(self, drawing, x, y):
        half = self.via2_size / 2
        drawing.rect("Via2", x - half, y - half, x + half, y + half)

    def metal_pad(self, drawing, layer, x, y, net, horizontal):
        """Draw a pad on Metal2 or Metal3 over a via, as long as the least area needs."""
        r = self.rules
        level = layer[-1]
        width = r[f"M{level}.a"]
        area = r[f"M{level}.d"]
        length = r.up(max(area / width, self.via + 2 * r[f"M{level}.c1"]))
        if horizontal:
            drawing.rect(layer, x - length / 2, y - width / 2, x + length / 2, y + width / 2, net=net)
        else:
            drawing.rect(layer, x - width / 2, y - length / 2, x + width / 2, y + length / 2, net=net)

    def via_stack(self, drawing, x, y, net, bottom="Cont", top="Metal3"):
        """Draw a stack of pads and vias from a contact, Metal1 or Metal2 up to Metal2 or Metal3."""
        order = ["Cont", "Metal1", "Metal2", "Metal3"]
        low, high = order.index(bottom), order.index(top)
        if not 0 <= low < high:
            raise ValueError(f"no via stack from {bottom} to {top}")
        if low == 0:
            self.cont(drawing, x, y)
        if low <= 1:
            self.m1_via_pad(drawing, x, y, net)
            self.via1(drawing, x, y)
        self.metal_pad(drawing, "Metal2", x, y, net, horizontal=False)
        if high == 3:
            self.via2(drawing, x, y)
            self.metal_pad(drawing, "Metal3", x, y, net, horizontal=True)

    def m1_via_pad(self, drawing, x, y, net):
        """Draw a square Metal1 pad over a contact and Via1 that meets M1.d."""
        r = self.rules
        side = r.up(max(r["M1.d"] ** 0.5, self.via + 2 * r["V1.c1"]))
        drawing.rect("Metal1", x - side / 2, y - side / 2, x + side / 2, y + side / 2, net=net)

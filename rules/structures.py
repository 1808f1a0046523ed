"""DRC rule structures"""

import argparse
import math
import sys
from pathlib import Path

import gdstk

from icdualrail.layers import LAYERS as KIT_LAYERS
from icdualrail.rules import TABLE, RuleError, RuleTable

# drawing layers of the structures, numbered as the generator's
LAYERS = {name: KIT_LAYERS[name] for name in (
    "Activ", "GatPoly", "Cont", "nSD", "Metal1", "Metal2", "pSD", "Via1", "Via2", "Metal3", "NWell", "nBuLay")}

TOP = "rule_structures"

# Keep structures 25 um apart, so that the 20 um latch-up reach of one
# structure never lands on the next one.
GAP = 25000
ROW = 300000

# add this room, in nm, to every dimension that is not under test
ROOM = 100

# size plain shapes by their width and area rules
PLAIN = {
    "Activ": ("Act.a", "Act.d"),
    "GatPoly": ("Gat.a", "Gat.e"),
    "Metal1": ("M1.a", "M1.d"),
    "Metal2": ("M2.a", "M2.d"),
    "Metal3": ("M3.a", "M3.d"),
    "pSD": ("pSD.a", "pSD.k"),
}

# pair each via with its metals, width rule and end-cap rules
VIAS = {
    "Via1": ("Metal1", "Metal2", "V1.a", "V1.c1", "M2.c1"),
    "Via2": ("Metal2", "Metal3", "V2.a", "V2.c1", "M3.c1"),
}


class Values:
    """Rule values of the table in integer nanometres (areas in nm²)."""

    def __init__(self, table):
        self.table = table
        self.grid = round(table.grid * 1000)

    def __call__(self, name):
        return round(self.table[name] * 1000)

    def area(self, name):
        return round(self.table[name] * 1_000_000)

    def probe(self, name, past, sign=-1):
        """Return a rule value, or the value one grid step past it."""
        return self(name) + (sign * self.grid if past else 0)

    def up(self, length):
        """Round a length up to the grid."""
        return math.ceil(length / self.grid) * self.grid


class Structure:
    """The shapes of one rule structure, in nm around its own origin."""

    def __init__(self, rule, past):
        self.rule = rule
        self.past = past
        self.shapes = []
        self.offset = (0, 0)

    @property
    def name(self):
        return f"{self.rule} {'past' if self.past else 'at'}"

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} box {x0},{y0} {x1},{y1}")
        self.shapes.append((layer, x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def extent(self):
        return (
            min(shape[1] for shape in self.shapes),
            min(shape[2] for shape in self.shapes),
            max(shape[3] for shape in self.shapes),
            max(shape[4] for shape in self.shapes),
        )

    def bounds(self):
        """Return the placed extent in um."""
        x0, y0, x1, y1 = self.extent()
        dx, dy = self.offset
        return ((x0 + dx) / 1000, (y0 + dy) / 1000, (x1 + dx) / 1000, (y1 + dy) / 1000)


# draw shared building blocks


def around(value):
    return (value,) * 4


def grow(box, enclosure):
    """Return a box grown by an enclosure (left, bottom, right, top)."""
    left, bottom, right, top = enclosure
    return (box[0] - left, box[1] - bottom, box[2] + right, box[3] + top)


def plain(rules, layer):
    """Return a comfortable (width, height) of a lone shape of a layer."""
    width_rule, area_rule = PLAIN[layer]
    width = 2 * rules(width_rule)
    return width, rules.up(rules.area(area_rule) / width) + ROOM


def cover(structure, rules, layer, inner, enclosure, side="top"):
    """Draw a shape around a box and lengthen it on one side up to the layer's area."""
    x0, y0, x1, y1 = grow(inner, enclosure)
    if layer in PLAIN:
        need = rules.area(PLAIN[layer][1])
        if side in ("top", "bottom"):
            missing = max(0, rules.up(need / (x1 - x0)) - (y1 - y0))
            y1, y0 = (y1 + missing, y0) if side == "top" else (y1, y0 - missing)
        else:
            missing = max(0, rules.up(need / (y1 - y0)) - (x1 - x0))
            x1, x0 = (x1 + missing, x0) if side == "right" else (x1, x0 - missing)
    return structure.box(layer, x0, y0, x1, y1)


def end_cap(rules, rule):
    """Return a metal enclosure of a cut a little above its end-cap rule on all sides."""
    return around(rules(rule) + 20)


def substrate_tie(structure, rules, x=None, y=None, psd=None):
    """Draw a P+ Activ substrate tie, by default 1 um right of the structure."""
    if x is None:
        extent = structure.extent()
        x, y = extent[2] + 1000, extent[1]
    activ = structure.box("Activ", x, y, x + 500, y + 500)
    cover(structure, rules, "pSD", activ, psd or around(rules("pSD.c1") + ROOM))
    return activ


def well_tie(structure, rules, x, y, metal=True):
    """Draw an N+ Activ NWell tie with one contact; return the Activ and Cont boxes."""
    room = rules("Cnt.c") + ROOM
    size = rules("Cnt.a")
    activ = structure.box("Activ", x, y, x + size + 2 * room, y + size + 2 * room)
    cont = structure.box("Cont", x + room, y + room, x + room + size, y + room + size)
    if metal:
        cover(structure, rules, "Metal1", cont, end_cap(rules, "M1.c1"))
    return activ, cont


def poly_contact(structure, rules, size=None, poly=None, metal=None):
    """Draw a contact on a GatPoly pad under Metal1."""
    size = size or rules("Cnt.a")
    cont = structure.box("Cont", 0, 0, size, size)
    cover(structure, rules, "GatPoly", cont, poly or around(rules("Cnt.d") + ROOM))
    cover(structure, rules, "Metal1", cont, metal or end_cap(rules, "M1.c1"))


def via_stack(structure, rules, via, size=None, lower=None, upper=None, count=1, gap=0):
    """Draw a row of vias between two metal pads."""
    lower_layer, upper_layer, width_rule, lower_cap, upper_cap = VIAS[via]
    size = size or rules(width_rule)
    pitch = size + gap
    cuts = [structure.box(via, n * pitch, 0, n * pitch + size, size) for n in range(count)]
    row = (cuts[0][0], cuts[0][1], cuts[-1][2], cuts[-1][3])
    cover(structure, rules, lower_layer, row, lower or end_cap(rules, lower_cap))
    cover(structure, rules, upper_layer, row, upper or end_cap(rules, upper_cap))


def transistor(structure, rules, left=None, bottom=None, top=None, length=None, width=500):
    """Draw an Activ with one gate across it; return the Activ and gate boxes."""
    right = rules("Act.c") + ROOM
    left = right if left is None else left
    bottom = rules("Gat.c") + ROOM if bottom is None else bottom
    top = rules("Gat.c") + ROOM if top is None else top
    length = length or rules("Gat.a") + 20
    activ = structure.box("Activ", 0, 0, left + length + right, width)
    gate = (left, 0, left + length, width)
    structure.box("GatPoly", gate[0], -bottom, gate[2], width + top)
    return activ, gate


def p_activ(structure, rules):
    width, height = plain(rules, "Activ")
    return structure.box("Activ", 0, 0, width, height)


def pfet_well(structure, rules, inner, psd, nwell_left, tie_gap=None):
    """Draw pSD around P+ shapes, an NWell tie right of it, and the NWell around both."""
    psd_box = structure.box("pSD", *grow(inner, psd))
    gap = rules("pSD.d1") + 2 * ROOM if tie_gap is None else tie_gap
    tie, _ = well_tie(structure, rules, psd_box[2] + gap, inner[1])

    # enclose the P+ shapes and the tie
    p_room = rules("NW.c") + ROOM
    tie_room = rules("NW.e") + ROOM
    bottom = min(inner[1] - p_room, tie[1] - tie_room, psd_box[1])
    top = max(inner[3] + p_room, tie[3] + tie_room, psd_box[3])
    structure.box("NWell", inner[0] - nwell_left, bottom, tie[2] + tie_room, top)


def isolated_pwell(structure, rules, ring_gap, buried):
    """Draw a P+ Activ in a PWell isolated by nBuLay and an NWell ring; the left side is the one under test."""
    activ = structure.box("Activ", 0, 0, 500, 500)
    cover(structure, rules, "pSD", activ, around(rules("pSD.c1") + ROOM))

    # draw the NWell ring
    gap = rules("nmosi.c") + ROOM
    ring = rules("nmosi.d") + 2 * ROOM
    inner = (-ring_gap, -gap, activ[2] + gap, activ[3] + gap)
    outer = grow(inner, around(ring))
    structure.box("NWell", outer[0], outer[1], inner[0], outer[3])
    structure.box("NWell", inner[2], outer[1], outer[2], outer[3])
    structure.box("NWell", inner[0], outer[1], inner[2], inner[1])
    structure.box("NWell", inner[0], inner[3], inner[2], outer[3])

    # lay nBuLay past the ring on all sides but the left one
    beyond = max(rules("nmosi.b") + ROOM, gap + ring + ROOM)
    structure.box("nBuLay", -buried, -beyond, activ[2] + beyond, activ[3] + beyond)


def exact_area(rules, name, width_rule, past):
    """Return (width, height) on the grid with exactly the area of a rule, one step shorter when past."""
    square = rules.grid * rules.grid
    steps = rules.area(name) // square
    if steps * square != rules.area(name):
        raise RuleError(f"{name}: area {rules.table[name]} is not a whole number of grid squares")
    for width in range(-(-rules(width_rule) // rules.grid), math.isqrt(steps) + 1):
        if steps % width == 0:
            height = steps // width - (1 if past else 0)
            return width * rules.grid, height * rules.grid
    raise RuleError(f"{name}: no rectangle on the grid has an area of exactly {rules.table[name]}")


# build one structure per rule


def width_rule(layer, name, tie=False):
    def build(structure, rules, past):
        length = rules.up(rules.area(PLAIN[layer][1]) / (rules(name) - rules.grid)) + ROOM
        structure.box(layer, 0, 0, rules.probe(name, past), length)
        if tie:
            substrate_tie(structure, rules)

    return build


def space_rule(layer, name, tie=False):
    def build(structure, rules, past):
        gap = rules.probe(name, past)
        width, height = plain(rules, layer)
        structure.box(layer, 0, 0, width, height)
        structure.box(layer, width + gap, 0, 2 * width + gap, height)
        if tie:
            substrate_tie(structure, rules)

    return build


def area_rule(layer, name, width_rule, tie=False):
    def build(structure, rules, past):
        width, height = exact_area(rules, name, width_rule, past)
        structure.box(layer, 0, 0, width, height)
        if tie:
            substrate_tie(structure, rules)

    return build


def act_c(structure, rules, past):
    transistor(structure, rules, left=rules.probe("Act.c", past))
    substrate_tie(structure, rules)


def gat_c(structure, rules, past):
    transistor(structure, rules, bottom=rules.probe("Gat.c", past))
    substrate_tie(structure, rules)


def gat_d(structure, rules, past):
    gap = rules.probe("Gat.d", past)
    width, height = plain(rules, "GatPoly")
    structure.box("GatPoly", 0, 0, width, height)
    activ_width, activ_height = plain(rules, "Activ")
    structure.box("Activ", width + gap, 0, width + gap + activ_width, activ_height)
    substrate_tie(structure, rules)


def cnt_a(structure, rules, past):
    poly_contact(structure, rules, size=rules.probe("Cnt.a", past))


def cnt_b(structure, rules, past):
    gap = rules.probe("Cnt.b", past)
    size = rules("Cnt.a")
    first = structure.box("Cont", 0, 0, size, size)
    second = structure.box("Cont", size + gap, 0, 2 * size + gap, size)
    row = (first[0], first[1], second[2], second[3])
    cover(structure, rules, "GatPoly", row, around(rules("Cnt.d") + ROOM))
    cover(structure, rules, "Metal1", row, end_cap(rules, "M1.c1"))


def cnt_c(structure, rules, past):
    size = rules("Cnt.a")
    cont = structure.box("Cont", 0, 0, size, size)
    room = rules("Cnt.c") + ROOM
    cover(structure, rules, "Activ", cont, (rules.probe("Cnt.c", past), room, room, room))
    cover(structure, rules, "Metal1", cont, end_cap(rules, "M1.c1"))
    substrate_tie(structure, rules)


def cnt_d(structure, rules, past):
    room = rules("Cnt.d") + ROOM
    poly_contact(structure, rules, poly=(rules.probe("Cnt.d", past), room, room, room))


def cnt_e(structure, rules, past):
    # Make the gate wide and run it past the Activ into the contact pad, so
    # that the pad and the Activ share no gap that Gat.d would measure.
    size = rules("Cnt.a")
    poly_room = rules("Cnt.d") + ROOM
    activ, gate = transistor(structure, rules, length=size + 2 * poly_room, top=0)
    x, y = gate[0] + poly_room, activ[3] + rules.probe("Cnt.e", past)
    cont = structure.box("Cont", x, y, x + size, y + size)
    structure.box("GatPoly", gate[0], activ[3], gate[2], cont[3] + poly_room)
    cover(structure, rules, "Metal1", cont, end_cap(rules, "M1.c1"))
    substrate_tie(structure, rules)


def cnt_f(structure, rules, past):
    size = rules("Cnt.a")
    room = rules("Cnt.c") + ROOM
    transistor(structure, rules, left=room + size + rules.probe("Cnt.f", past), width=2 * room + size)
    cont = structure.box("Cont", room, room, room + size, room + size)
    cover(structure, rules, "Metal1", cont, end_cap(rules, "M1.c1"), side="bottom")
    substrate_tie(structure, rules)


def abutted_tie(structure, rules, n_gap, p_gap):
    """Draw an N+ Activ abutted to a P+ substrate tie, one contact on each side of the pSD edge."""
    size = rules("Cnt.a")
    room = rules("Cnt.c") + ROOM
    n_cont = structure.box("Cont", room, room, room + size, room + size)
    edge = n_cont[2] + n_gap
    p_cont = structure.box("Cont", edge + p_gap, room, edge + p_gap + size, room + size)
    activ = structure.box("Activ", 0, 0, p_cont[2] + room, 2 * room + size)
    structure.box("pSD", *grow((edge, 0, activ[2], activ[3]), (0,) + (rules("pSD.c1") + ROOM,) * 3))
    cover(structure, rules, "Metal1", (n_cont[0], n_cont[1], p_cont[2], p_cont[3]), end_cap(rules, "M1.c1"))


def cnt_g1(structure, rules, past):
    abutted_tie(structure, rules, rules.probe("Cnt.g1", past), rules("Cnt.g2") + ROOM)


def cnt_g2(structure, rules, past):
    abutted_tie(structure, rules, rules("Cnt.g1") + ROOM, rules.probe("Cnt.g2", past))


def m1_c(structure, rules, past):
    room = rules("M1.c1") + 20
    poly_contact(structure, rules, metal=(rules.probe("M1.c", past), room, room, room))


def m1_c1(structure, rules, past):
    # Keep the Metal1 sides at the plain enclosure; the end-cap rule lets
    # one pair of opposite sides stay below it.
    side = rules("M1.c")
    poly_contact(structure, rules, metal=(side, rules.probe("M1.c1", past), side, rules("M1.c1")))


def via_width(via, name):
    def build(structure, rules, past):
        via_stack(structure, rules, via, size=rules.probe(name, past))

    return build


def via_space(via, name):
    def build(structure, rules, past):
        via_stack(structure, rules, via, count=2, gap=rules.probe(name, past))

    return build


def via_enclosure(via, name, metal, cap):
    """Build a via whose lower or upper metal encloses it by the rule value on the left."""

    def build(structure, rules, past):
        room = rules(cap) + 20
        via_stack(structure, rules, via, **{metal: (rules.probe(name, past), room, room, room)})

    return build


def via_end_cap(via, name, metal, side_rule):
    """Build a via whose lower or upper metal has its end cap at the bottom at the rule value."""

    def build(structure, rules, past):
        # Keep the long sides just above the plain enclosure; the end-cap rule
        # lets one pair of opposite sides stay below it.
        side = rules(side_rule) + 3 * rules.grid
        via_stack(structure, rules, via, **{metal: (side, rules.probe(name, past), side, rules(name))})

    return build


def nw_a(structure, rules, past):
    structure.box("NWell", 0, 0, rules.probe("NW.a", past), 3 * rules("NW.a"))


def nw_b(structure, rules, past):
    # Tie both NWells and join the ties in Metal1, so that they form one net.
    room = around(rules("NW.e") + ROOM)
    first, first_cont = well_tie(structure, rules, 0, 0, metal=False)
    left = structure.box("NWell", *grow(first, room))
    x = left[2] + rules.probe("NW.b", past) + room[0]
    second, second_cont = well_tie(structure, rules, x, 0, metal=False)
    structure.box("NWell", *grow(second, room))
    row = (first_cont[0], first_cont[1], second_cont[2], second_cont[3])
    cover(structure, rules, "Metal1", row, end_cap(rules, "M1.c1"))


def nw_c(structure, rules, past):
    activ = p_activ(structure, rules)
    pfet_well(structure, rules, activ, around(rules("pSD.c") + ROOM), rules.probe("NW.c", past))


def nw_d(structure, rules, past):
    well = structure.box("NWell", 0, 0, 2 * rules("NW.a"), 2 * rules("NW.a"))
    width, height = plain(rules, "Activ")
    x = well[2] + rules.probe("NW.d", past)
    structure.box("Activ", x, 0, x + width, height)
    substrate_tie(structure, rules)


def nw_e(structure, rules, past):
    tie, _ = well_tie(structure, rules, 0, 0)
    room = rules("NW.e") + ROOM
    structure.box("NWell", *grow(tie, (rules.probe("NW.e", past), room, room, room)))


def nw_f(structure, rules, past):
    well = structure.box("NWell", 0, 0, 2 * rules("NW.a"), 2 * rules("NW.a"))
    substrate_tie(structure, rules, well[2] + rules.probe("NW.f", past), 0)


def psd_c(structure, rules, past):
    activ = p_activ(structure, rules)
    room = rules("pSD.c") + ROOM
    pfet_well(structure, rules, activ, (rules.probe("pSD.c", past), room, room, room), rules("NW.c") + 2 * ROOM)


def psd_c1(structure, rules, past):
    room = rules("pSD.c1") + ROOM
    substrate_tie(structure, rules, 0, 0, psd=(rules.probe("pSD.c1", past), room, room, room))


def psd_d(structure, rules, past):
    width, height = plain(rules, "Activ")
    activ = structure.box("Activ", 0, 0, width, height)
    room = rules("pSD.c1") + ROOM
    substrate_tie(structure, rules, activ[2] + rules.probe("pSD.d", past) + room, 0, psd=around(room))


def psd_d1(structure, rules, past):
    activ = p_activ(structure, rules)
    psd = around(rules("pSD.c") + ROOM)
    pfet_well(structure, rules, activ, psd, rules("NW.c") + ROOM, tie_gap=rules.probe("pSD.d1", past))


def psd_i(structure, rules, past):
    # Put the pSD edge under test above the Activ, where it is also the edge
    # above the gate, since the gate spans the Activ from bottom to top.
    activ, _ = transistor(structure, rules)
    room = max(rules("pSD.c"), rules("pSD.i")) + ROOM
    pfet_well(structure, rules, activ, (room, room, room, rules.probe("pSD.i", past)), rules("NW.c") + ROOM)


def psd_j(structure, rules, past):
    activ, gate = transistor(structure, rules)
    room = rules("pSD.c1") + ROOM
    substrate_tie(structure, rules, activ[0], gate[3] + rules.probe("pSD.j", past) + room, psd=around(room))


def nbl_a(structure, rules, past):
    structure.box("nBuLay", 0, 0, rules.probe("NBL.a", past), 3 * rules("NBL.a"))


def nbl_b(structure, rules, past):
    # Join the two nBuLay regions with an NWell bridge, so that they form one net.
    gap = rules.probe("NBL.b", past)
    width, height = rules("NBL.b"), 2 * rules("NBL.a")
    structure.box("nBuLay", 0, 0, width, height)
    structure.box("nBuLay", width + gap, 0, 2 * width + gap, height)
    overlap = rules("NBL.a")
    structure.box("NWell", width - overlap, (height - overlap) // 2, width + gap + overlap, (height + overlap) // 2)


def nbl_f(structure, rules, past):
    size = 3 * rules("NBL.a") // 2
    structure.box("nBuLay", 0, 0, size, size)
    substrate_tie(structure, rules, size + rules.probe("NBL.f", past), 0)


def nmosi_b(structure, rules, past):
    isolated_pwell(structure, rules, rules("nmosi.c") + ROOM, rules.probe("nmosi.b", past))


def nmosi_c(structure, rules, past):
    gap = rules.probe("nmosi.c", past)
    ring = rules("nmosi.d") + 2 * ROOM
    isolated_pwell(structure, rules, gap, max(rules("nmosi.b") + ROOM, gap + ring + ROOM))


def nmosi_d(structure, rules, past):
    # Let the ring run past the nBuLay edge on the left, so that only the
    # NWell over nBuLay gets narrower and the NWell keeps its width.
    buried = rules("nmosi.b") + ROOM
    isolated_pwell(structure, rules, buried - rules.probe("nmosi.d", past), buried)


def lu_b(structure, rules, past):
    tie = substrate_tie(structure, rules, 0, 0)
    width, height = plain(rules, "Activ")
    x = tie[2] + rules.probe("LU.b", past, sign=+1)
    structure.box("Activ", x, 0, x + width, height)


BUILDERS = {
    "Act.a": width_rule("Activ", "Act.a", tie=True),
    "Act.b": space_rule("Activ", "Act.b", tie=True),
    "Act.c": act_c,
    "Act.d": area_rule("Activ", "Act.d", "Act.a", tie=True),
    "Gat.a": width_rule("GatPoly", "Gat.a"),
    "Gat.b": space_rule("GatPoly", "Gat.b"),
    "Gat.c": gat_c,
    "Gat.d": gat_d,
    "Gat.e": area_rule("GatPoly", "Gat.e", "Gat.a"),
    "Cnt.a": cnt_a,
    "Cnt.b": cnt_b,
    "Cnt.c": cnt_c,
    "Cnt.d": cnt_d,
    "Cnt.e": cnt_e,
    "Cnt.f": cnt_f,
    "Cnt.g1": cnt_g1,
    "Cnt.g2": cnt_g2,
    "M1.a": width_rule("Metal1", "M1.a"),
    "M1.b": space_rule("Metal1", "M1.b"),
    "M1.c": m1_c,
    "M1.c1": m1_c1,
    "M1.d": area_rule("Metal1", "M1.d", "M1.a"),
    "V1.a": via_width("Via1", "V1.a"),
    "V1.b": via_space("Via1", "V1.b"),
    "V1.c": via_enclosure("Via1", "V1.c", "lower", "V1.c1"),
    "V1.c1": via_end_cap("Via1", "V1.c1", "lower", "V1.c"),
    "M2.a": width_rule("Metal2", "M2.a"),
    "M2.b": space_rule("Metal2", "M2.b"),
    "M2.c": via_enclosure("Via1", "M2.c", "upper", "M2.c1"),
    "M2.c1": via_end_cap("Via1", "M2.c1", "upper", "M2.c"),
    "M2.d": area_rule("Metal2", "M2.d", "M2.a"),
    "V2.a": via_width("Via2", "V2.a"),
    "V2.b": via_space("Via2", "V2.b"),
    "V2.c": via_enclosure("Via2", "V2.c", "lower", "V2.c1"),
    "V2.c1": via_end_cap("Via2", "V2.c1", "lower", "V2.c"),
    "M3.a": width_rule("Metal3", "M3.a"),
    "M3.b": space_rule("Metal3", "M3.b"),
    "M3.c": via_enclosure("Via2", "M3.c", "upper", "M3.c1"),
    "M3.c1": via_end_cap("Via2", "M3.c1", "upper", "M3.c"),
    "M3.d": area_rule("Metal3", "M3.d", "M3.a"),
    "NW.a": nw_a,
    "NW.b": nw_b,
    "NW.c": nw_c,
    "NW.d": nw_d,
    "NW.e": nw_e,
    "NW.f": nw_f,
    "pSD.a": width_rule("pSD", "pSD.a"),
    "pSD.b": space_rule("pSD", "pSD.b"),
    "pSD.c": psd_c,
    "pSD.c1": psd_c1,
    "pSD.d": psd_d,
    "pSD.d1": psd_d1,
    "pSD.i": psd_i,
    "pSD.j": psd_j,
    "pSD.k": area_rule("pSD", "pSD.k", "pSD.a"),
    "NBL.a": nbl_a,
    "NBL.b": nbl_b,
    "NBL.f": nbl_f,
    "nmosi.b": nmosi_b,
    "nmosi.c": nmosi_c,
    "nmosi.d": nmosi_d,
    "LU.b": lu_b,
}


def build(table):
    """Return the placed structures of every rule of the table, at and one step past its value."""
    rules = Values(table)
    missing = [name for name in table.values if name not in BUILDERS]
    if missing:
        raise RuleError(f"no structure for {', '.join(missing)}")

    # draw
    structures = []
    for name in table.values:
        for past in (False, True):
            structure = Structure(name, past)
            BUILDERS[name](structure, rules, past)
            structures.append(structure)

    # place in rows, GAP apart
    x = y = row_height = 0
    for structure in structures:
        x0, y0, x1, y1 = structure.extent()
        if x and x + (x1 - x0) > ROW:
            x, y, row_height = 0, y + row_height + GAP, 0
        structure.offset = (x - x0, y - y0)
        x += x1 - x0 + GAP
        row_height = max(row_height, y1 - y0)
    return structures


def write_gds(structures, path):
    """Write the structures flat into one top cell."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(TOP)
    for structure in structures:
        dx, dy = structure.offset
        for layer, x0, y0, x1, y1 in structure.shapes:
            number, datatype = LAYERS[layer]
            corners = ((x0 + dx) / 1000, (y0 + dy) / 1000), ((x1 + dx) / 1000, (y1 + dy) / 1000)
            cell.add(gdstk.rectangle(*corners, layer=number, datatype=datatype))
    library.write_gds(str(path))


def main():
    parser = argparse.ArgumentParser(description="Draw one structure at and one past the value of every rule.")
    parser.add_argument("output", help="GDS file to write")
    parser.add_argument("--table", default=str(TABLE), help="rule table to read")
    args = parser.parse_args()

    # draw
    print(f"structures: reading {args.table}")
    try:
        structures = build(RuleTable(args.table))
    except (RuleError, ValueError) as error:
        sys.exit(f"structures: {error}")

    # write
    write_gds(structures, Path(args.output))
    print(f"structures: wrote {len(structures)} structures to {args.output}")


if __name__ == "__main__":
    main()

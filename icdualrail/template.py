"""Row template"""

from dataclasses import dataclass, field

from icdualrail.rules import default as default_rules

BODIES = ("vbn",)
PLANNED_BODIES = ("tied",)

# fixed by the kit's technology LEF and standard cells, not by the DRC deck
TRACK_PITCH = 0.42
SITE_WIDTH = 0.48
RAIL_WIDTH = 0.44
TRACKS = 14

# Magic grows p-well from diffusion by 0.13 um and closes gaps of 0.84 um
MAGIC_WELL_GROW = 0.13
MAGIC_WELL_CLOSE = 0.84

# Magic reads PSD diffusion in an NWell over nBuLay narrower than 2.28 um as a vertical pnp
MAGIC_PNP_WIDTH = 2.28

# narrowest cell with a PMOS device, in sites
NARROWEST_PMOS_SITES = 2

# body stripes on Metal3, by track of an R0 row
VBN_TRACK = 4
VREF_TRACK = 10

# lowest and highest Metal1 track between the device zones
CHANNEL_TRACKS = (6, 8)


class TemplateError(Exception):
    """An unknown body or a template that the rules cannot satisfy."""


@dataclass
class Item:
    """One value of the template with the rule or source that sets it."""

    name: str
    value: float
    rule: str
    about: str


@dataclass
class Template:
    """Everything that abutting cells and the block router agree on, in um."""

    body: str
    items: dict = field(default_factory=dict)

    def __getattr__(self, name):
        items = self.__dict__.get("items", {})
        if name in items:
            return items[name].value
        raise AttributeError(name)

    def set(self, name, value, rule, about):
        self.items[name] = Item(name, round(value, 6), rule, about)

    @property
    def site(self):
        return f"icdr_{self.body}_site"

    def track_y(self, track):
        return round(track * TRACK_PITCH, 6)

    def stripe_y(self, net, orientation="R0"):
        """Return the height of a body stripe above the lower edge of a row."""
        track = {"VBN": VBN_TRACK, "VREF": VREF_TRACK}[net]
        y = self.track_y(track)
        return round(self.height - y, 6) if orientation == "MX" else y

    def table(self, orientation="R0"):
        """Return rows (name, value, rule, about) with heights as placed in a row."""
        rows = []
        for item in self.items.values():
            value = item.value
            if orientation == "MX" and item.name.startswith("y_"):
                value = round(self.height - value, 6)
            rows.append((item.name, value, item.rule, item.about))
        for net in ("VBN", "VREF"):
            rows.append((f"stripe_{net}", self.stripe_y(net, orientation), "block PDN",
                         f"{net} Metal3 stripe centre, {orientation} row"))
        return rows


def build(body="vbn", rules=None):
    """Derive the template of one body mode from the rule table."""
    if body in PLANNED_BODIES:
        raise TemplateError(f"body '{body}' is planned but its template is not derived yet")
    if body not in BODIES:
        raise TemplateError(f"unknown body '{body}' (known: {', '.join(BODIES)})")
    r = rules or default_rules()
    t = Template(body)

    # rows and sites
    t.set("track_pitch", TRACK_PITCH, "tech LEF", "Metal1 and Metal3 pitch, tracks at y = 0.42 k")
    t.set("site_width", SITE_WIDTH, "tech LEF", "Metal2 pitch, Metal2 tracks at x = 0.24 + 0.48 k")
    t.set("height", TRACKS * TRACK_PITCH, "vertical stack", f"{TRACKS} tracks, three of them free between the device zones")
    t.set("rail_width", RAIL_WIDTH, "kit rail width", "VSS at y = 0 and VDD at the top, Metal1")

    # side insets: abutting cells keep Activ and pSD apart without knowing each other
    t.set("side_activ", r.up(r["Act.b"] / 2), "Act.b", "least distance of any Activ from a side edge")
    t.set("side_psd", r.up(r["pSD.b"] / 2), "pSD.b", "least distance of a tap's pSD from a side edge")
    t.set("side_pmos", r["pSD.c"], "pSD.c", "least distance of PMOS activ from a side edge, inside the pSD band")
    t.set("side_well_reach", 0.40, "Magic p-well",
          "p-well diffusion lies within this of both side edges, so abutting bodies merge")
    if 2 * t.side_well_reach > MAGIC_WELL_CLOSE + 2 * MAGIC_WELL_GROW:
        raise TemplateError("side well reach leaves a gap that Magic does not close")

    # channel between the device zones
    low, high = CHANNEL_TRACKS
    contact = r["Cnt.a"]
    t.set("y_channel_low", t.track_y(low), "track 6", "lowest channel track, gate contacts of the lower zone")
    t.set("y_channel_high", t.track_y(high), "track 8", "highest channel track, gate contacts of the upper zone")

    # upper device zone: PMOS activ
    t.set("y_pmos_low", t.y_channel_high + contact / 2 + r["Cnt.e"], "Cnt.e",
          "PMOS activ lower edge, a gate contact on the highest channel track away")
    t.set("y_ntap_low", t.height - 0.15, "kit ntap", "ntap strip lower edge, centred on the VDD rail")
    t.set("y_ntap_high", t.height + 0.15, "kit ntap", "ntap strip upper edge")
    t.set("y_pmos_high", t.y_ntap_low - r["Act.b"], "Act.b", "PMOS activ upper edge")
    t.set("y_psd_high", t.y_ntap_low - r["pSD.d1"], "pSD.d1",
          "PMOS pSD band upper edge, clear of the ntap")
    if t.y_psd_high - t.y_pmos_high < r["pSD.c"]:
        raise TemplateError("pSD band does not enclose the PMOS zone by pSD.c")
    t.set("y_psd_low", t.y_pmos_low - max(r["pSD.c"], r["pSD.i"]), "pSD.i",
          "PMOS pSD band lower edge, full cell width")
    t.set("y_nwell_high", t.y_ntap_high + r["NW.e"], "NW.e", "NWell upper edge, above the cell")

    # lower device zone: NMOS activ and VBN ptap
    t.set("y_nmos_high", t.y_channel_low - contact / 2 - r["Cnt.e"], "Cnt.e",
          "NMOS activ upper edge, a gate contact on the lowest channel track away")
    t.set("y_nwell_low", t.y_nmos_high + r["nmosi.c"], "nmosi.c", "PMOS NWell lower edge")
    if t.y_pmos_low - t.y_nwell_low < r["NW.c"]:
        raise TemplateError("PMOS activ is closer than NW.c to the NWell edge")
    if t.y_psd_low - t.y_nmos_high < r["pSD.j"]:
        raise TemplateError("pSD band is closer than pSD.j to the NMOS gates")

    # isolation: bottom strip, drawn nBuLay and bias feed
    strip = r["NW.a"]
    t.set("y_strip_high", strip, "NW.a, nmosi.d", "bottom isolation strip (NWell over nBuLay) upper edge")
    t.set("y_nmos_low", t.y_strip_high + r["nmosi.c"], "nmosi.c", "isolated p-well activ lower edge")
    t.set("y_nbulay_low", t.y_nmos_low - r["nmosi.b"], "nmosi.b",
          "drawn nBuLay lower edge, below the cell so that the NMOS zone starts at nmosi.c")
    t.set("y_nbulay_high", t.height, "NBL.b", "drawn nBuLay upper edge, the whole cell height")
    t.set("nbulay_side", r["nmosi.b"] - t.side_activ, "nmosi.b", "drawn nBuLay reach past each side edge")
    t.set("nwell_side", r.up((MAGIC_PNP_WIDTH - NARROWEST_PMOS_SITES * SITE_WIDTH) / 2 + r.grid),
          "Magic pnp", f"NWell reach past each side edge, so NWell over nBuLay is wider than {MAGIC_PNP_WIDTH} um")
    if t.nwell_side < r["NW.e"] or t.nwell_side < r["NW.c"] - t.side_pmos:
        raise TemplateError("NWell reach past the side edges is less than NW.c or NW.e needs")
    t.set("bias_tap_pitch", r["LU.b"], "LU.b", "largest distance between bias taps in a row")
    return t

"""Cell frame"""

from icdualrail.drawing import Drawing
from icdualrail.template import SITE_WIDTH


def sites(width):
    """Return the whole number of sites in a width."""
    count = round(width / SITE_WIDTH)
    if abs(count * SITE_WIDTH - width) > 1e-9 or count < 1:
        raise ValueError(f"width {width} um is not a whole number of sites")
    return count


def frame(name, template, primitives, site_count, ntap=False, pmos=False, wells=True):
    """Start a vbn cell: rails, wells and nBuLay, and optionally the ntap strip and PMOS pSD band."""
    t = template
    r = primitives.rules
    width = round(site_count * t.site_width, 6)
    drawing = Drawing(name, width, t.height)
    half_rail = t.rail_width / 2

    # rails
    drawing.rect("Metal1", 0, -half_rail, width, half_rail, net="VSS")
    drawing.rect("Metal1", 0, t.height - half_rail, width, t.height + half_rail, net="VDD")
    drawing.label("Metal1", width / 2, 0, "VSS")
    drawing.label("Metal1", width / 2, t.height, "VDD")

    # wells run past the side edges so that neighbours merge and Magic sees no pnp
    if wells:
        overhang = t.nwell_side
        drawing.rect("NWell", -overhang, 0, width + overhang, t.y_strip_high)
        drawing.rect("NWell", -overhang, t.y_nwell_low, width + overhang, t.y_nwell_high)
        drawing.rect("nBuLay", -t.nbulay_side, t.y_nbulay_low, width + t.nbulay_side, t.y_nbulay_high)

    if ntap:
        rail_taps(drawing, t, primitives, t.side_activ, width - t.side_activ)
    if pmos:
        drawing.rect("pSD", 0, t.y_psd_low, width, t.y_psd_high)
    return drawing


def rail_taps(drawing, template, primitives, x_low, x_high):
    """Draw the ntap strip under the VDD rail with contacts at site centres.

    A flipped row above shares the rail, so its contacts land on the same places.
    """
    t, p = template, primitives
    drawing.rect("Activ", x_low, t.y_ntap_low, x_high, t.y_ntap_high)
    margin = p.rules["Cnt.c"] + p.contact / 2
    count = 0
    for site in range(sites(drawing.width)):
        x = round((site + 0.5) * t.site_width, 6)
        if x - margin >= x_low - 1e-9 and x + margin <= x_high + 1e-9:
            p.cont(drawing, x, t.height)
            count += 1
    if not count:
        raise ValueError(f"{drawing.name}: no ntap contact fits at a site centre")


def side_problems(drawing, template, body_reach=True):
    """Return what breaks the side conventions that let any two cells abut.

    Activ and tap pSD keep their insets from both side edges, PMOS activ stays inside the pSD band,
    and with body_reach the isolated p-well diffusion comes within side_well_reach of both edges.
    """
    t = template
    width = round(drawing.width * 1000)
    problems = []

    def inset(box):
        return min(box[0], width - box[2]) / 1000

    band = (round(t.y_psd_low * 1000), round(t.y_psd_high * 1000))
    for box, _ in drawing.shapes["Activ"]:
        if inset(box) < t.side_activ - 1e-9:
            problems.append(f"Activ at x {box[0] / 1000} to {box[2] / 1000} is closer than {t.side_activ} um to a side")
        if box[1] >= band[0] and box[3] <= band[1] and inset(box) < t.side_pmos - 1e-9:
            problems.append(f"PMOS Activ at x {box[0] / 1000} is closer than {t.side_pmos} um to a side")
    for box, _ in drawing.shapes["pSD"]:
        if (box[1], box[3]) == band:
            continue
        if inset(box) < t.side_psd - 1e-9:
            problems.append(f"pSD at x {box[0] / 1000} to {box[2] / 1000} is closer than {t.side_psd} um to a side")

    # the isolated p-well diffusion nearest each side edge
    if body_reach:
        low, high = round(t.y_nmos_low * 1000), round(t.y_nmos_high * 1000)
        body = [box for box, _ in drawing.shapes["Activ"] if box[1] >= low and box[3] <= high]
        if not body:
            problems.append("no diffusion in the isolated p-well")
        else:
            left = min(box[0] for box in body) / 1000
            right = min(width - box[2] for box in body) / 1000
            for side, gap in (("left", left), ("right", right)):
                if gap > t.side_well_reach + 1e-9:
                    problems.append(f"p-well diffusion is {gap} um from the {side} edge, more than {t.side_well_reach} um")
    return problems

"""Cell frame"""

import itertools
from collections import defaultdict

from icdualrail.circuit import Circuit, Port
from icdualrail.drawing import Drawing
from icdualrail.template import SITE_WIDTH


def sites(width):
    """Return the whole number of sites in a width."""
    count = round(width / SITE_WIDTH)
    if abs(count * SITE_WIDTH - width) > 1e-9 or count < 1:
        raise ValueError(f"width {width} um is not a whole number of sites")
    return count


def frame(name, template, primitives, site_count, ntap=False, pmos=False, wells=True):
    """Start a cell: rails and wells, with nBuLay in vbn, and optionally the rail taps and PMOS pSD band.

    The rail taps are the ntap under VDD, and in tied also the ptap under VSS.
    """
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
        if t.body == "vbn":
            drawing.rect("NWell", -overhang, 0, width + overhang, t.y_strip_high)
        drawing.rect("NWell", -overhang, t.y_nwell_low, width + overhang, t.y_nwell_high)
        if t.body == "vbn":
            drawing.rect("nBuLay", -t.nbulay_side, t.y_nbulay_low, width + t.nbulay_side, t.y_nbulay_high)

    if ntap:
        rail_taps(drawing, t, primitives, t.side_activ, width - t.side_activ)
        if t.body == "tied":
            rail_taps(drawing, t, primitives, t.side_activ, width - t.side_activ, rail="VSS")
    if pmos:
        drawing.rect("pSD", 0, t.y_psd_low, width, t.y_psd_high)
    return drawing


def rail_taps(drawing, template, primitives, x_low, x_high, rail="VDD"):
    """Draw the ntap strip under the VDD rail, or the ptap strip under VSS, with contacts at site centres.

    A flipped row that shares the rail puts its contacts on the same places. The ptap's pSD runs
    edge to edge, so that the pSD of abutting cells merges.
    """
    t, p = template, primitives
    if rail == "VDD":
        y, y_low, y_high, kind = t.height, t.y_ntap_low, t.y_ntap_high, "ntap"
    else:
        y, y_low, y_high, kind = 0.0, t.y_ptap_low, t.y_ptap_high, "ptap"
        drawing.rect("pSD", 0, -t.y_ptap_psd_high, drawing.width, t.y_ptap_psd_high)
    drawing.rect("Activ", x_low, y_low, x_high, y_high)
    margin = p.rules["Cnt.c"] + p.contact / 2
    count = 0
    for site in range(sites(drawing.width)):
        x = round((site + 0.5) * t.site_width, 6)
        if x - margin >= x_low - 1e-9 and x + margin <= x_high + 1e-9:
            p.cont(drawing, x, y)
            count += 1
    if not count:
        raise ValueError(f"{drawing.name}: no {kind} contact fits at a site centre")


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
    bands = [band]
    if t.body == "tied":
        bands.append((-round(t.y_ptap_psd_high * 1000), round(t.y_ptap_psd_high * 1000)))
    for box, _ in drawing.shapes["Activ"]:
        if inset(box) < t.side_activ - 1e-9:
            problems.append(f"Activ at x {box[0] / 1000} to {box[2] / 1000} is closer than {t.side_activ} um to a side")
        if box[1] >= band[0] and box[3] <= band[1] and inset(box) < t.side_pmos - 1e-9:
            problems.append(f"PMOS Activ at x {box[0] / 1000} is closer than {t.side_pmos} um to a side")
    for box, _ in drawing.shapes["pSD"]:
        if (box[1], box[3]) in bands:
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


# Metal1 and GatPoly shapes that the router draws, by half size (um)
M1_HALF = 0.08
M1_PAD_HALF = 0.13
PIN_HALF = 0.105
POLY_HALF = 0.065
POLY_PAD_HALF = 0.15


class GenerateError(Exception):
    """A circuit whose layout cannot be placed or routed."""


def overlaps_with_gap(box, other, gap):
    """Tell whether two boxes (x0, y0, x1, y1) come closer than gap."""
    return not (box[2] + gap <= other[0] or other[2] + gap <= box[0]
                or box[3] + gap <= other[1] or other[3] + gap <= box[1])


def generate(circuit, template, primitives, spare_sites=0, rounds=None, edges=None, body_tap=True, lead_sites=0,
             pmos_after=False, blocked=()):
    """Place, route and draw a logic cell from its circuit.

    A vbn cell carries a VBN ptap at its left edge, unless body_tap is off; a tied cell has its
    ptap under the VSS rail. edges maps a pin net to (side, track): its pin run then reaches that
    side edge ("left" or "right"), on the given track or on any pin track where track is None.
    """
    from icdualrail import place as placer
    from icdualrail import route as router

    t, p, r = template, primitives, primitives.rules
    nmos = [device for device in circuit.devices if device.model.endswith("nmos")]
    pmos = [device for device in circuit.devices if device.model.endswith("pmos")]
    pitch = placer.gate_pitch(r)
    reach = r["Cnt.c"] + p.contact / 2
    m1_margin = r["M1.b"] / 2

    # VBN ptap at the left edge of the NMOS zone, its contact on the lowest device track
    vbn_pad = None
    if t.body == "vbn" and body_tap:
        tap_left = t.side_psd + r["pSD.c1"]
        tap_right = tap_left + p.contact + 2 * r["Cnt.c"]
        tap_low = t.y_nmos_low
        tap_high = tap_low + p.tap_length("ptap", tap_right - tap_left)
        tap_x, tap_y = round((tap_left + tap_right) / 2, 6), t.track_y(t.first_track)
        pad_half = r.up(max(r["M1.d"] ** 0.5, p.contact + 2 * r["M1.c1"]) / 2)
        vbn_pad = (tap_left, tap_y - pad_half, tap_right, tap_y + pad_half)

        # column grid: NMOS strips start one pSD.d past the ptap's pSD
        origin = round(tap_right + r["pSD.c1"] + r["pSD.d"] + reach, 6)
    else:
        origin = round(t.side_activ + reach, 6)

    # leave empty sites at the left, where a part's pins come in from its neighbour
    origin = round(origin + lead_sites * t.site_width, 6)
    low = -int((origin - M1_PAD_HALF - m1_margin) // pitch)
    pmos_low = -int((origin - reach - t.side_pmos) // pitch)
    placement = placer.place(nmos, pmos, origin, pitch, low, pmos_low, pmos_after=pmos_after)

    # device zones: NMOS under the channel, PMOS over it
    zone = {}
    for strip in placement.strips:
        if strip.kind == "nmos":
            zone[id(strip)] = (round(t.y_nmos_high - strip.width, 6), t.y_nmos_high)
        else:
            zone[id(strip)] = (t.y_pmos_low, round(t.y_pmos_low + strip.width, 6))
        y_low, y_high = zone[id(strip)]
        if (strip.kind == "nmos" and y_low < t.y_nmos_low) or (strip.kind == "pmos" and y_high > t.y_pmos_high):
            raise GenerateError(f"{circuit.name}: a {strip.width} um {strip.kind} device does not fit its zone")

    # cell width from the rightmost Activ and the spare sites
    right = max(placement.x(strip.end) + reach + (t.side_activ if strip.kind == "nmos" else t.side_pmos)
                for strip in placement.strips)
    width = placer.width_in_sites(right, t.site_width) + spare_sites * t.site_width
    high = int((width - M1_PAD_HALF - m1_margin - origin) // pitch)
    columns = range(low, high + 1)

    def x_of(column):
        return placement.x(column)

    def y_of(track):
        return t.track_y(track)

    def node_ok(column, track):
        if track in blocked:
            return False
        if vbn_pad is None:
            return True
        x, y = x_of(column), y_of(track)
        box = (x - M1_PAD_HALF, y - M1_HALF, x + M1_PAD_HALF, y + M1_HALF)
        return not overlaps_with_gap(box, vbn_pad, r["M1.b"])

    # Activ of each strip as drawn: in vbn the rightmost NMOS strip runs on to the side when the
    # p-well diffusion would otherwise end too far from the right edge
    span = {id(strip): (x_of(strip.start) - reach, x_of(strip.end) + reach) for strip in placement.strips}
    rightmost = max((strip for strip in placement.strips if strip.kind == "nmos"), key=lambda s: s.end)
    if t.body == "vbn" and width - span[id(rightmost)][1] > t.side_well_reach:
        span[id(rightmost)] = (span[id(rightmost)][0], width - t.side_activ)

    # GatPoly may sit where its contact pad keeps Gat.d from every Activ as drawn
    activ = [span[id(strip)] + zone[id(strip)] for strip in placement.strips]
    if vbn_pad is not None:
        activ.append((tap_left, tap_right, tap_low, tap_high))
    elif t.body == "tied":
        activ.append((t.side_activ, width - t.side_activ, t.y_ptap_low, t.y_ptap_high))
    clear = POLY_PAD_HALF + r["Gat.d"]

    def poly_ok(column, track):
        x, y = x_of(column), y_of(track)
        if x - POLY_PAD_HALF < r["Gat.b"] / 2 or x + POLY_PAD_HALF > width - r["Gat.b"] / 2:
            return False
        return not any(x0 - clear < x < x1 + clear and y0 - clear < y < y1 + clear for x0, x1, y0, y1 in activ)

    # device gates reach the nearest GatPoly tracks above and below their Activ
    gates, reserved, no_pad, sd_nodes = [], {}, {}, defaultdict(set)
    for strip in placement.strips:
        y_low, y_high = zone[id(strip)]
        for index, device in enumerate(strip.devices):
            column = strip.column_of_gate(index)
            reserved[("gate", device.name)] = device.gate
            above = [j for j in t.device_tracks if y_of(j) > y_high and poly_ok(column, j)]
            below = [j for j in reversed(t.pin_tracks) if y_of(j) < y_low and poly_ok(column, j)]
            reach_tracks = []
            for tracks, end in ((above, y_high + r["Gat.c"]), (below, y_low - r["Gat.c"])):
                if not tracks:
                    continue
                j = tracks[0]
                reach_tracks.append(j)

                # keep other nets' GatPoly, and their pads, Gat.b from the end of this gate
                gap = abs(end - y_of(j))
                if gap - POLY_HALF < r["Gat.b"]:
                    reserved[("poly", column, j)] = device.gate
                if gap - POLY_PAD_HALF < r["Gat.b"]:
                    for near in (column - 1, column, column + 1):
                        no_pad[("poly", near, j)] = device.gate
            gates.append((device.name, column, tuple(reach_tracks)))

        # contacts of each S/D column on the tracks that fit inside the Activ
        for index, net in enumerate(strip.nets):
            column = strip.column_of_net(index)
            for track in t.device_tracks:
                y = y_of(track)
                if y - p.contact / 2 - r["Cnt.c"] >= y_low - 1e-9 and y + p.contact / 2 + r["Cnt.c"] <= y_high + 1e-9:
                    sd_nodes[(strip.kind, id(strip), index)].add(("m1", column, track))

    grid = router.Grid(columns, x_of, y_of, gates, node_ok, poly_ok, t.pin_tracks)
    reserved[("rail", "VSS")] = "VSS"
    reserved[("rail", "VDD")] = "VDD"

    # nets and their terminals
    terminals = defaultdict(list)
    for strip in placement.strips:
        for index, net in enumerate(strip.nets):
            nodes = frozenset(node for node in sd_nodes[(strip.kind, id(strip), index)] if node in grid.graph)
            if not nodes:
                raise GenerateError(f"{circuit.name}: no contact fits on net {net}")
            terminals[net].append(router.Terminal(f"{net}@{strip.column_of_net(index)}", nodes))
        for device in strip.devices:
            terminals[device.gate].append(router.Terminal(f"gate {device.name}", frozenset({("gate", device.name)})))
    for rail in ("VSS", "VDD"):
        if rail in terminals:
            terminals[rail].append(router.Terminal(rail, frozenset({("rail", rail)})))
    signal = {port.name for port in circuit.ports if port.use == "SIGNAL"}
    nets = []
    for name in ["VSS", "VDD"] + sorted(set(terminals) - {"VSS", "VDD"}, key=lambda n: (-len(terminals[n]), n)):
        if name not in terminals:
            continue
        if len(terminals[name]) < 2 and name not in signal:
            continue
        nets.append(router.Net(name, terminals[name], pin=name in signal))
    missing = signal - {net.name for net in nets}
    if missing:
        raise GenerateError(f"{circuit.name}: port {sorted(missing)[0]} reaches no device")

    pin_cache = {}

    def pin_candidates(net, engine, tree):
        if edges and net.name in edges:
            return edge_runs(net, engine, grid, x_of, y_of, t, r, vbn_pad, tree, edges[net.name], pin_cache)
        return pin_runs(net, engine, grid, x_of, y_of, t, r, vbn_pad, tree, pin_cache)

    engine = router.Router(grid, nets, reserved, pin_candidates, no_pad, rounds or router.ROUNDS)
    try:
        routes = engine.route()
    except router.RouteError as error:
        raise GenerateError(f"{circuit.name}: {error}") from None

    # draw
    drawing = frame(circuit.name, t, p, sites(width), ntap=True, pmos=bool(pmos))
    if vbn_pad is not None:
        p.tap(drawing, "ptap", tap_left, tap_low, tap_right, tap_high, contacts=False)
        p.cont(drawing, tap_x, tap_y)
        drawing.rect("Metal1", *vbn_pad, net="VBN")
        drawing.label("Metal1", tap_x, tap_y, "VBN")
    for strip in placement.strips:
        y_low, y_high = zone[id(strip)]
        x_low, x_high = span[id(strip)]
        gate_xs = [x_of(strip.column_of_gate(index)) for index in range(len(strip.devices))]
        p.mos(drawing, x_low, x_high, y_low, y_high, gate_xs, y_low, y_high)
    draw_routes(drawing, routes, grid, x_of, y_of, t, p, zone, placement, sd_nodes)
    drawing.sites = (spare_sites, lead_sites)
    return drawing, routes, placement


def generate_widening(circuit, template, primitives, spares, rounds=(None,), **options):
    """Return the first layout that routes, trying every spare-site count for each rip-up count in turn."""
    error = None
    for count in rounds:
        for spare in spares:
            try:
                return generate(circuit, template, primitives, spare, count, **options)
            except GenerateError as failure:
                error = failure
    raise error


# empty sites tried at the left of a second part, where the first part's input rails come in
LEAD_SITES = (0, 1, 2)


def generate_parts(circuit, template, primitives, spares, rounds=(None,), leads=LEAD_SITES):
    """Draw a cell of several device groups as parts side by side, each placed and routed alone.

    Every net that parts on both sides of a join use (the input rails of a full adder, and the
    inner nodes that one part hands to the next) is routed in the part at its left with a pin run
    to the right edge, on whatever track it finds above the lowest channel track, and enters the
    part at its right on the same track. A net that passes a part without a device there crosses
    it on a Metal1 track that the part leaves free. Later parts have their pMOS devices to the right
    of their nMOS strips, so that no load and no VDD tap stands in the way of the nets coming in, and
    no VBN ptap of their own. The runs of each net meet across the joins, so each input is one Metal1
    pin over the parts, and an inner node keeps no label. spares may be a tuple with one list of
    spare-site counts for each part, and leads a tuple with one list of lead-site counts for each.
    The drawing's sites give the (spare, lead) counts at which each part routed.
    """
    groups = list(dict.fromkeys(device.group for device in circuit.devices))
    if len(groups) < 2:
        raise GenerateError(f"{circuit.name}: a cell in parts needs at least two device groups, not {len(groups)}")
    members = [[device for device in circuit.devices if device.group == group] for group in groups]
    used = [{net for device in devices for net in (device.drain, device.gate, device.source)} for devices in members]
    supplies = {port.name for port in circuit.ports if port.use != "SIGNAL"}
    inputs = [port.name for port in circuit.ports if port.direction == "INPUT"]
    outputs = {port.name for port in circuit.ports if port.direction != "INPUT" and port.use == "SIGNAL"}

    # nets that cross each join: the inputs in port order, then inner nodes by name
    count = len(members)
    crossings = []
    for join in range(count - 1):
        left = set().union(*used[:join + 1]) - supplies
        right = set().union(*used[join + 1:]) - supplies
        both = left & right
        if both & outputs:
            raise GenerateError(f"{circuit.name}: output {sorted(both & outputs)[0]} is used on both sides of a join")
        crossings.append([name for name in inputs if name in both] + sorted(both - set(inputs)))
    inner = sorted({name for names in crossings for name in names} - set(inputs))
    for index, nets in enumerate(used[1:-1], start=1):
        twice = [name for name in crossings[index - 1] if name in crossings[index] and name in nets]
        if twice:
            raise GenerateError(f"{circuit.name}: net {twice[0]} is used in a middle part and crosses both its sides")

    # each part keeps its own pins, and takes the inner nodes it shares as pins of its own
    parts = []
    for devices, nets in zip(members, used):
        ports = [port for port in circuit.ports if port.use != "SIGNAL" or port.name in nets]
        ports += [Port(name, "INPUT") for name in inner if name in nets]
        parts.append(Circuit(circuit.name, ports, devices, about=circuit.about))
    if not isinstance(spares, tuple):
        spares = (spares,) * count
    if len(spares) != count:
        raise GenerateError(f"{circuit.name}: {len(spares)} spare-site lists for {count} parts")

    # route the parts from left to right, each on the tracks that the parts before it chose
    drawn, tracks = [], {}
    for index, (part, nets) in enumerate(zip(parts, used)):
        entering = crossings[index - 1] if index else []
        leaving = crossings[index] if index < count - 1 else []
        edges = {name: ("left", tracks[name]) for name in entering if name in nets}
        passing = {name for name in leaving if not any(name in later for later in used[index + 1:index + 2])}
        edges.update({name: ("right", "high" if name in passing else None) for name in leaving if name in nets})
        blocked = {tracks[name] for name in entering if name not in nets}
        if index == 0:
            drawing, routes, place = generate_widening(part, template, primitives, spares[0], rounds, edges=edges)
        else:
            drawing, error = None, None
            part_leads = leads[index] if isinstance(leads[0], (list, tuple, range)) else leads
            for rounds_count, lead in itertools.product(rounds, part_leads):
                try:
                    drawing, routes, place = generate_widening(
                        part, template, primitives, spares[index], (rounds_count,), edges=edges, body_tap=False,
                        lead_sites=lead, pmos_after=True, blocked=blocked)
                    break
                except GenerateError as failure:
                    error = failure
            if drawing is None:
                raise error
        tracks.update({name: routes.pins[name][0][2] for name in leaving if name in nets})
        drawn.append((drawing, routes, place))

    # join the parts, each moved right by the widths before it
    width = round(sum(drawing.width for drawing, _, _ in drawn), 6)
    joined = Drawing(circuit.name, width, template.height)
    labelled, offsets, offset = set(), [], 0.0
    for index, (drawing, _, _) in enumerate(drawn):
        shift = round(offset * 1000)
        for layer, shapes in drawing.shapes.items():
            joined.shapes[layer].extend(((box[0] + shift, box[1], box[2] + shift, box[3]), net) for box, net in shapes)
        for layer, x, y, net in drawing.labels:
            if net in inner or net in labelled or (index and net in supplies):
                continue
            joined.labels.append((layer, x + shift, y, net))
        labelled |= {label[3] for label in drawing.labels}
        offsets.append(offset)
        offset = round(offset + drawing.width, 6)

    # bridge each crossing net from its run in the part at the left of a join to its run at the right
    for join, names in enumerate(crossings):
        for name in names:
            left = next(index for index in range(join, -1, -1) if name in used[index])
            right = next(index for index in range(join + 1, count) if name in used[index])
            _, left_routes, left_place = drawn[left]
            _, right_routes, right_place = drawn[right]
            x_left = left_place.x(left_routes.pins[name][-1][1]) + offsets[left]
            x_right = right_place.x(right_routes.pins[name][0][1]) + offsets[right]
            y = template.track_y(tracks[name])
            joined.rect("Metal1", x_left, y - PIN_HALF, x_right, y + PIN_HALF, net=name)
    joined.sites = tuple(drawing.sites for drawing, _, _ in drawn)
    return joined, tuple(routes for _, routes, _ in drawn), tuple(place for _, _, place in drawn)


def access_count(x_low, x_high, rules, template):
    """Return how many Metal2 tracks cross a horizontal pin between two x positions."""
    half_box = rules["V1.a"] / 2 + rules["V1.c1"]
    first = x_low + half_box
    last = x_high - half_box
    site = template.site_width
    count = 0
    k = 0
    while site / 2 + k * site <= last + 1e-9:
        if site / 2 + k * site >= first - 1e-9:
            count += 1
        k += 1
    return count


def pin_runs(net, engine, grid, x_of, y_of, t, r, vbn_pad, tree, cache=None):
    """Return horizontal Metal1 runs that can hold a pin with two access points, nearest first.

    A run off the channel tracks is preferred, because the channel carries the joins between the
    NMOS and PMOS zones. The runs that fit at all are found once per net and kept in cache.
    """
    cache = {} if cache is None else cache
    if net.name not in cache:
        fitting = []
        for track in t.pin_tracks:
            y = y_of(track)
            for first in grid.columns:
                for steps in (3, 4):
                    nodes = [("m1", c, track) for c in range(first, first + steps + 1)]
                    if not all(node in grid.graph and engine.fixed_ok(net.name, node) for node in nodes):
                        continue
                    x_low, x_high = x_of(first) - M1_PAD_HALF, x_of(first + steps) + M1_PAD_HALF
                    if access_count(x_low, x_high, r, t) < 2:
                        continue
                    if vbn_pad and overlaps_with_gap((x_low, y - PIN_HALF, x_high, y + PIN_HALF), vbn_pad, r["M1.b"]):
                        continue
                    fitting.append((track, first, steps, x_low, x_high, y, nodes))
                    break
        cache[net.name] = fitting

    points = tree_points(tree, grid, x_of, y_of)

    runs = []
    for track, first, steps, x_low, x_high, y, nodes in cache[net.name]:
        distance = min(max(0.0, x_low - x, x - x_high) + abs(y - py) for x, py in points)
        cost = distance / 0.255 + (2.0 if track in t.channel_tracks else 0.0) + engine.run_cost(net.name, nodes)
        runs.append((round(cost, 6), track, first, steps, nodes))
    runs.sort(key=lambda run: run[:4])
    return [run[4] for run in runs]


def tree_points(tree, grid, x_of, y_of):
    """Return the (x, y) of every wire node of a net's tree, and of the tracks its gates reach."""
    points = []
    for node in tree:
        if node[0] in ("m1", "poly"):
            points.append((x_of(node[1]), y_of(node[2])))
        elif node[0] == "gate":
            points += [(x_of(c), y_of(j)) for _, c, j in grid.graph.neighbors(node)]
    return points


def edge_runs(net, engine, grid, x_of, y_of, t, r, vbn_pad, tree, edge, cache):
    """Return Metal1 runs from a side edge's last column inwards, on one track or on any pin track, nearest first.

    A run reaches at least two columns in, so that it meets the net's own wires away from the edge.
    A wanted track of "high" takes any pin track, the highest first.
    """
    side, wanted = edge
    columns = list(grid.columns)
    if side not in ("left", "right"):
        raise GenerateError(f"edge side {side!r} is neither left nor right")
    key = ("edge", net.name)
    if key not in cache:
        fitting = []
        # leave the lowest channel track to the gate contacts
        free = [track for track in t.pin_tracks if track > t.channel_tracks[0]]
        for track in (free if wanted in (None, "high") else [wanted]):
            ordered = columns[::-1] if side == "right" else columns
            run = []
            for column in ordered:
                node = ("m1", column, track)
                if node not in grid.graph or not engine.fixed_ok(net.name, node):
                    break
                if vbn_pad and overlaps_with_gap((x_of(column) - M1_PAD_HALF, y_of(track) - PIN_HALF,
                                                  x_of(column) + M1_PAD_HALF, y_of(track) + PIN_HALF), vbn_pad, r["M1.b"]):
                    break
                run.append(node)
                if len(run) >= 3:
                    fitting.append((track, sorted(run)))
        cache[key] = fitting

    points = tree_points(tree, grid, x_of, y_of)

    runs = []
    for track, nodes in cache[key]:
        x_low, x_high, y = x_of(nodes[0][1]), x_of(nodes[-1][1]), y_of(track)
        distance = min(max(0.0, x_low - x, x - x_high) + abs(y - py) for x, py in points)
        cost = distance / 0.255 + 0.2 * len(nodes) + engine.run_cost(net.name, nodes)

        # a net that passes the next part takes the highest free track, over that part's nMOS
        if wanted == "high":
            cost += 100.0 * (max(t.pin_tracks) - track)
        runs.append((round(cost, 6), track, len(nodes), nodes))
    runs.sort(key=lambda run: run[:3])
    return [run[3] for run in runs]


def draw_routes(drawing, routes, grid, x_of, y_of, t, p, zone, placement, sd_nodes):
    """Draw the routed Metal1, GatPoly and contacts of every net."""
    r = p.rules
    gate_zone = {}
    for strip in placement.strips:
        for device in strip.devices:
            gate_zone[device.name] = (strip.kind, zone[id(strip)])
    contact_nodes = {}
    for key, nodes in sd_nodes.items():
        kind, strip_id, index = key
        strip = next(s for s in placement.strips if id(s) == strip_id)
        for node in nodes:
            contact_nodes[node] = strip.nets[index]

    def m1(x0, y0, x1, y1, net):
        drawing.rect("Metal1", x0, y0, x1, y1, net=net)

    def poly(x0, y0, x1, y1):
        drawing.rect("GatPoly", x0, y0, x1, y1)

    for net, edges in sorted(routes.edges.items()):
        for u, v in sorted(edges):
            kind = grid.graph.edges[u, v]["kind"]
            if kind == "m1_h" or kind == "m1_v":
                (_, c0, j0), (_, c1, j1) = sorted([u, v])
                m1(x_of(c0) - M1_HALF, y_of(j0) - M1_HALF, x_of(c1) + M1_HALF, y_of(j1) + M1_HALF, net)
            elif kind in ("poly_h", "poly_v"):
                (_, c0, j0), (_, c1, j1) = sorted([u, v])
                poly(x_of(c0) - POLY_HALF, y_of(j0) - POLY_HALF, x_of(c1) + POLY_HALF, y_of(j1) + POLY_HALF)
            elif kind == "contact":
                _, c, j = u
                x, y = x_of(c), y_of(j)
                poly(x - POLY_PAD_HALF, y - POLY_PAD_HALF, x + POLY_PAD_HALF, y + POLY_PAD_HALF)
                p.cont(drawing, x, y)
                m1(x - M1_PAD_HALF, y - M1_HALF, x + M1_PAD_HALF, y + M1_HALF, net)
            elif kind == "gate":
                device, node = (u, v) if u[0] == "gate" else (v, u)
                _, c, j = node
                x, y = x_of(c), y_of(j)
                strip_kind, (y_low, y_high) = gate_zone[device[1]]
                if y > y_high:
                    poly(x - POLY_HALF, y_high, x + POLY_HALF, y + POLY_HALF)
                else:
                    poly(x - POLY_HALF, y - POLY_HALF, x + POLY_HALF, y_low)
            elif kind == "rail":
                node = u if u[0] == "m1" else v
                _, c, j = node
                x, y = x_of(c), y_of(j)
                if net == "VSS":
                    m1(x - M1_HALF, 0, x + M1_HALF, y + M1_HALF, net)
                else:
                    m1(x - M1_HALF, y - M1_HALF, x + M1_HALF, t.height, net)

    # diffusion contacts wherever a net's Metal1 crosses its own S/D column
    for node, holder in sorted(routes.owner.items()):
        if node[0] == "m1" and contact_nodes.get(node) == holder:
            x, y = x_of(node[1]), y_of(node[2])
            p.cont(drawing, x, y)
            m1(x - M1_PAD_HALF, y - M1_HALF, x + M1_PAD_HALF, y + M1_HALF, holder)

    # fill between close shapes of one net, which would otherwise leave a notch
    padded = {node for node, holder in routes.owner.items() if node[0] == "m1" and contact_nodes.get(node) == holder}
    padded |= {node for node in routes.pads if node[0] == "m1"}
    def shape(layer, x0, y0, x1, y1, net):
        if layer == "m1":
            m1(x0, y0, x1, y1, net)
        else:
            poly(x0, y0, x1, y1)

    for node, holder in sorted(routes.owner.items()):
        layer, c, j = node
        half = M1_HALF if layer == "m1" else POLY_HALF
        right, above, corner = (layer, c + 1, j), (layer, c, j + 1), (layer, c + 1, j + 1)
        if routes.owner.get(right) == holder:
            shape(layer, x_of(c), y_of(j) - half, x_of(c + 1), y_of(j) + half, holder)
        if all(routes.owner.get(other) == holder for other in (right, above, corner)):
            shape(layer, x_of(c), y_of(j), x_of(c + 1), y_of(j + 1), holder)
        if routes.owner.get(above) == holder:
            if layer == "m1" and node in padded and above in padded:
                m1(x_of(c) - M1_PAD_HALF, y_of(j), x_of(c) + M1_PAD_HALF, y_of(j + 1), holder)
            if layer == "poly" and routes.pads.get(node) == holder and routes.pads.get(above) == holder:
                poly(x_of(c) - POLY_PAD_HALF, y_of(j), x_of(c) + POLY_PAD_HALF, y_of(j + 1))

    # a contact pad beside its own net's GatPoly turning up or down in the next column leaves a
    # notch of 0.04 um under Gat.b, so the pad's half on that side is joined to the turn
    vertical = defaultdict(set)
    for net, edges in routes.edges.items():
        for u, v in edges:
            kind = grid.graph.edges[u, v]["kind"]
            if kind == "poly_v":
                low, high = sorted([u, v])
                vertical[(net, low[1], low[2])].add(1)
                vertical[(net, high[1], high[2])].add(-1)
            elif kind == "gate":
                _, c, j = u if u[0] == "poly" else v
                y_low, y_high = gate_zone[(v if u[0] == "poly" else u)[1]][1]
                vertical[(net, c, j)].add(1 if y_of(j) < y_low else -1)
    for net, edges in sorted(routes.edges.items()):
        for u, v in sorted(edges):
            if grid.graph.edges[u, v]["kind"] != "contact":
                continue
            _, c, j = u
            for side in (-1, 1):
                if routes.owner.get(("poly", c + side, j)) != net:
                    continue
                for direction in sorted(vertical.get((net, c + side, j), ())):
                    x0, x1 = sorted([x_of(c), x_of(c + side)])
                    y0, y1 = sorted([y_of(j), y_of(j) + direction * POLY_PAD_HALF])
                    poly(x0, y0, x1, y1)

    # pins: wider Metal1 over the run, labelled at its centre
    for net, nodes in sorted(routes.pins.items()):
        (_, first, track), (_, last, _) = nodes[0], nodes[-1]
        y = y_of(track)

        # take in the net's own Metal1 that continues the run, so that no notch is left at its ends
        while routes.owner.get(("m1", first - 1, track)) == net:
            first -= 1
        while routes.owner.get(("m1", last + 1, track)) == net:
            last += 1
        m1(x_of(first) - M1_PAD_HALF, y - PIN_HALF, x_of(last) + M1_PAD_HALF, y + PIN_HALF, net)
        drawing.label("Metal1", (x_of(nodes[0][1]) + x_of(nodes[-1][1])) / 2, y, net)

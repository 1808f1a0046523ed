"""Pin access"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import networkx
import numpy

from icdualrail.commandline import Parser
from icdualrail.layers import LAYERS
from icdualrail.rules import RuleError
from icdualrail.rules import default as default_rules
from icdualrail.template import SITE_WIDTH, TRACK_PITCH

# supply and bias nets, which signal wires never reach
SUPPLIES = {"VDD", "VSS", "VBN", "VREF"}

# least share of the library's pins, in percent, that must have two or more points
SHARE = 95
GOOD = 2

MISS = "miss:pin_access:"

# GDS record types that open and close a stream
HEADER = 0x00
ENDLIB = 0x04

# distances are in nanometres, and the grid is 5 nm, so this only absorbs float noise
SLACK = 1e-6


class PinAccessError(Exception):
    """Input that the pin-access check cannot judge."""


# measure polygons

def nanometres(value):
    return value * 1000


def box(x, y, half_width, half_height):
    return gdstk.rectangle((x - half_width, y - half_height), (x + half_width, y + half_height))


def bounds(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def edges(points):
    return numpy.stack([points, numpy.roll(points, -1, axis=0)], axis=1)


def point_distances(points, segments):
    """Return the distance from every point to every segment, points by rows."""
    start = segments[:, 0][None, :, :]
    span = (segments[:, 1] - segments[:, 0])[None, :, :]
    offset = points[:, None, :] - start
    length = numpy.maximum((span * span).sum(axis=2), 1e-12)
    along = numpy.clip((offset * span).sum(axis=2) / length, 0.0, 1.0)
    return numpy.hypot(*numpy.moveaxis(offset - along[:, :, None] * span, 2, 0))


def crosses(first, second):
    """Return whether any segment of first crosses any segment of second at an inner point."""
    a0, a1 = first[:, None, 0], first[:, None, 1]
    b0, b1 = second[None, :, 0], second[None, :, 1]

    def turn(p, q, r):
        return numpy.sign((q[..., 0] - p[..., 0]) * (r[..., 1] - p[..., 1])
                          - (q[..., 1] - p[..., 1]) * (r[..., 0] - p[..., 0]))

    return bool(numpy.any((turn(a0, a1, b0) * turn(a0, a1, b1) < 0) & (turn(b0, b1, a0) * turn(b0, b1, a1) < 0)))


def gap(first, second):
    """Return the Euclidean distance between two polygons, zero where they touch or overlap."""
    a, b = first.points, second.points
    if crosses(edges(a), edges(b)):
        return 0.0
    distance = min(point_distances(a, edges(b)).min(), point_distances(b, edges(a)).min())
    if distance <= SLACK:
        return 0.0

    # without a crossing or a touch, one polygon holds the other only if it holds any vertex
    if gdstk.inside(a[:1], [second])[0] or gdstk.inside(b[:1], [first])[0]:
        return 0.0
    return float(distance)


def box_gap(first, second):
    """Return a lower bound of the distance between two polygons from their bounding boxes."""
    a, b = bounds(first), bounds(second)
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return float(numpy.hypot(dx, dy))


def keeps(shape, others, space):
    """Return whether a shape keeps at least space from every other polygon."""
    for other in others:
        if box_gap(shape, other) >= space - SLACK:
            continue
        if gap(shape, other) < space - SLACK:
            return False
    return True


def within(shape, region):
    """Return whether the polygons of region cover a shape."""
    return not gdstk.boolean(shape, region, "not")


def covers(polygons, x, y):
    """Return the polygons that hold a point, their edges included."""
    point = numpy.array([[x, y]], dtype=float)
    found = []
    for polygon in polygons:
        x0, y0, x1, y1 = bounds(polygon)
        if not (x0 - SLACK <= x <= x1 + SLACK and y0 - SLACK <= y <= y1 + SLACK):
            continue
        if gdstk.inside(point, [polygon])[0] or point_distances(point, edges(polygon.points)).min() <= SLACK:
            found.append(polygon)
    return found


def overlaps(first, second):
    return box_gap(first, second) == 0.0 and bool(gdstk.boolean(first, second, "and"))


# read a cell

def check_stream(path):
    """Walk the GDS records of a file and refuse anything that is not a whole stream."""
    data = path.read_bytes()
    offset = 0
    while offset + 4 <= len(data):
        length = int.from_bytes(data[offset:offset + 2], "big")
        kind = data[offset + 2]
        if length < 4 or length % 2 or offset + length > len(data):
            raise PinAccessError(f"{path} is garbled: bad GDS record at byte {offset}")
        if offset == 0 and kind != HEADER:
            raise PinAccessError(f"{path} is garbled: it does not begin with a GDS header")
        if kind == ENDLIB:
            return
        offset += length
    raise PinAccessError(f"{path} is garbled: the GDS stream ends before its ENDLIB record")


def read_cell(path):
    """Return the one top cell of a GDS file, in micrometres."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path} is missing")
    check_stream(path)
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError, ValueError) as error:
        raise PinAccessError(f"{path} is garbled: {error}") from None
    tops = library.top_level()
    if not tops:
        raise PinAccessError(f"{path} holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise PinAccessError(f"{path} holds {len(tops)} top cells ({names}), expected one")
    return tops[0]


def layer_setup(path, cell):
    """Split the shapes of a cell by layer, in nanometres, and refuse a layer setup that cannot be judged."""
    names = {value: name for name, value in LAYERS.items()}
    checked = {LAYERS[name][0] for name in ("Metal1", "Metal2", "Via1")}
    wanted = ("Metal1", "Metal2", "Via1", "prBoundary")
    shapes = {name: [] for name in wanted}

    # sort shapes
    for polygon in cell.get_polygons():
        key = (polygon.layer, polygon.datatype)
        if polygon.layer in checked and key not in names:
            raise PinAccessError(f"{path}: shape on {key[0]}/{key[1]}, a purpose of a routing layer "
                                 f"that the check does not know")
        if names.get(key) in wanted:
            shapes[names[key]].append(gdstk.Polygon(numpy.round(nanometres(polygon.points))))

    # sort labels; supply labels serve only to find shorts
    labels, supplies = [], []
    for label in cell.get_labels():
        key = (label.layer, label.texttype)
        name = names.get(key, "")
        if not name.endswith(".text"):
            raise PinAccessError(f"{path}: label {label.text} on {key[0]}/{key[1]}, which is no text layer "
                                 f"that the check knows")
        metal = name[:-len(".text")]
        if label.text in SUPPLIES:
            if metal in ("Metal1", "Metal2"):
                x, y = numpy.round(nanometres(numpy.array(label.origin)))
                supplies.append((label.text, metal, float(x), float(y)))
            continue
        if metal not in ("Metal1", "Metal2"):
            raise PinAccessError(f"{path}: signal pin {label.text} is labelled on {metal}, "
                                 f"which the router does not reach through Via1")
        x, y = numpy.round(nanometres(numpy.array(label.origin)))
        labels.append((label.text, metal, float(x), float(y)))
    return shapes, labels, supplies


def nets(shapes):
    """Return the graph of connected Metal1, Via1 and Metal2 shapes."""
    graph = networkx.Graph()
    for layer in ("Metal1", "Metal2", "Via1"):
        graph.add_nodes_from((layer, index) for index in range(len(shapes[layer])))

    # merge touching or overlapping metal
    for layer in ("Metal1", "Metal2"):
        polygons = shapes[layer]
        for first in range(len(polygons)):
            for second in range(first + 1, len(polygons)):
                if box_gap(polygons[first], polygons[second]) == 0.0 and gap(polygons[first], polygons[second]) == 0.0:
                    graph.add_edge((layer, first), (layer, second))

    # join cuts to the metal they overlap
    for index, cut in enumerate(shapes["Via1"]):
        for layer in ("Metal1", "Metal2"):
            for other, polygon in enumerate(shapes[layer]):
                if overlaps(cut, polygon):
                    graph.add_edge(("Via1", index), (layer, other))
    return graph


class Sizes:
    """Via1 cut, enclosures and spaces, in nanometres."""

    def __init__(self, rules=None):
        try:
            rules = rules if rules is not None else default_rules()
            self.half_cut = nanometres(rules["V1.a"]) / 2
            self.metal1_side = nanometres(rules["V1.c"])
            self.metal1_end = nanometres(rules["V1.c1"])
            self.metal2_side = nanometres(rules["M2.c"])
            self.metal2_end = nanometres(rules["M2.c1"])
            self.metal2_space = nanometres(rules["M2.b"])
            self.via1_space = nanometres(rules["V1.b"])
        except RuleError as error:
            raise PinAccessError(str(error)) from None

    def both_ways(self, side, end):
        """Return the half sizes of a cut grown by side, and by end on one pair of opposite sides."""
        return [(self.half_cut + end, self.half_cut + side), (self.half_cut + side, self.half_cut + end)]


def crossings(boundary):
    """Return every crossing of a Metal2 and a Metal1 track inside the cell boundary, in nanometres."""
    pitch_x = round(nanometres(SITE_WIDTH))
    offset_x = pitch_x // 2
    pitch_y = round(nanometres(TRACK_PITCH))
    x0 = min(bounds(polygon)[0] for polygon in boundary)
    y0 = min(bounds(polygon)[1] for polygon in boundary)
    x1 = max(bounds(polygon)[2] for polygon in boundary)
    y1 = max(bounds(polygon)[3] for polygon in boundary)
    columns = range(-int((offset_x - x0) // pitch_x), int((x1 - offset_x) // pitch_x) + 1)
    rows = range(-int(-y0 // pitch_y), int(y1 // pitch_y) + 1)
    points = [(offset_x + column * pitch_x, row * pitch_y) for column in columns for row in rows]
    return [(x, y) for x, y in points if covers(boundary, x, y)]


def fits(x, y, sizes, metal, foreign_metal2, foreign_vias, boundary):
    """Return whether a Via1 at a crossing fits on the pin's Metal1 with its enclosures and no conflict."""
    cut = box(x, y, sizes.half_cut, sizes.half_cut)
    if not within(cut, metal):
        return False
    if not any(within(box(x, y, *half), metal) for half in sizes.both_ways(sizes.metal1_side, sizes.metal1_end)):
        return False

    # try the Metal2 landing pad both ways round
    pads = [box(x, y, *half) for half in sizes.both_ways(sizes.metal2_side, sizes.metal2_end)]
    if not any(within(pad, boundary) and keeps(pad, foreign_metal2, sizes.metal2_space) for pad in pads):
        return False
    return keeps(cut, foreign_vias, sizes.via1_space)


def cell_points(gds_path, rules=None):
    """Return the top cell name, the access points of its signal pins in micrometres, and their shorts.

    A signal pin whose metal also carries another port's label is shorted, and has no point.
    """
    path = Path(gds_path)
    sizes = Sizes(rules)
    cell = read_cell(path)
    shapes, labels, supplies = layer_setup(path, cell)
    boundary = shapes["prBoundary"]
    if not boundary:
        raise PinAccessError(f"{path}: cell {cell.name} has no boundary on "
                             f"{LAYERS['prBoundary'][0]}/{LAYERS['prBoundary'][1]}")

    # trace the nets of the labels
    graph = nets(shapes)
    members = {}
    for text, metal, x, y in labels + supplies:
        held = [index for index, polygon in enumerate(shapes[metal]) if covers([polygon], x, y)]
        if not held:
            raise PinAccessError(f"{path}: label {text} at ({x / 1000:g}, {y / 1000:g}) is on no {metal} shape")
        for index in held:
            members.setdefault(text, set()).update(networkx.node_connected_component(graph, (metal, index)))

    # find pins whose metal carries another port's label
    signal = {text for text, _, _, _ in labels}
    shorts = {pin: sorted(other for other in members if other != pin and members[other] & members[pin])
              for pin in signal}

    # try every crossing on each pin
    places = crossings(boundary)
    points = {}
    for pin in sorted(signal):
        net = members[pin]
        if shorts[pin]:
            points[pin] = []
            continue
        metal = [polygon for index, polygon in enumerate(shapes["Metal1"]) if ("Metal1", index) in net]
        foreign_metal2 = [polygon for index, polygon in enumerate(shapes["Metal2"]) if ("Metal2", index) not in net]
        foreign_vias = [polygon for index, polygon in enumerate(shapes["Via1"]) if ("Via1", index) not in net]
        found = []
        if metal:
            merged = gdstk.boolean(metal, [], "or")
            x0 = min(bounds(polygon)[0] for polygon in merged)
            y0 = min(bounds(polygon)[1] for polygon in merged)
            x1 = max(bounds(polygon)[2] for polygon in merged)
            y1 = max(bounds(polygon)[3] for polygon in merged)
            for x, y in places:
                if x0 <= x <= x1 and y0 <= y <= y1 and fits(x, y, sizes, merged, foreign_metal2, foreign_vias, boundary):
                    found.append((round(x / 1000, 3), round(y / 1000, 3)))
        points[pin] = sorted(found)
    return cell.name, points, {pin: others for pin, others in shorts.items() if others}


def access_points(gds_path, rules=None):
    """Return the access points of every signal pin of one cell, {pin: [(x, y), ...]} in um."""
    return cell_points(gds_path, rules)[1]


def shorts(gds_path, rules=None):
    """Return the signal pins of one cell that share metal with another port, {pin: [other, ...]}."""
    return cell_points(gds_path, rules)[2]


# read listed misses

def misses(pending_path):
    """Return the listed pin-access misses of a pending list, {(cell, pin): reason}."""
    path = Path(pending_path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PinAccessError(f"pending list {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PinAccessError(f"pending list {path} cannot be read: {error}") from None

    listed = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(MISS):
            continue
        parts = line.split(None, 1)
        key = parts[0][len(MISS):]
        cell, slash, pin = key.partition("/")
        if not slash or not cell or not pin or "/" in pin:
            raise PinAccessError(f"{path}:{number}: {parts[0]} does not name CELL/PIN")
        if len(parts) < 2 or not parts[1].strip():
            raise PinAccessError(f"{path}:{number}: {parts[0]} gives no reason")
        if (cell, pin) in listed:
            raise PinAccessError(f"{path}:{number}: {parts[0]} is listed twice")
        listed[(cell, pin)] = parts[1].strip()
    return listed


# report the library

@dataclass
class Row:
    """Access points of one pin and their verdict."""

    cell: str
    pin: str
    count: int
    verdict: str
    stale: bool = False
    shorted: tuple = ()

    @property
    def failed(self):
        return self.verdict == "fail"

    def line(self):
        verdict = "fail, listed miss is stale" if self.stale else self.verdict
        if self.shorted:
            verdict += f", shorted to {', '.join(self.shorted)}"
        return f"pin-access: {self.cell}/{self.pin} {self.count} points ({verdict})"


@dataclass
class Report:
    """Rows of every signal pin of the library, and the listed misses that name nothing."""

    rows: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def pins(self):
        return len(self.rows)

    @property
    def good(self):
        return sum(row.count >= GOOD for row in self.rows)

    @property
    def share(self):
        return self.good / self.pins if self.pins else 0.0

    @property
    def least(self):
        return min((row.count for row in self.rows), default=None)

    @property
    def least_pins(self):
        return sorted((row.cell, row.pin) for row in self.rows if row.count == self.least)

    @property
    def passed(self):
        return (self.pins > 0 and not self.problems and not any(row.failed for row in self.rows)
                and self.good * 100 >= SHARE * self.pins)

    def summary(self):
        verdict = "PASS" if self.passed else "FAIL"
        return (f"pin-access: {self.good} of {self.pins} pins ({100 * self.share:.1f} %) "
                f"have two or more points; {verdict}")


def report(gds_paths, pending_path, rules=None, show=None, scope=None):
    """Judge the access points of every signal pin of the cells against the listed misses.

    show is called with each row as it is judged. scope limits the listed misses that are judged
    to those of the named cells, for a run over part of the library.
    """
    listed = misses(pending_path)
    result = Report()
    cells = {}

    # judge every pin
    for gds_path in gds_paths:
        name, points, shorted = cell_points(gds_path, rules)
        if name in cells:
            raise PinAccessError(f"{gds_path}: cell {name} is also in {cells[name]}")
        cells[name] = gds_path
        for pin, found in points.items():
            count = len(found)
            reason = listed.get((name, pin))
            if count >= GOOD:
                row = Row(name, pin, count, "fail" if reason else "ok", stale=bool(reason))
            else:
                row = Row(name, pin, count, "listed" if reason else "fail", shorted=tuple(shorted.get(pin, ())))
            result.rows.append(row)
            if show:
                show(row)

    # flag listed misses that name nothing
    pins = {(row.cell, row.pin) for row in result.rows}
    for cell, pin in sorted(listed):
        if scope is not None and cell not in scope:
            continue
        if cell not in cells:
            result.problems.append(f"{MISS}{cell}/{pin} names no cell of the library")
        elif (cell, pin) not in pins:
            result.problems.append(f"{MISS}{cell}/{pin} names no signal pin of {cell}")
    if not result.rows:
        result.problems.append(f"no signal pin in {len(cells)} cells")
    return result


# run from the command line

def main(argv=None):
    parser = Parser(prefix="pin-access", prog="python -m icdualrail.pinaccess", description="Pin-access report of the library.")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--body", default="vbn", help="body of the library")
    parser.add_argument("--pending", default="signoff/pending", help="pending list")
    parser.add_argument("cells", nargs="*", help="cells to check, every cell if none")
    args = parser.parse_args(argv)

    # find the cells
    folder = Path(args.build) / args.body / "gds"
    if not Path(args.build).is_dir():
        print(f"pin-access: build folder {args.build} is missing", file=sys.stderr)
        return 2
    if args.cells:
        paths = [folder / f"{name}.gds" for name in args.cells]
    else:
        paths = sorted(folder.glob("*.gds"))
        if not paths:
            print(f"pin-access: no GDS in {folder}", file=sys.stderr)
            return 2

    # judge them
    try:
        result = report(paths, args.pending, show=lambda row: print(row.line(), flush=True),
                        scope=set(args.cells) if args.cells else None)
    except PinAccessError as error:
        print(f"pin-access: {error}", file=sys.stderr)
        return 2
    for problem in result.problems:
        print(f"pin-access: {problem}")
    if result.rows:
        where = ", ".join(f"{cell}/{pin}" for cell, pin in result.least_pins)
        print(f"pin-access: least {result.least} points at {where}")
    print(result.summary())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())

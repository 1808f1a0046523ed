"""Transistor placement"""

import math
from dataclasses import dataclass, field

import networkx as nx

from icdualrail.devices import GATE_LENGTH


class PlaceError(Exception):
    """A circuit that the placer cannot lay out."""


@dataclass
class Strip:
    """One diffusion strip: S/D nets and the devices between them, left to right."""

    kind: str
    nets: list
    devices: list
    width: float
    start: int = 0

    @property
    def end(self):
        return self.start + 2 * len(self.devices)

    def column_of_net(self, index):
        return self.start + 2 * index

    def column_of_gate(self, index):
        return self.start + 2 * index + 1


@dataclass
class Placement:
    """Strips on a column grid; column c lies at x = origin + pitch * c."""

    origin: float
    pitch: float
    strips: list
    width: float = 0.0
    low: int = 0
    high: int = 0
    extra: dict = field(default_factory=dict)

    def x(self, column):
        return round(self.origin + self.pitch * column, 6)


def trails(devices):
    """Split devices into the fewest diffusion trails, in Euler-path order.

    Each trail is (nets, devices) with one more net than devices, and consecutive devices share
    the net between them. Odd nodes are paired in name order, so the same input gives the same
    trails.
    """
    graph = nx.MultiGraph()
    for device in devices:
        graph.add_edge(device.drain, device.source, key=device.name, device=device)

    result = []
    for component in sorted(nx.connected_components(graph), key=lambda nodes: sorted(nodes)):
        sub = graph.subgraph(component).copy()
        odd = sorted(node for node in sub if sub.degree(node) % 2)

        # join all but two odd nodes by virtual edges, walk once, and cut at the virtual edges
        virtual = []
        for first, second in zip(odd[2::2], odd[3::2]):
            key = f"virtual{len(virtual)}"
            sub.add_edge(first, second, key=key, device=None)
            virtual.append(key)
        start = odd[0] if odd else sorted(sub)[0]
        walk = list(nx.eulerian_path(sub, source=start, keys=True))

        nets, trail_devices = [walk[0][0]], []
        for node_from, node_to, key in walk:
            device = sub.edges[node_from, node_to, key]["device"]
            if device is None:
                result.append((nets, trail_devices))
                nets, trail_devices = [node_to], []
                continue
            trail_devices.append(device)
            nets.append(node_to)
        result.append((nets, trail_devices))
    return [(nets, items) for nets, items in result if items]


def strips_of(devices, kind):
    """Return strips of one device kind, one set of trails per device width."""
    widths = sorted({device.width for device in devices}, reverse=True)
    strips = []
    for width in widths:
        for nets, items in trails([device for device in devices if device.width == width]):
            strips.append(Strip(kind, nets, items, width))
    return strips


def alignment_cost(nmos, pmos):
    """Return the column distance between equal nets of the NMOS and PMOS strips."""
    columns = {}
    for strip in nmos:
        for index, net in enumerate(strip.nets):
            columns.setdefault(net, []).append(strip.column_of_net(index))
    cost = 0
    for strip in pmos:
        for index, net in enumerate(strip.nets):
            if net in columns:
                cost += min(abs(column - strip.column_of_net(index)) for column in columns[net])
    return cost


def reversed_strip(strip):
    return Strip(strip.kind, strip.nets[::-1], strip.devices[::-1], strip.width, strip.start)


def place(nmos_devices, pmos_devices, origin, pitch, low_column, pmos_low_column, spare=0, pmos_after=False):
    """Place NMOS strips from column 0 to the right and the PMOS strips above them.

    Strips of one kind sit two columns apart (Act.b). The PMOS strips take the orientation and
    shift that put their nets over the same nets of the NMOS strips, or with pmos_after the
    orientation that does so best to the right of every NMOS strip.
    """
    nmos = strips_of(nmos_devices, "nmos")
    column = 0
    for strip in nmos:
        strip.start = column
        column = strip.end + 2
    nmos_end = column - 2

    pmos = strips_of(pmos_devices, "pmos")
    if pmos_after:
        pmos = align(nmos, pmos, nmos_end + 2, nmos_end + 2)
    else:
        pmos = align(nmos, pmos, pmos_low_column, nmos_end)

    strips = nmos + pmos
    high = max(strip.end for strip in strips) + spare
    return Placement(origin, pitch, strips, low=low_column, high=high)


def align(nmos, pmos, low, end):
    """Return PMOS strips side by side from column low on, in the orientation and shift that align them best."""
    best = None
    for flips in range(2 ** len(pmos)):
        oriented = [reversed_strip(strip) if flips >> index & 1 else strip for index, strip in enumerate(pmos)]
        span = sum(2 * len(strip.devices) for strip in oriented) + 2 * (len(oriented) - 1)
        for shift in range(low, max(end, low + span) + 1):
            column = shift
            for strip in oriented:
                strip.start = column
                column = strip.end + 2
            cost = (alignment_cost(nmos, oriented), abs(shift - max(low, 0)), flips)
            if best is None or cost < best[0]:
                best = (cost, [Strip(s.kind, s.nets, s.devices, s.width, s.start) for s in oriented])
    return best[1] if best else []


def strip_activ(placement, strip, contact_reach):
    """Return the Activ x range of a strip."""
    return placement.x(strip.start) - contact_reach, placement.x(strip.end) + contact_reach


def gate_pitch(rules):
    """Return the distance from a contact column to the next gate centre."""
    return round(rules["Cnt.a"] / 2 + rules["Cnt.f"] + GATE_LENGTH / 2, 6)


def width_in_sites(right_edge, site_width):
    return math.ceil(round(right_edge / site_width, 6)) * site_width

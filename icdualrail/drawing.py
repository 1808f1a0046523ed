"""Layout drawing"""

import datetime
from collections import defaultdict

import gdstk

from icdualrail.layers import LAYERS, METALS

GRID_NM = 5

# a fixed GDS time stamp, so that a rebuild writes the same bytes
STAMP = datetime.datetime(1970, 1, 1)


class DrawingError(Exception):
    """A shape off the manufacturing grid or on an unknown layer."""


def nm(value):
    """Return a length in um as whole nanometres on the 5 nm grid."""
    count = round(value * 1000)
    if abs(count - value * 1000) > 1e-3 or count % GRID_NM:
        raise DrawingError(f"{value} um is off the {GRID_NM} nm grid")
    return count


def snap(value):
    """Return a position in um as whole nanometres, rounded down to the 5 nm grid."""
    return int(round(value * 1000) // GRID_NM * GRID_NM)


class Drawing:
    """Rectangles by layer and net, written out as one gdstk cell."""

    def __init__(self, name, width, height):
        self.name = name
        self.width = width
        self.height = height
        self.shapes = defaultdict(list)
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        """Add a rectangle; metal shapes carry the net they belong to."""
        if layer not in LAYERS:
            raise DrawingError(f"unknown layer {layer}")
        box = (nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        if box[0] == box[2] or box[1] == box[3]:
            raise DrawingError(f"empty {layer} rectangle at ({x0}, {y0})")
        self.shapes[layer].append((box, net))
        return box

    def label(self, layer, x, y, net):
        """Add a port label on a metal layer."""
        self.labels.append((layer, snap(x), snap(y), net))

    def metal(self, layer):
        return [(box, net) for box, net in self.shapes[layer]]

    def nets(self):
        return {net for layer in METALS for _, net in self.shapes[layer] if net}

    def cell(self):
        """Return the gdstk cell with boundary, pins and labels."""
        cell = gdstk.Cell(self.name)
        for layer, shapes in self.shapes.items():
            number, datatype = LAYERS[layer]
            for box, _ in shapes:
                cell.add(gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                                         layer=number, datatype=datatype))
        number, datatype = LAYERS["prBoundary"]
        cell.add(gdstk.rectangle((0, 0), (self.width, self.height), layer=number, datatype=datatype))

        # pin shapes under each label, on the pin purpose of its metal
        labelled = {(layer, net) for layer, _, _, net in self.labels}
        for layer, net in sorted(labelled):
            number, datatype = LAYERS[f"{layer}.pin"]
            for box, shape_net in self.shapes[layer]:
                if shape_net == net:
                    cell.add(gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                                             layer=number, datatype=datatype))
        for layer, x, y, net in self.labels:
            number, texttype = LAYERS[f"{layer}.text"]
            cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=number, texttype=texttype))
        return cell

    def write(self, path):
        """Write the cell alone into a GDS file."""
        library = gdstk.Library("icdualrail", unit=1e-6, precision=1e-9)
        library.add(self.cell())
        library.write_gds(str(path), timestamp=STAMP)

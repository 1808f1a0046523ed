"""Height of the tied template"""

from concurrent.futures import ProcessPoolExecutor

import pytest

from icdualrail import library
from icdualrail import template as templates
from icdualrail.circuits.dcvsl import Dcvsl
from icdualrail.devices import Primitives

# the central cells, the quick ones first, each built with the generator's whole width search
CENTRAL = ["tie", "bias_tap", "fill_1", "fill_2", "dcvsl_buf_x1", "dcvsl_xor2_x1", "dcvsl_maj3_x1"]

# heights tried: every one below the library's, and the library's
HEIGHTS = list(range(9, templates.TRACKS["tied"] + 1))


def build(name):
    """Build one tied cell; return its drawing or raise on a cell that does not fit or route."""
    template = templates.build("tied")
    if name in library.DCVSL:
        return Dcvsl(name=name, body="tied", **library.DCVSL[name]).build().drawing
    return library.CELLS[name](template, Primitives())[1]


def first_failure(tracks):
    """Return (the first central cell that fails at a height in tracks, its error), or None when all
    route. Runs in a worker process of its own."""
    templates.TRACKS["tied"] = tracks
    for name in CENTRAL:
        try:
            build(name)
        except Exception as error:
            return name, str(error)
    return None


@pytest.fixture(scope="module")
def tried():
    """Return the outcome at each height, the heights built side by side."""
    print(f"tied height: building the central cells at {HEIGHTS[0]} to {HEIGHTS[-1]} tracks", flush=True)
    with ProcessPoolExecutor(len(HEIGHTS)) as pool:
        return dict(zip(HEIGHTS, pool.map(first_failure, HEIGHTS)))


def test_every_central_cell_routes_at_the_height(tried):
    print(f"tied height: every central cell routes at {templates.TRACKS['tied']} tracks")
    assert tried[templates.TRACKS["tied"]] is None


@pytest.mark.parametrize("below", HEIGHTS[:-1])
def test_no_lower_height_serves(below, tried):
    print(f"tied height: at {below} tracks a central cell fails")
    failure = tried[below]
    assert failure is not None
    print(f"tied height: {failure[0]} fails: {failure[1]}")

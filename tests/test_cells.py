"""Cells of the vbn library"""

import pytest

from icdualrail import library
from icdualrail.drawing import Drawing
from icdualrail.layout import side_problems
from icdualrail.template import build as build_template
from icdualrail.views import cdl, lef

CELLS = list(library.CELLS)


@pytest.fixture(scope="module")
def built():
    return {name: library.make_cell(name) for name in CELLS}


def body_ends(circuit):
    """Return whether a cell must carry the body to both of its side edges."""
    return not circuit.lef_class.startswith("ENDCAP")


@pytest.mark.parametrize("name", CELLS)
def test_sides(built, name):
    print(f"cells: {name} keeps the side insets and reaches the body to both edges")
    circuit, drawing, template = built[name]
    assert side_problems(drawing, template, body_reach=body_ends(circuit)) == []


@pytest.mark.parametrize("name", CELLS)
def test_views_agree(built, name):
    print(f"cells: {name} CDL and LEF name the same ports")
    circuit, drawing, template = built[name]
    text = cdl.cdl(circuit)
    assert f".SUBCKT {name} {' '.join(circuit.port_names)}\n" in text
    abstract = lef.macro(circuit, drawing, template)
    assert f"SITE {template.site} ;" in abstract
    assert round(drawing.width / template.site_width, 6).is_integer()
    for port in circuit.port_names:
        assert f"  PIN {port}\n" in abstract
        assert any(net == port for layer in ("Metal1", "Metal2", "Metal3") for _, net in drawing.metal(layer))


def test_tie_devices(built):
    print("cells: tie has one NMOS on the VBN body and one PMOS")
    circuit, drawing, _ = built["tie"]
    lines = [line.split() for line in cdl.cdl(circuit).splitlines() if line.startswith("M")]
    assert [line[1:6] for line in lines] == [
        ["LO", "HI", "VSS", "VBN", "sg13_lv_nmos"],
        ["HI", "LO", "VDD", "VDD", "sg13_lv_pmos"],
    ]


@pytest.mark.parametrize("name", ["tie", "bias_tap"])
def test_vbn_tap_has_one_contact(built, name):
    print(f"cells: {name} has exactly one contact under its VBN label")
    circuit, drawing, _ = built[name]
    labels = [(x, y) for layer, x, y, net in drawing.labels if net == "VBN" and layer == "Metal1"]
    assert len(labels) == 1
    x, y = labels[0]
    pads = [box for box, net in drawing.metal("Metal1") if net == "VBN" and box[0] <= x <= box[2] and box[1] <= y <= box[3]]
    assert len(pads) == 1
    pad = pads[0]
    inside = [box for box, _ in drawing.shapes["Cont"] if pad[0] <= box[0] and box[2] <= pad[2] and pad[1] <= box[1] and box[3] <= pad[3]]
    assert len(inside) == 1


@pytest.mark.parametrize("name", CELLS)
def test_rail_contacts_at_site_centres(built, name):
    print(f"cells: {name} puts every contact under a rail at a site centre")
    _, drawing, template = built[name]
    for box, _ in drawing.shapes["Cont"]:
        centre_y = (box[1] + box[3]) / 2000
        if abs(centre_y) < 0.3 or abs(centre_y - template.height) < 0.3:
            centre_x = (box[0] + box[2]) / 2000
            assert round((centre_x - template.site_width / 2) / template.site_width, 6).is_integer(), centre_x


@pytest.mark.parametrize("orientation", ["R0", "MX"])
def test_bias_tap_vias_on_own_stripes(built, orientation):
    print(f"cells: bias_tap Via2 lands on its own net's stripe in an {orientation} row")
    _, drawing, template = built["bias_tap"]
    height = round(template.height * 1000)
    found = {}
    for box, _ in drawing.shapes["Via2"]:
        y = (box[1] + box[3]) / 2
        if orientation == "MX":
            y = height - y
        nets = {net for metal, net in drawing.metal("Metal3") if metal[0] <= box[0] and box[2] <= metal[2]
                and metal[1] <= box[1] and box[3] <= metal[3]}
        assert len(nets) == 1
        found[nets.pop()] = y / 1000
    assert found == {"VBN": template.stripe_y("VBN", orientation), "VREF": template.stripe_y("VREF", orientation)}


def probe(width_sites, boxes):
    """Return a drawing with the given Activ and pSD boxes (um)."""
    template = build_template("vbn")
    drawing = Drawing("probe", width_sites * template.site_width, template.height)
    for layer, box in boxes:
        drawing.rect(layer, *box)
    return drawing, template


def test_side_check_limits():
    print("cells: the side check at and one grid step past each limit")
    low, high = 1.01, 2.30

    # body reach: 0.40 um holds, 0.405 um is refused, on either side
    drawing, template = probe(4, [("Activ", (0.40, low, 1.52, high))])
    assert side_problems(drawing, template) == []
    drawing, template = probe(4, [("Activ", (0.405, low, 1.52, high))])
    assert any("left edge" in problem for problem in side_problems(drawing, template))
    drawing, template = probe(4, [("Activ", (0.40, low, 1.515, high))])
    assert any("right edge" in problem for problem in side_problems(drawing, template))

    # Activ inset 0.105 um holds, 0.10 um is refused
    drawing, template = probe(2, [("Activ", (0.105, low, 0.855, high))])
    assert side_problems(drawing, template) == []
    drawing, template = probe(2, [("Activ", (0.10, low, 0.855, high))])
    assert any("Activ at x 0.1 " in problem for problem in side_problems(drawing, template))

    # tap pSD inset 0.155 um holds, 0.15 um is refused
    drawing, template = probe(2, [("Activ", (0.2, low, 0.76, high)), ("pSD", (0.155, 1.0, 0.805, 1.4))])
    assert side_problems(drawing, template) == []
    drawing, template = probe(2, [("Activ", (0.2, low, 0.76, high)), ("pSD", (0.15, 1.0, 0.805, 1.4))])
    assert any("pSD" in problem for problem in side_problems(drawing, template))

    # PMOS activ inset 0.18 um holds, 0.175 um is refused
    drawing, template = probe(2, [("Activ", (0.2, low, 0.76, high)), ("Activ", (0.18, 3.58, 0.78, 4.5))])
    assert side_problems(drawing, template) == []
    drawing, template = probe(2, [("Activ", (0.2, low, 0.76, high)), ("Activ", (0.175, 3.58, 0.78, 4.5))])
    assert any("PMOS" in problem for problem in side_problems(drawing, template))


@pytest.mark.parametrize("order", [1, -1])
def test_side_check_takes_the_nearest(order):
    print("cells: the body reach is taken from the nearest diffusion, in either order")
    boxes = [("Activ", (0.30, 1.01, 0.60, 1.4)), ("Activ", (0.90, 1.5, 1.62, 2.3))][::order]
    drawing, template = probe(4, boxes)
    assert side_problems(drawing, template) == []
    boxes = [("Activ", (0.45, 1.01, 0.60, 1.4)), ("Activ", (0.90, 1.5, 1.40, 2.3))][::order]
    drawing, template = probe(4, boxes)
    problems = side_problems(drawing, template)
    assert any("0.45 um from the left" in problem for problem in problems)
    assert any("0.52 um from the right" in problem for problem in problems)


def test_side_check_needs_a_body():
    print("cells: a cell with no p-well diffusion is refused")
    drawing, template = probe(2, [])
    assert side_problems(drawing, template) == ["no diffusion in the isolated p-well"]

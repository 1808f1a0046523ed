"""Body net of an abutted row"""

import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from icdualrail import library
from icdualrail.views.cdl import cdl

CASE = Path(__file__).resolve().parent / "cases" / "body_array.toml"

# two ties with three one-site fills between them, then a bias tap
ROW = ["tie", "fill_1", "fill_1", "fill_1", "tie", "bias_tap"]


def write_array(folder, bare_fill=False, cut=None):
    """Write the flattened row and its schematic, with only VDD, VSS and one VBN labelled.

    bare_fill draws the fills without their p-well diffusion; cut removes the nBuLay over an x range.
    """
    gds = gdstk.Library("body_array", unit=1e-6, precision=1e-9)
    cells, subcircuits = {}, []
    top = gdstk.Cell("body_array")
    x = 0.0
    for name in ROW:
        circuit, drawing, template = library.make_cell(name)
        if name not in cells:
            if bare_fill and name.startswith("fill"):
                drawing.shapes["Activ"].clear()
            cells[name] = drawing.cell()
            gds.add(cells[name])
            subcircuits.append(cdl(circuit))
        top.add(gdstk.Reference(cells[name], (x, 0)))
        x += drawing.width

    # label the first tie's VBN pad only; the second tie reaches VBN through the well alone
    top.flatten()
    if cut:
        nbulay = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (32, 0)]
        for polygon in nbulay:
            top.remove(polygon)
        gap = gdstk.rectangle((cut[0], -10), (cut[1], 10))
        top.add(*gdstk.boolean(nbulay, gap, "not", layer=32, datatype=0))
    for label in list(top.labels):
        top.remove(label)
    first = library.make_cell("tie")[1]
    vbn = [(x, y) for layer, x, y, net in first.labels if net == "VBN"][0]
    top.add(gdstk.Label("VBN", (vbn[0] / 1000, vbn[1] / 1000), layer=8, texttype=25))
    top.add(gdstk.Label("VSS", (x / 2, 0), layer=8, texttype=25))
    top.add(gdstk.Label("VDD", (x / 2, template.height), layer=8, texttype=25))
    gds.add(top)
    gds.write_gds(str(folder / "body_array.gds"))

    (folder / "body_array.cdl").write_text("".join(subcircuits) + "\n".join([
        ".SUBCKT body_array VDD VSS VBN",
        "X0 HI0 LO0 VBN VDD VSS tie",
        "X1 HI1 LO1 VBN VDD VSS tie",
        "X2 VBN VREF VDD VSS bias_tap",
        ".ENDS",
        "",
    ]))
    shutil.copy(CASE, folder / "body_array.toml")


def extract(folder):
    print(f"body: signoff extract in {folder}")
    result = subprocess.run(["signoff", "extract", "body_array.toml", "body_array"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr, end="")
    return result


@pytest.fixture(scope="module")
def signoff_command():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")


def test_one_body_net(tmp_path, signoff_command):
    print("body: tie, three fills, tie, bias tap give one body net")
    write_array(tmp_path)
    result = extract(tmp_path)
    assert result.returncode == 0
    netlist = (tmp_path / "build" / "extracted" / "body_array.spice").read_text()
    bodies = [line.split()[4] for line in netlist.splitlines() if "sg13_lv_nmos" in line]
    assert bodies == ["VBN", "VBN"]


def test_bare_fills_keep_one_body(tmp_path, signoff_command):
    print("body: fills without p-well diffusion still give one body net")

    # Magic counts unwelled space over nBuLay as part of the isolated p-well, so no split shows
    write_array(tmp_path, bare_fill=True)
    result = extract(tmp_path)
    assert result.returncode == 0
    netlist = (tmp_path / "build" / "extracted" / "body_array.spice").read_text()
    assert [line.split()[4] for line in netlist.splitlines() if "sg13_lv_nmos" in line] == ["VBN", "VBN"]


def test_cut_nbulay_splits_the_body(tmp_path, signoff_command):
    print("body: an nBuLay cut under the middle fill splits the body, and the match fails")
    write_array(tmp_path, cut=(1.92, 2.40))
    result = extract(tmp_path)
    assert result.returncode != 0
    assert "does not match" in result.stdout + result.stderr

"""Body net of an abutted row"""

import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from icdualrail import library
from icdualrail.views.cdl import cdl

CASE = Path(__file__).resolve().parent / "cases" / "body_array.toml"

# two logic cells with three one-site fills between them, then a bias tap
LOGIC = ["dcvsl_buf_x1", "tie"]
SHARED = {"VBN", "VDD", "VSS"}


def write_array(folder, logic="dcvsl_buf_x1", bare_fill=False, cut=False):
    """Write the flattened row and its schematic, with only VDD, VSS and one VBN labelled.

    bare_fill draws the fills without their p-well diffusion; cut removes the nBuLay under the
    middle fill.
    """
    row = [logic, "fill_1", "fill_1", "fill_1", logic, "bias_tap"]
    gds = gdstk.Library("body_array", unit=1e-6, precision=1e-9)
    cells, subcircuits, instances = {}, [], []
    top = gdstk.Cell("body_array")
    x = 0.0
    for number, name in enumerate(row):
        circuit, drawing, template = library.make_cell(name)
        if name not in cells:
            if bare_fill and name.startswith("fill"):
                drawing.shapes["Activ"].clear()
            cells[name] = drawing.cell()
            gds.add(cells[name])
            subcircuits.append(cdl(circuit))
        if circuit.devices or name == "bias_tap":
            nets = [port if port in SHARED else f"{port}_{number}" for port in circuit.port_names]
            instances.append(f"X{number} {' '.join(nets)} {name}")
        top.add(gdstk.Reference(cells[name], (x, 0)))
        if number == 2:
            middle = (x, x + drawing.width)
        x += drawing.width

    # label the first tie's VBN pad only; the second tie reaches VBN through the well alone
    top.flatten()
    if cut:
        nbulay = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (32, 0)]
        for polygon in nbulay:
            top.remove(polygon)
        gap = gdstk.rectangle((middle[0], -10), (middle[1], 10))
        top.add(*gdstk.boolean(nbulay, gap, "not", layer=32, datatype=0))
    for label in list(top.labels):
        top.remove(label)
    first = library.make_cell(logic)[1]
    vbn = [(x, y) for layer, x, y, net in first.labels if net == "VBN"][0]
    top.add(gdstk.Label("VBN", (vbn[0] / 1000, vbn[1] / 1000), layer=8, texttype=25))
    top.add(gdstk.Label("VSS", (x / 2, 0), layer=8, texttype=25))
    top.add(gdstk.Label("VDD", (x / 2, template.height), layer=8, texttype=25))
    gds.add(top)
    gds.write_gds(str(folder / "body_array.gds"))

    (folder / "body_array.cdl").write_text(
        "".join(subcircuits) + "\n".join([".SUBCKT body_array VDD VSS VBN", *instances, ".ENDS", ""]))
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


@pytest.mark.parametrize("logic", LOGIC)
def test_one_body_net(tmp_path, signoff_command, logic):
    print(f"body: {logic}, three fills, {logic}, bias tap give one body net")
    write_array(tmp_path, logic)
    result = extract(tmp_path)
    assert result.returncode == 0
    netlist = (tmp_path / "build" / "extracted" / "body_array.spice").read_text()
    bodies = [line.split()[4] for line in netlist.splitlines() if "sg13_lv_nmos" in line]
    assert bodies and set(bodies) == {"VBN"}


def test_bare_fills_keep_one_body(tmp_path, signoff_command):
    print("body: fills without p-well diffusion still give one body net")

    # Magic counts unwelled space over nBuLay as part of the isolated p-well, so no split shows
    write_array(tmp_path, bare_fill=True)
    result = extract(tmp_path)
    assert result.returncode == 0
    netlist = (tmp_path / "build" / "extracted" / "body_array.spice").read_text()
    bodies = [line.split()[4] for line in netlist.splitlines() if "sg13_lv_nmos" in line]
    assert bodies and set(bodies) == {"VBN"}


def test_cut_nbulay_splits_the_body(tmp_path, signoff_command):
    print("body: an nBuLay cut under the middle fill splits the body, and the match fails")
    write_array(tmp_path, cut=True)
    result = extract(tmp_path)
    assert result.returncode != 0
    assert "does not match" in result.stdout + result.stderr

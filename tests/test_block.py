"""Routed block set-up and checks"""

import re
import shutil
from pathlib import Path

import gdstk
import pytest

from icdualrail import block, library
from icdualrail import template as templates
from icdualrail.circuits import cpl
from icdualrail.template import build as build_template

T = build_template("vbn")
ROOT = Path(__file__).resolve().parent.parent

# pending rows of logic cells that the block leaves out
MISS = "miss:block:"


def listed_misses():
    """Return the logic cells that the pending list holds as missing from the block."""
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {row.split()[0][len(MISS):] for row in rows if row.startswith(MISS)}


def test_netlist_uses_every_logic_cell():
    print("block: the adder uses every logic cell, about 100 of them")
    text = block.netlist()
    cells = re.findall(r"^  (\w+) \w+ \(", text, re.M)
    logic = {"tie", "inv_x1", "buf_x2", *library.DCVSL, *library.DCVSL_GATES, *cpl.NAMES.values()}
    left_out = logic - set(cells)
    for name in sorted(left_out):
        print(f"block: {name} is left out, a listed miss")
    assert set(cells) <= logic
    assert left_out == listed_misses()
    assert 95 <= len(cells) <= 105


def test_zero_flag_tree():
    print("block: the zero flag joins every S_N rail and the constant one once through a tree of AND gates")
    text = block.netlist()
    gates = re.findall(r"^  dcvsl_and2_x1 \w+ \((.*)\);$", text, re.M)
    assert len(gates) == block.BITS
    assert "  tie constant (.HI(one), .LO(one_n));" in text
    assert [gate for gate in gates if ".B(one), .B_N(one_n)" in gate] == [
        ".A(S_N[0]), .A_N(S[0]), .B(one), .B_N(one_n), .Y(zero_first), .Y_N(zero_first_n)"]
    inputs = [pin for gate in gates for pin in re.findall(r"\.[AB]\(([^)]+)\)", gate)]
    leaves = sorted(pin for pin in inputs if pin.startswith("S_N["))
    assert leaves == sorted(f"S_N[{bit}]" for bit in range(block.BITS))
    complements = [pin for gate in gates for pin in re.findall(r"\.[AB]_N\(([^)]+)\)", gate)]
    assert sorted(pin for pin in complements if pin.startswith("S[")) == sorted(f"S[{bit}]" for bit in range(block.BITS))
    assert sum(".Y(Z)" in gate and ".Y_N(Z_N)" in gate for gate in gates) == 1


def test_carry_ripples_through_both_kinds_of_bit():
    print("block: the carry runs from the CI splitter through the maj3 bits into the full adders and out at CO")
    text = block.netlist()
    assert "  input CI;" in text
    assert "  buf_x2 carry_in (.A(CI), .Y(carry[0]));" in text
    assert "  inv_x1 carry_in_n (.A(CI), .Y(carry_n[0]));" in text
    assert ".C(carry[0]), .C_N(carry_n[0])" in text
    half = block.BITS // 2
    assert f".C(carry[{half - 1}]), .C_N(carry_n[{half - 1}]), .Y(carry[{half}]), .Y_N(carry_n[{half}])" in text
    assert f".CI(carry[{half}]), .CI_N(carry_n[{half}])" in text
    assert f".CO(CO), .CO_N(CO_N)" in text


def test_no_net_differs_from_a_port_only_in_case():
    print("block: no internal net differs from a port only in case, which SPICE would merge")
    text = block.netlist()
    names = set(re.findall(r"\b([A-Za-z_]\w*)\[", text)) | set(re.findall(r"\.\w+\(([A-Za-z_]\w*)\)", text))
    lowered = {}
    for name in names:
        lowered.setdefault(name.lower(), set()).add(name)
    assert all(len(spellings) == 1 for spellings in lowered.values()), lowered


def test_floorplan_on_tracks():
    print("block: the core sits on whole sites and on pairs of rows, measured from the die origin")
    die, core = block.floorplan(T, 5000.0)
    for value in (core[0], core[2]):
        assert round(value / T.site_width, 6).is_integer()
    assert round(core[1] / (2 * T.height), 6).is_integer()
    assert round((core[3] - core[1]) / (2 * T.height), 6).is_integer()
    assert die[2] - core[2] == pytest.approx(core[0]) and die[3] - core[3] == pytest.approx(core[1])
    assert (core[2] - core[0]) * (core[3] - core[1]) >= 5000.0 / block.UTILISATION


def test_tracks_follow_the_template():
    print("block: make_tracks.tcl puts Metal1 on the cell tracks and Metal2 on the site centres")
    text = block.tracks(T)
    metal1 = re.search(r"make_tracks Metal1 .*-y_offset (\S+) -y_pitch (\S+)", text)
    metal2 = re.search(r"make_tracks Metal2 -x_offset (\S+) -x_pitch (\S+)", text)
    assert (float(metal1.group(1)), float(metal1.group(2))) == (0.0, T.track_pitch)
    assert (float(metal2.group(1)), float(metal2.group(2))) == (T.site_width / 2, T.site_width)


def def_text(taps, stripes, core=(10.08, 11.76)):
    """Return a small DEF with bias taps and Metal3 stripes, all in um."""
    lines = ["VERSION 5.8 ;", "UNITS DISTANCE MICRONS 1000 ;", f"COMPONENTS {len(taps)} ;"]
    for number, (x, y, orientation) in enumerate(taps):
        lines.append(f"    - tap{number} bias_tap + SOURCE DIST + FIXED ( {round(x * 1000)} {round(y * 1000)} ) {orientation} ;")
    lines += ["END COMPONENTS", "SPECIALNETS 2 ;"]
    for net, ys in stripes.items():
        shapes = [f"Metal3 200 + SHAPE STRIPE ( 0 {round(y * 1000)} ) ( 200000 {round(y * 1000)} )" for y in ys]
        lines.append(f"    - {net} ( * {net} ) + USE GROUND")
        lines.append("      + ROUTED " + "\n      NEW ".join(shapes) + " ;")
    lines += ["END SPECIALNETS", "END DESIGN", ""]
    return "\n".join(lines)


def grid_stripes(core, rows=4, one_row_pitch=False, shift=0.0):
    heights, pitch = block.stripes(T, core)
    found = {}
    for net, ys in heights.items():
        if one_row_pitch:
            ys = [ys[0]]
            pitch = T.height
        found[net] = [round(y + shift + k * pitch, 3) for y in ys for k in range(rows)]
    return found


def test_bias_taps_land_on_their_own_stripes(tmp_path):
    print("block: a bias tap in an R0 and in an MX row puts each Via2 on its own net's stripe")
    core = (10.08, 11.76, 106.56, 129.36)
    taps = [(20.16, core[1], "N"), (30.24, core[1] + T.height, "FS"), (40.32, core[1] + 2 * T.height, "N")]
    path = tmp_path / "good.def"
    path.write_text(def_text(taps, grid_stripes(core)))
    assert block.stripe_problems(path) == []


def test_one_row_pitch_shorts_in_mx_rows(tmp_path):
    print("block: stripes at a one-row pitch put VBN on the VREF stack of a flipped row")
    core = (10.08, 11.76, 106.56, 129.36)
    taps = [(20.16, core[1], "N"), (30.24, core[1] + T.height, "FS")]
    path = tmp_path / "one_row.def"
    path.write_text(def_text(taps, grid_stripes(core, one_row_pitch=True)))
    problems = block.stripe_problems(path)
    assert any("FS" in problem and "touches a VBN stripe" in problem for problem in problems)
    assert not any(" N " in problem for problem in problems)


@pytest.mark.parametrize("shift", [0.1, -0.1])
def test_stripe_off_by_half_its_width(tmp_path, shift):
    print(f"block: stripes {shift:+} um off their tracks leave the vias half off them")
    core = (10.08, 11.76, 106.56, 129.36)
    path = tmp_path / "shifted.def"
    path.write_text(def_text([(20.16, core[1], "N")], grid_stripes(core, shift=shift)))
    problems = block.stripe_problems(path)
    assert any("lies on no VBN stripe" in problem for problem in problems)
    assert any("lies on no VREF stripe" in problem for problem in problems)


def test_stripe_just_inside(tmp_path):
    print("block: a stripe 5 nm off still holds the 0.19 um via within its 0.2 um")
    core = (10.08, 11.76, 106.56, 129.36)
    path = tmp_path / "inside.def"
    path.write_text(def_text([(20.16, core[1], "N")], grid_stripes(core, shift=0.005)))
    assert block.stripe_problems(path) == []
    path.write_text(def_text([(20.16, core[1], "N")], grid_stripes(core, shift=0.01)))
    assert block.stripe_problems(path) != []


def test_garbled_def(tmp_path):
    path = tmp_path / "garbled.def"
    path.write_text("VERSION 5.8 ;\nCOMPONENTS 1 ;\n")
    with pytest.raises(block.BlockError):
        block.stripe_problems(path)
    with pytest.raises(block.BlockError):
        block.stripe_problems(tmp_path / "missing.def")


def ring_row(tmp_path, name, gap=False, cut=False):
    """Write a short row (endcap, tie, fill, tie, mirrored endcap) and return its GDS path."""
    gds = gdstk.Library("ring", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("row")
    cells, x = {}, 0.0
    row = ["endcap", "tie", "fill_2", "tie", "endcap"]
    for number, cell in enumerate(row):
        _, drawing, _ = library.make_cell(cell)
        if cell not in cells:
            cells[cell] = drawing.cell()
        if number == len(row) - 1:
            top.add(gdstk.Reference(cells[cell], (x + drawing.width, 0), x_reflection=True, rotation=3.141592653589793))
        else:
            top.add(gdstk.Reference(cells[cell], (x, 0)))
        x += drawing.width
    top.flatten()
    edits = []
    if gap:
        edits.append(((31, 0), (0.9, 1.2, 2.2, 1.6)))
    if cut:
        edits.append(((32, 0), (3.0, -1.0, 3.4, 7.0)))
    for layer, window in edits:
        shapes = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == layer]
        for polygon in shapes:
            top.remove(polygon)
        top.add(*gdstk.boolean(shapes, gdstk.rectangle(window[:2], window[2:]), "not", layer=layer[0], datatype=layer[1]))
    gds.add(top)
    path = tmp_path / f"{name}.gds"
    gds.write_gds(str(path))
    return path


def test_ring_closed(tmp_path):
    print("block: a row from endcap to endcap is isolated all round")
    assert block.ring_problems(ring_row(tmp_path, "closed")) == []


def test_ring_nwell_gap(tmp_path):
    print("block: a gap in the endcap's NWell column lets the p-well meet the substrate")
    problems = block.ring_problems(ring_row(tmp_path, "gap", gap=True))
    assert problems and all("meets the substrate" in problem for problem in problems)


def test_ring_nbulay_cut(tmp_path):
    print("block: a cut in the nBuLay lets the p-well meet the substrate")
    assert block.ring_problems(ring_row(tmp_path, "cut", cut=True))


def test_ring_garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(block.RingError):
        block.ring_problems(path)
    with pytest.raises(block.RingError):
        block.ring_problems(tmp_path / "missing.gds")


def rows_def(rows, taps):
    """Return a small DEF with rows (x0, y, sites) and bias taps (x, y), all in um."""
    lines = ["VERSION 5.8 ;", "UNITS DISTANCE MICRONS 1000 ;"]
    for number, (x0, y, count) in enumerate(rows):
        lines.append(f"ROW ROW_{number} icdr_vbn_site {round(x0 * 1000)} {round(y * 1000)} N DO {count} BY 1 STEP 480 0 ;")
    lines.append(f"COMPONENTS {len(taps)} ;")
    for number, (x, y) in enumerate(taps):
        lines.append(f"    - tap{number} bias_tap + SOURCE DIST + FIXED ( {round(x * 1000)} {round(y * 1000)} ) N ;")
    lines += ["END COMPONENTS", "END DESIGN", ""]
    return "\n".join(lines)


# a 60-site row from x = 0 is 28.8 um long, and a bias tap is 1.44 um wide
TAP = 1.44


@pytest.mark.parametrize("body", ["vbn", "tied"])
def test_tap_gaps_at_and_past_the_limit(tmp_path, body):
    print(f"block: {body} bias taps 20 um apart pass, 20.005 um apart fail, row ends included")
    path = tmp_path / "taps.def"
    row = [(0.0, 0.0, 100)]
    path.write_text(rows_def(row, [(10.0, 0.0), (10.0 + TAP + 20.0, 0.0)]))
    assert block.tap_gap_problems(path, body) == []
    path.write_text(rows_def(row, [(10.0, 0.0), (10.0 + TAP + 20.005, 0.0)]))
    assert block.tap_gap_problems(path, body) == ["row ROW_0 has 20.005 um without a bias tap, more than 20 um"]

    # the row's start and end count as well
    path.write_text(rows_def(row, [(20.005, 0.0), (30.0, 0.0)]))
    assert "20.005 um" in block.tap_gap_problems(path, body)[0]
    path.write_text(rows_def(row, [(10.0, 0.0), (48.0 - TAP - 20.005, 0.0)]))
    assert "20.005 um" in block.tap_gap_problems(path, body)[0]


@pytest.mark.parametrize("order", [1, -1])
def test_tap_gaps_take_the_largest(tmp_path, order):
    print("block: the largest gap of a row is reported, wherever it lies")
    gaps = [5.0, 25.0][::order]
    x = 1.0
    taps = []
    for gap in [0.0] + gaps:
        x += gap
        taps.append((x, 0.0))
        x += TAP
    path = tmp_path / "taps.def"
    path.write_text(rows_def([(1.0, 0.0, 80)], taps))
    assert block.tap_gap_problems(path) == ["row ROW_0 has 25 um without a bias tap, more than 20 um"]


def test_tap_gaps_row_without_tap(tmp_path):
    print("block: a row with no bias tap fails, and only that row")
    path = tmp_path / "taps.def"
    path.write_text(rows_def([(0.0, 0.0, 40), (0.0, 5.88, 40)], [(5.0, 0.0)]))
    assert block.tap_gap_problems(path) == ["row ROW_1 has no bias tap"]


def test_tap_gaps_garbled(tmp_path):
    print("block: a garbled row line, a DEF with no rows and a missing DEF fail")
    path = tmp_path / "taps.def"
    path.write_text(rows_def([(0.0, 0.0, 40)], [(5.0, 0.0)]).replace("BY 1 STEP", "BY one STEP"))
    with pytest.raises(block.BlockError, match="cannot read the row line"):
        block.tap_gap_problems(path)
    path.write_text(rows_def([], [(5.0, 0.0)]))
    with pytest.raises(block.BlockError, match="no rows"):
        block.tap_gap_problems(path)
    with pytest.raises(block.BlockError, match="cannot read"):
        block.tap_gap_problems(tmp_path / "missing.def")


def test_tapcell_distance_is_half_the_gap():
    print("block: tapcell's checkerboard distance is half the largest gap, with endcaps only in vbn")
    assert "tapcell -distance 10 -tapcell_master bias_tap -endcap_master endcap" in block.tapcell(T)
    tied = templates.build("tied")
    text = block.tapcell(tied)
    assert "-distance 10 " in text and "endcap" not in text


def test_tied_grid_has_no_vbn():
    print("block: the tied power grid connects and strips VREF only")
    tied = templates.build("tied")
    core = (10.08, 10.92, 106.56, 130.98)
    text = block.pdn(tied, core)
    assert "VBN" not in text
    heights, pitch = block.stripes(tied, core)
    assert list(heights) == ["VREF"] and pitch == pytest.approx(10.92)
    assert heights["VREF"] == [round(core[1] + 3.78, 3), round(core[1] + 5.46 + 1.68, 3)]


def test_tied_cell_in_a_vbn_row_is_refused(tmp_path, monkeypatch):
    print("block: a tied cell among vbn views is refused before any row is made")
    flow = tmp_path / "flow"
    (flow / "platforms" / "ihp-sg13g2" / "lef").mkdir(parents=True)
    (flow / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(flow))
    views = tmp_path / "views"
    cells = library.write_views(library.make_cells(["dcvsl_buf_x1", "buf_x2", "fill_1"], "vbn"), tmp_path / "built")
    library.write_views(library.make_cells(["tie"], "tied"), tmp_path / "built")
    for kind in ("lef", "gds"):
        (views / kind).mkdir(parents=True)
        for path in (tmp_path / "built" / "vbn" / kind).iterdir():
            shutil.copy(path, views / kind / path.name)
        shutil.copy(tmp_path / "built" / "tied" / kind / f"tie.{kind}", views / kind / f"tie.{kind}")
    liberty = tmp_path / "cells.lib"
    liberty.write_text("library (x) {\n  cell (dcvsl_buf_x1) {\n  }\n  cell (buf_x2) {\n  }\n  cell (tie) {\n  }\n}\n")
    assert cells
    with pytest.raises(block.BlockError, match="cell tie is drawn on site icdr_tied_site, not on icdr_vbn_site"):
        block.write_platform(tmp_path / "platform", views, "vbn", liberty)

    # the vbn cells alone are taken, and only with the buffer that the repair steps insert
    liberty.write_text("library (x) {\n  cell (dcvsl_buf_x1) {\n  }\n  cell (buf_x2) {\n  }\n}\n")
    block.write_platform(tmp_path / "platform", views, "vbn", liberty)
    liberty.write_text("library (x) {\n  cell (dcvsl_buf_x1) {\n  }\n}\n")
    with pytest.raises(block.BlockError, match="has no buf_x2, which the flow's repair and clock-tree steps insert"):
        block.write_platform(tmp_path / "platform", views, "vbn", liberty)


def test_pair_nets():
    print("block: every rail of a pair is kept from the resizer, the single-rail carry-in is not")
    text = block.netlist(bits=2)
    nets = block.pair_nets(text)
    assert {"carry[0]", "carry_n[0]", "one", "one_n", "A[0]", "A_N[0]", "Z", "Z_N", "CO", "CO_N"} <= set(nets)
    assert "CI" not in nets
    single = ("module small (CI, x, x_n, y, y_n);\n  input CI, x, x_n;\n  output y, y_n;\n  wire spare;\n"
              "  inv_x1 extra (.A(CI), .Y(spare));\n  dcvsl_buf_x1 pair (.A(x), .A_N(x_n), .Y(y), .Y_N(y_n));\n"
              "endmodule\n")
    assert block.pair_nets(single) == ["x", "x_n", "y", "y_n"]
    with pytest.raises(block.BlockError, match="expected module but found .inv_x1."):
        block.pair_nets(single.split("\n", 4)[4].replace("endmodule\n", ""))


def test_pairs_hook_names_bus_bits():
    print("block: the hook names bus bits as the database does and stops on a net it cannot find")
    hook = block.pairs_hook(["A[0]", "Z"])
    assert "  {A[0]}" in hook and "  {Z}" in hook and "[get_full_name $found] != $name" in hook
    assert "error" in hook and "set_dont_touch $found" in hook and "2 rails" in hook


def test_flow_settings(tmp_path, monkeypatch):
    print("block: the flow repairs at the slow corner without pin swaps, cloning or buffer removal")
    views = tmp_path / "views"
    library.write_views(library.make_cells(["dcvsl_buf_x1", "buf_x2", "tie", "fill_1", "fill_2", "bias_tap", "endcap"],
                                           "vbn"), tmp_path)
    shutil.move(tmp_path / "vbn", views)
    (views / "lib").mkdir()
    liberty = views / "lib" / "icdr_vbn_slow.lib"
    liberty.write_text("library (x) {\n  nom_voltage : 1.08;\n  cell (dcvsl_buf_x1) {\n  }\n  cell (buf_x2) {\n  }\n"
                       "  cell (tie) {\n  }\n  cell (fill_1) {\n  }\n  cell (fill_2) {\n  }\n"
                       "  cell (bias_tap) {\n  }\n  cell (endcap) {\n  }\n}\n")
    text = ("module icdr_adder (A, A_N, Y, Y_N);\n  input A, A_N;\n  output Y, Y_N;\n"
            "  dcvsl_buf_x1 only (.A(A), .A_N(A_N), .Y(Y), .Y_N(Y_N));\nendmodule\n")
    config, _, _ = block.write_block(tmp_path / "block", views, "vbn", text=text)
    settings = dict(re.findall(r"^export (\w+) = (.*)$", config.read_text(), re.M))
    for name, value in [("SKIP_PIN_SWAP", "1"), ("SKIP_GATE_CLONING", "1"), ("SKIP_BUFFER_REMOVAL", "1"),
                        ("REMOVE_ABC_BUFFERS", "0"), ("GPL_TIMING_DRIVEN", "0"), ("SKIP_REPAIR_TIE_FANOUT", "1")]:
        assert settings[name] == value, name
    assert not any(name.startswith("PRE_") and name != "PRE_FLOORPLAN_TCL" for name in settings)
    assert settings["PRE_FLOORPLAN_TCL"].endswith("pairs.tcl")
    platform = (tmp_path / "block" / "platform" / "config.mk").read_text()
    assert "export LIB_FILES = $(PLATFORM_DIR)/lib/icdr_vbn_slow.lib" in platform
    assert "export PWR_NETS_VOLTAGES = VDD 1.08" in platform
    assert f"-period {block.PERIOD:g}" in (tmp_path / "block" / "constraint.sdc").read_text()


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n}\n", "gives no single nom_voltage"),
    ("library (x) {\n  nom_voltage : 1.2;\n  nom_voltage : 1.08;\n}\n", "gives no single nom_voltage"),
    ("library (x) {\n  nom_voltage : 1.2.1;\n}\n", "not a number"),
])
def test_bad_voltage_stops(tmp_path, text, message):
    print(f"block: a Liberty whose supply cannot be read is refused ({message})")
    path = tmp_path / "bad.lib"
    path.write_text(text)
    with pytest.raises(block.BlockError, match=message):
        block.liberty_voltage(path)

"""Cell area comparison"""

import importlib.util
import os
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "areas.py"
CASES = Path(__file__).resolve().parent / "cases" / "areas"
GOOD = CASES / "good"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"

specification = importlib.util.spec_from_file_location("areas", SCRIPT)
areas = importlib.util.module_from_spec(specification)
specification.loader.exec_module(areas)


def run(capsys, *args):
    """Run the script's main in this process and return its exit code, stdout and stderr."""
    print("areas: scripts/areas.py " + " ".join(str(arg) for arg in args))
    code = areas.main([str(arg) for arg in args])
    out, err = capsys.readouterr()
    return code, out, err


def library(folder, replace=None, drop=None):
    """Copy the good library into folder, with one cell replaced by a case file or left out."""
    shutil.copytree(GOOD, folder)
    if replace:
        shutil.copy(CASES / replace, folder / "dcvsl_maj3_x1.lef")
    if drop:
        (folder / f"{drop}.lef").unlink()
    return folder


def row(out, cell):
    """Return the words of one table row."""
    return next(line.split() for line in out.splitlines() if line.startswith(cell + " "))


def test_kit_inverter_area_is_width_times_height():
    lines = [line.split() for line in KIT.read_text().splitlines()]
    start = lines.index(["MACRO", "sg13g2_inv_1"])
    size = next(words for words in lines[start:] if words[:1] == ["SIZE"])
    width, height = Decimal(size[1]), Decimal(size[3])
    area = areas.macro_area(KIT, "sg13g2_inv_1", areas.size_lines(KIT))
    print(f"areas: sg13g2_inv_1 is {width} BY {height}, so {width * height} um2, script says {area} um2")
    assert area == width * height == Decimal("5.4432")


def test_table_by_hand(capsys):
    code, out, err = run(capsys, "--lef", GOOD, "--kit", KIT)
    print(out)
    assert code == 0, err

    # check the buffer row (2.88 x 5.88 against (1.92 + 1.44) x 3.78)
    _, area, *_, kit_area, ratio = row(out, "dcvsl_buf_x1")
    assert (area, kit_area, ratio) == ("16.934", "12.701", "1.33")
    assert Decimal(ratio) == (Decimal("16.9344") / Decimal("12.7008")).quantize(Decimal("0.01"))

    # check the carry row, whose kit cells are or2 + a22oi + inv
    words = row(out, "dcvsl_maj3_x1")
    assert "sg13g2_or2_1 + sg13g2_a22oi_1 + sg13g2_inv_1" in " ".join(words)
    assert (words[1], words[-2], words[-1]) == ("50.803", "25.402", "2.00")

    # check the static inverter row (1.92 x 5.88 against 1.44 x 3.78)
    _, area, *_, kit_area, ratio = row(out, "inv_x1")
    assert (area, kit_area, ratio) == ("11.290", "5.443", "2.07")


def test_two_libraries_give_two_ratio_columns(capsys, tmp_path):
    code, out, err = run(capsys, "--lef", GOOD, "--lef", library(tmp_path / "tied"), "--kit", KIT)
    assert code == 0, err
    assert "good / kit  tied / kit" in out
    assert row(out, "total")[-2:] == ["1.72", "1.72"]

    # the full adder row adds two xor2, an xnor2, an a22oi and an inverter of the kit
    words = row(out, "dcvsl_fa_x1")
    sizes = {name: areas.macro_area(KIT, name, areas.size_lines(KIT))
             for name in ("sg13g2_xor2_1", "sg13g2_xnor2_1", "sg13g2_a22oi_1", "sg13g2_inv_1")}
    kit = 2 * sizes["sg13g2_xor2_1"] + sizes["sg13g2_xnor2_1"] + sizes["sg13g2_a22oi_1"] + sizes["sg13g2_inv_1"]
    print(f"areas: kit full adder {kit} um2, 14.88 x 5.88 = {Decimal('14.88') * Decimal('5.88')} um2 here")
    assert (words[1], words[-3]) == ("87.494", str(kit.quantize(Decimal("0.001"))))


@pytest.mark.parametrize("case, message", [
    ("size_not_number.lef", "'5.88x' is not a positive number"),
    ("size_without_by.lef", "garbled SIZE line"),
    ("no_size.lef", "has no SIZE line"),
])
def test_bad_size_stops(capsys, tmp_path, case, message):
    code, out, err = run(capsys, "--lef", library(tmp_path / "vbn", replace=case), "--kit", KIT)
    print(err, end="")
    assert code == 2
    assert message in err and len(err.splitlines()) == 1
    assert "====" not in out


def test_missing_cell_stops(capsys, tmp_path):
    code, out, err = run(capsys, "--lef", library(tmp_path / "vbn", drop="dcvsl_xor2_x1"), "--kit", KIT)
    print(err, end="")
    assert code == 2
    assert "dcvsl_xor2_x1.lef: cell LEF is missing" in err and len(err.splitlines()) == 1


def test_missing_kit_macro_stops(capsys):
    code, out, err = run(capsys, "--lef", GOOD, "--kit", CASES / "kit_without_xnor2.lef")
    print(err, end="")
    assert code == 2
    assert "no MACRO sg13g2_xnor2_1" in err and len(err.splitlines()) == 1


def test_missing_library_folder_stops(tmp_path):
    command = [sys.executable, str(SCRIPT), "--lef", str(GOOD), "--lef", str(tmp_path / "tied"), "--kit", str(KIT)]
    print("areas: " + " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True, timeout=30)
    print(result.stderr, end="")
    assert result.returncode == 2
    assert result.stderr == f"areas: {tmp_path / 'tied'}: library folder is missing\n"
    assert result.stdout == ""


def test_cell_that_a_library_leaves_out(capsys):
    code, out, err = run(capsys, "--lef", ROOT / "lef" / "vbn", "--lef", ROOT / "lef" / "tied", "--kit", KIT)
    print(out)
    assert code == 0, err
    assert "lef/tied leaves out cpl_fa_x1" in out

    # the CPL adder has no tied figures, and the total keeps to the cells of both libraries
    words = row(out, "cpl_fa_x1")
    assert words[2] == "-" and words[-1] == "-" and words[-2] != "-"
    cells = [line.split() for line in out.splitlines()
             if line.split()[:1] and line.split()[0] in dict(areas.COMPARISONS) and "-" not in line.split()]
    total = row(out, "total")
    assert "cells in every library" in " ".join(total)
    for column in (1, 2):
        rounding = Decimal("0.0005") * len(cells)
        assert abs(Decimal(total[column]) - sum(Decimal(words[column]) for words in cells)) <= rounding


def test_cell_that_a_library_holds_still_stops(capsys, tmp_path):
    folder = tmp_path / "tied"
    shutil.copytree(ROOT / "lef" / "tied", folder)
    (folder / "dcvsl_xor2_x1.lef").unlink()
    code, out, err = run(capsys, "--lef", folder, "--kit", KIT)
    print(err, end="")
    assert code == 2
    assert "dcvsl_xor2_x1.lef: cell LEF is missing" in err and len(err.splitlines()) == 1


def test_site_that_names_no_library_stops(capsys, tmp_path):
    folder = library(tmp_path / "other")
    (folder / "icdr_other_site.lef").write_text("SITE icdr_other_site\nEND icdr_other_site\n")
    code, out, err = run(capsys, "--lef", folder, "--kit", KIT)
    print(err, end="")
    assert code == 2
    assert "names no single library" in err and len(err.splitlines()) == 1

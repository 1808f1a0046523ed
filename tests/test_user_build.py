"""A user's own cell, checked and characterised from its build folder"""

import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL = "dcvsl_a_and_b_x2"


def run(*args):
    """Run the icdualrail command from the project's root and return the finished process."""
    print("user: icdualrail " + " ".join(args), flush=True)
    return subprocess.run([sys.executable, "-m", "icdualrail.cli", *args], capture_output=True, text=True, cwd=ROOT)


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    """Build a new cell into an empty folder and check it at typ; return the folder and the check."""
    build = tmp_path_factory.mktemp("user") / "build"
    result = run("cell", "dcvsl", "--pdn", "A&B", "--drive", "2", "--out", str(build))
    assert result.returncode == 0, result.stderr
    result = run("check", str(build), "--corner", "typ")
    print(result.stdout[-4000:], result.stderr[-2000:])
    return build, result


def test_check_signs_off_the_new_cell(checked):
    build, result = checked
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    assert lines[-1].startswith("SIGNOFF PASS icdualrail"), lines[-1]
    assert result.returncode == 0
    config = (build / "vbn" / "signoff.toml").read_text()
    assert f'"{CELL}"' in config and str(build / "vbn" / "gds" / "{cell}.gds") in config
    assert (build / "vbn" / "lib" / "icdr_vbn_cells_typ.lib").is_file()
    assert not (build / "vbn" / "lib" / "icdr_vbn_cells_slow.lib").exists()
    assert (build / "vbn" / "extracted" / f"{CELL}.spice").is_file()


def test_lib_holds_the_new_cell(checked):
    build, _ = checked
    result = run("lib", str(build), "--corner", "typ")
    assert result.returncode == 0, result.stderr
    assert f"cell ({CELL})" in result.stdout
    assert "specify" not in result.stdout


def test_lib_reads_the_build_it_is_given(checked, tmp_path):
    print("user: a layout cut in half in another folder stops lib there")
    build, _ = checked
    other = tmp_path / "cut"
    shutil.copytree(build / "vbn", other / "vbn", ignore=shutil.ignore_patterns("block", "signoff", "extracted"))
    path = other / "vbn" / "gds" / f"{CELL}.gds"
    library = gdstk.read_gds(str(path))
    cell = library.top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    half = gdstk.rectangle((x0 - 1, y0 - 1), ((x0 + x1) / 2, y1 + 1))
    kept = [piece for polygon in cell.polygons
            for piece in gdstk.boolean(polygon, half, "and", layer=polygon.layer, datatype=polygon.datatype)]
    cell.remove(*cell.polygons)
    cell.add(*kept)
    library.write_gds(str(path))
    result = run("lib", str(other), "--corner", "typ")
    assert result.returncode == 2
    assert result.stdout == ""
    assert f"{CELL}: the layout does not match the schematic" in result.stderr.splitlines()[-1]


def test_make_keeps_user_cells_out(tmp_path):
    print("user: make's specify and staged views leave a user's cell in build/ out")
    from icdualrail import cli

    assert cli.main(["build", "--out", str(tmp_path)]) == 0
    assert cli.main(["cell", "dcvsl", "--pdn", "A&B", "--out", str(tmp_path)]) == 0
    (tmp_path / "vbn" / "lib").mkdir()
    for path in (ROOT / "lib" / "vbn").glob("*.lib"):
        shutil.copy(path, tmp_path / "vbn" / "lib")
    model = (tmp_path / "vbn" / "verilog" / "dcvsl_a_and_b_x1.v").read_text()
    result = subprocess.run(["make", "--no-print-directory", "specify", "library", f"BUILD={tmp_path}"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "vbn" / "verilog" / "dcvsl_a_and_b_x1.v").read_text() == model
    for kind in ("cdl", "lef", "verilog", "lib"):
        staged = sorted(path.name for path in (tmp_path / "library" / "vbn" / kind).iterdir())
        committed = sorted(path.name for path in (ROOT / kind / "vbn").iterdir())
        assert staged == committed, kind


def test_slow_only_check_gives_the_block_its_liberty(tmp_path, monkeypatch):
    print("user: check --corner slow routes its block with the slow Liberty")
    from icdualrail import buildconfig, cli

    assert cli.main(["build", "--out", str(tmp_path)]) == 0
    slow = (ROOT / "lib" / "vbn" / "icdr_vbn_slow.lib").read_text()
    monkeypatch.setattr(cli, "characterised", lambda *args: {"slow": slow})
    monkeypatch.setattr(cli, "route_block", lambda config, log: False)
    assert cli.check_build(str(tmp_path), "vbn", "slow", "signoff/pending", 1) == 1
    platform = tmp_path / "vbn" / "block" / "platform" / "lib" / "icdr_vbn_cells_slow.lib"
    assert platform.read_text() == slow
    assert not (tmp_path / "vbn" / "lib" / "icdr_vbn_cells_typ.lib").exists()
    assert buildconfig.BLOCK_DESIGN in (tmp_path / "vbn" / "block" / "config.mk").read_text()

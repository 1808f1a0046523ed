"""Command line"""

import subprocess
import sys

import pytest

from icdualrail import cli, library


def run(*args):
    """Run the icdualrail command and return the finished process."""
    print("cli: icdualrail " + " ".join(args))
    return subprocess.run([sys.executable, "-m", "icdualrail.cli", *args], capture_output=True, text=True, timeout=60)


def test_template_show_both_orientations():
    result = run("template", "show")
    assert result.returncode == 0, result.stderr
    assert "icdr_vbn_site" in result.stdout
    r0, mx = result.stdout.split("\nMX row")
    assert "stripe_VBN            1.680" in r0 and "stripe_VREF           4.200" in r0
    assert "stripe_VBN            4.200" in mx and "stripe_VREF           1.680" in mx


@pytest.mark.parametrize("args", [
    ("cell", "dcvsl", "--pdn", "A&B", "--drive", "3"),
    ("cell", "dcvsl", "--pdn", "A&B", "--drive", "two"),
    ("cell", "dcvsl", "--pdn", "A_N"),
    ("cell", "dcvsl", "--pdn", "A&!A"),
    ("cell", "dcvsl", "--pdn", "A^B"),
    ("cell", "dcvsl"),
    ("cell", "dcvsl", "--pdn", "A", "--body", "nokit"),
    ("cell", "tie", "--pdn", "A"),
    ("check", "nokit-build"),
    ("template", "show", "--body", "nokit"),
    ("template", "show", "--body", "tied"),
    ("template", "show", "--orientation", "R90"),
    ("template", "list"),
    ("build", "--body", "nokit"),
    ("build", "nand2_x1"),
    ("cell", "nand2_x1"),
    ("cell",),
    (),
])
def test_bad_input_is_one_line(args, tmp_path):
    result = run(*args, *(["--out", str(tmp_path)] if args and args[0] in ("build", "cell") else []))
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert result.stderr.startswith("icdualrail: ")


def test_bad_cell_leaves_build_alone(tmp_path):
    print("cli: an unknown cell overwrites nothing")
    old = tmp_path / "vbn" / "gds" / "tie.gds"
    old.parent.mkdir(parents=True)
    old.write_bytes(b"earlier build")
    assert run("build", "tie", "nand2_x1", "--out", str(tmp_path)).returncode == 2
    assert run("build", "--body", "nokit", "--out", str(tmp_path)).returncode == 2
    assert old.read_bytes() == b"earlier build"


def test_failed_drawing_leaves_build_alone(tmp_path, monkeypatch):
    print("cli: a cell that fails to draw leaves every earlier view in place")
    assert cli.main(["build", "--out", str(tmp_path)]) == 0
    before = {path: path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()}

    def broken(template, primitives):
        raise ValueError("no contact fits")

    monkeypatch.setitem(library.CELLS, "fill_2", broken)
    assert cli.main(["build", "--out", str(tmp_path)]) == 2
    after = {path: path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()}
    assert after == before


def test_cell_builds_one(tmp_path):
    result = run("cell", "tie", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    names = sorted(path.name for path in (tmp_path / "vbn").rglob("*") if path.is_file())
    assert names == ["icdr_vbn_site.lef", "tie.cdl", "tie.gds", "tie.lef", "tie.v"]


def test_new_dcvsl_cell(tmp_path):
    print("cli: a new DCVSL cell of drive 2 is built into the build folder")
    result = run("cell", "dcvsl", "--pdn", "A&B", "--drive", "2", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "vbn" / "gds" / "dcvsl_a_and_b_x2.gds").is_file()
    assert "MN" in (tmp_path / "vbn" / "cdl" / "dcvsl_a_and_b_x2.cdl").read_text()


def test_bad_dcvsl_leaves_build_alone(tmp_path):
    print("cli: a refused DCVSL cell overwrites nothing")
    old = tmp_path / "vbn" / "gds" / "dcvsl_a_and_b_x1.gds"
    old.parent.mkdir(parents=True)
    old.write_bytes(b"earlier build")
    for pdn in ("A&!A", "A_N&B", "A&(B"):
        assert run("cell", "dcvsl", "--pdn", pdn, "--out", str(tmp_path)).returncode == 2
    assert run("cell", "dcvsl", "--pdn", "A&B", "--drive", "3", "--out", str(tmp_path)).returncode == 2
    assert old.read_bytes() == b"earlier build"

"""Sign-off configuration of a build"""

import tomllib

import pytest

from icdualrail import block, buildconfig, cli, library
from icdualrail.char.views import read_cell


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Return a folder with the library and one new cell built."""
    folder = tmp_path_factory.mktemp("build")
    assert cli.main(["build", "--out", str(folder)]) == 0
    assert cli.main(["cell", "dcvsl", "--pdn", "A&B", "--out", str(folder)]) == 0
    return folder


def test_library_entries_carry_over(built):
    print("config: a build of the library gets the library's own cell, bench and spec entries")
    written = tomllib.loads(buildconfig.text(built, "vbn", list(library.CELLS), ["typ", "slow"]))
    committed = buildconfig.library_config()
    assert written["include"] == "signoff/icdualrail.limits.toml" and written["name"] == "icdualrail_cells"
    assert written["cell"] == [entry for name in library.CELLS for entry in committed["cell"] if entry["name"] == name]
    assert written["spec"] == committed["spec"] and written["bench"] == committed["bench"]
    for key in ("tap", "endcap", "bias"):
        assert written["library"][key] == committed["library"][key]
    assert [corner["lib"] for corner in written["corner"]] == [
        [str(built / "vbn" / "lib" / f"icdr_vbn_cells_{name}.lib")] for name in ("typ", "slow")]
    assert written["library"]["layout"] == str(built / "vbn" / "gds" / "{cell}.gds")
    assert written["routed"]["gds"] == str(buildconfig.block_final(built, "vbn")) + ".gds"


def test_new_cell_gets_its_pairs(built):
    print("config: a new cell gets a legal line from its input pairs, and no helper entry it lacks")
    written = tomllib.loads(buildconfig.text(built, "vbn", ["dcvsl_a_and_b_x1"], [], routed=False))
    assert written["cell"] == [{"name": "dcvsl_a_and_b_x1", "legal": "(A ^ A_N) & (B ^ B_N)"}]
    assert "tap" not in written["library"] and "routed" not in written and "spec" not in written
    single = tomllib.loads(buildconfig.text(built, "vbn", ["dcvsl_buf_x1"], [], routed=False, library={}))
    assert single["cell"] == [{"name": "dcvsl_buf_x1", "legal": "A ^ A_N"}]


def test_missing_and_garbled_inputs(built, tmp_path):
    print("config: an empty build, a garbled CDL and a missing library configuration are refused")
    with pytest.raises(buildconfig.ConfigError, match="no built cell"):
        buildconfig.found_cells(tmp_path, "vbn")
    (tmp_path / "vbn" / "cdl").mkdir(parents=True)
    (tmp_path / "vbn" / "cdl" / "x.cdl").write_text(".SUBCKT x A A_N Y\n.ENDS\n")
    with pytest.raises(buildconfig.ConfigError, match="PININFO"):
        buildconfig.text(tmp_path, "vbn", ["x"], [], library={})
    with pytest.raises(buildconfig.ConfigError, match="project's root"):
        buildconfig.library_config(tmp_path / "nokit.toml")
    assert buildconfig.missing_helpers(buildconfig.found_cells(built, "vbn"), "vbn") == []


def test_cells_block_holds_each_cell_once(built):
    print("block: the small block has one instance of each cell and a port for every signal pin")
    circuits = [read_cell(built, "vbn", name)[0] for name in ("tie", "dcvsl_buf_x1", "fill_1")]
    text = block.cells_netlist(circuits, buildconfig.BLOCK_DESIGN)
    assert "module icdr_cells (u0_HI, u0_LO, u1_A, u1_A_N, u1_Y, u1_Y_N);" in text
    assert "  dcvsl_buf_x1 u1 (.A(u1_A), .A_N(u1_A_N), .Y(u1_Y), .Y_N(u1_Y_N));" in text
    assert "  fill_1 u2 ();" in text
    assert "  input u1_A_N;" in text and "  output u0_LO;" in text


def test_tied_build_takes_the_tied_entries(tmp_path):
    print("config: a tied build gets the tied library's name, benches and helpers, and no endcap or VBN")
    assert cli.main(["build", "tie", "dcvsl_buf_x1", "--body", "tied", "--out", str(tmp_path)]) == 0
    cells = buildconfig.found_cells(tmp_path, "tied")
    assert buildconfig.missing_helpers(cells, "tied") == ["bias_tap", "fill_1", "fill_2", "buf_x2"]
    written = tomllib.loads(buildconfig.text(tmp_path, "tied", cells + ["bias_tap"], ["typ"]))
    assert written["name"] == "icdualrail_tied_cells"
    assert written["library"]["tap"] == "bias_tap"
    assert "endcap" not in written["library"] and "bias" not in written["library"]
    assert written["bench"] == [{"name": "static", "deck": "benches/static_tied.sp"}]
    assert [corner["lib"] for corner in written["corner"]] == [[str(tmp_path / "tied" / "lib" / "icdr_tied_cells_typ.lib")]]
    assert str(tmp_path / "tied" / "lef" / "icdr_tied_site.lef") in written["library"]["lef"]

"""Liberty between grid points"""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from icdualrail.char import between, run
from icdualrail.char.between import BetweenError, Row
from icdualrail.char.model import Arc, Cell, Table
from support import extracted

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / "vbn" / "icdr_vbn_typ.lib"

# pending rows of cells whose tables miss at their point below
MISS = "miss:between:"

# one point of each full adder between grid points (input slew ns, load pF): the DCVSL adder in the first
# slew step, the CPL adder halfway between 0.3294 and 0.6408 ns and between 4 and 8 fF
POINTS = {"dcvsl_fa_x1": (0.05, 0.0025), "cpl_fa_x1": (0.4851, 0.006)}


def listed_misses():
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {row.split()[0][len(MISS):] for row in rows if row.startswith(MISS)}


def judge(key, failing, message):
    """Fail on a miss, unless the pending list holds it; a listed miss must still fail, so that its row goes."""
    if key in listed_misses():
        print(f"between: {key} is a listed miss")
        assert failing, f"{key} holds now; drop its miss row"
        return
    assert not failing, message


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """Return a function that builds and extracts a cell once for the whole module."""
    found = {}

    def cell(name):
        if name not in found:
            found[name] = extracted(tmp_path_factory.mktemp(name), name)
        return found[name]

    return cell


@pytest.mark.parametrize("name", sorted(POINTS))
def test_full_adder_between_grid_points(name, cells, tmp_path):
    slew, load = POINTS[name]
    print(f"between: {name} at {slew} ns and {load * 1e3:g} fF, typ, every arc against the committed Liberty")
    library = between.read(TYPICAL)
    _, corner = between.corner_of(library)
    circuit, netlist = cells(name)
    job, keys = between.job_at(circuit, netlist, corner, tmp_path / "runs", [(slew, load)])

    # every case of every input at the one point
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0)) or 1) as pool:
        results = list(pool.map(lambda index: job.simulate(index, keys), range(len(job.cases))))
    records = {key: value for result in results for key, value in result.items()}
    rows = between.compare(library.cells[name], job, records, [(slew, load)])
    top, failing = between.worst(rows)
    print(f"between: {len(rows)} rows, {len(failing)} miss; worst {top.text()}")
    for row in failing:
        print(f"between: miss: {row.text()}")

    judge(name, failing, f"{len(failing)} rows miss, the worst {top.text()}")


# single arcs that missed between grid points: Liberty file, cell, input, output, output edge, side state,
# input slew (ns) and load (pF); the DCVSL sum's charge-sharing step at -0.4 V and the CPL sum's output bend
CASES = {
    "dcvsl_fa_x1:ci_s_n_rise_a0b1_rbb": ("icdr_vbn_typ_rbb.lib", "dcvsl_fa_x1", "CI", "S_N", "rise",
                                         {"A": False, "B": True}, 0.4851, 0.024),
    "dcvsl_fa_x1:ci_s_n_rise_a1b0_rbb": ("icdr_vbn_typ_rbb.lib", "dcvsl_fa_x1", "CI", "S_N", "rise",
                                         {"A": True, "B": False}, 2.5074, 0.012),
    "cpl_fa_x1:a_s_fall_b1ci1": ("icdr_vbn_typ.lib", "cpl_fa_x1", "A", "S", "fall",
                                 {"B": True, "CI": True}, 0.2517, 0.001),
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_arc_between_grid_points(case, cells, tmp_path):
    file, name, related, output, direction, side, slew, load = CASES[case]
    print(f"between: {name} {related} -> {output} {direction} with {side} at {slew} ns and {load * 1e3:g} fF in {file}")
    library = between.read(ROOT / "lib" / "vbn" / file)
    _, corner = between.corner_of(library)
    circuit, netlist = cells(name)
    job, keys = between.job_at(circuit, netlist, corner, tmp_path / "runs", [(slew, load)])

    # the one case of the input in the side state, and the arc whose condition names it
    index = [number for number, (item, state) in enumerate(job.cases) if item == related and state == side]
    assert len(index) == 1, f"{len(index)} cases of {related} with {side}"
    records = job.simulate(index[0], keys)
    condition = run.when(side, [item for item in job.inputs if item != related], job.paired)
    arcs = [arc for arc in library.cells[name].arcs if (arc.related, arc.output, arc.when) == (related, output, condition)]
    assert len(arcs) == 1, f"{len(arcs)} arcs {related} -> {output} when {condition}"
    cell = replace(library.cells[name], arcs=arcs)
    rows = [row for row in between.compare(cell, job, records, [(slew, load)]) if row.kind.startswith(("cell_" + direction, direction))]
    assert len(rows) == 2
    for row in rows:
        print(f"between: {'holds' if row.passes else 'miss'}: {row.text()}")
    failing = [row for row in rows if not row.passes]
    judge(case, failing, failing[0].text() if failing else "")


# the comparison itself, on made-up tables and records

def made_up_table(values=((1.0, 2.0), (3.0, 5.0))):
    return Table([0.1, 0.3], [0.001, 0.003], [list(row) for row in values])


def test_interpolation_against_hand_figures():
    print("between: bilinear interpolation at grid points, edges and the middle, against figures worked out in the test")
    table = made_up_table()
    assert between.interpolate(table, 0.1, 0.001) == 1.0
    assert between.interpolate(table, 0.3, 0.003) == 5.0
    assert between.interpolate(table, 0.1, 0.002) == pytest.approx(1.5)
    assert between.interpolate(table, 0.2, 0.003) == pytest.approx(3.5)
    assert between.interpolate(table, 0.2, 0.002) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert between.interpolate(table, 0.15, 0.0025) == pytest.approx(0.75 * (0.25 * 1 + 0.75 * 2) + 0.25 * (0.25 * 3 + 0.75 * 5))


@pytest.mark.parametrize("slew, load", [(0.05, 0.002), (0.31, 0.002), (0.2, 0.0009), (0.2, 0.0031)])
def test_point_outside_the_table(slew, load):
    print(f"between: {slew} ns, {load} pF lies outside the table and is refused")
    with pytest.raises(BetweenError, match="outside the table"):
        between.interpolate(made_up_table(), slew, load)


@pytest.mark.parametrize("table, message", [
    (Table([0.1, 0.3], [0.001, 0.003], [[1.0, 2.0]]), "1 rows for 2 entries"),
    (Table([0.3, 0.1], [0.001, 0.003], [[1.0, 2.0], [3.0, 5.0]]), "index_1 does not increase"),
    (Table([0.1, 0.3], [0.001, 0.003], [[1.0, 2.0], [3.0, float("nan")]]), "not a finite number"),
    (Table([0.1], [0.001, 0.003], [[1.0, 2.0]]), "no interval"),
])
def test_garbled_table(table, message):
    print(f"between: a garbled table is refused ({message})")
    with pytest.raises(BetweenError, match=message):
        between.interpolate(table, 0.1, 0.002)


def row(spice, table):
    return Row("cell", "A", "Y", "", "cell_rise", 0.2, 0.002, spice, table)


@pytest.mark.parametrize("spice, table, passes", [
    (1.0, 1.0499, True), (1.0, 1.0501, False), (1.0, 0.9501, True), (1.0, 0.9499, False),
    (0.02, 0.0219, True), (0.02, 0.0221, False), (0.02, 0.0181, True), (0.02, 0.0179, False),
])
def test_bound_of_five_percent_or_two_ps(spice, table, passes):
    print(f"between: table {table} ns against ngspice {spice} ns {'passes' if passes else 'misses'}")
    assert row(spice, table).passes == passes


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_in_both_orders(order):
    print(f"between: the row furthest past its bound is the worst, rows in {'given' if order == 1 else 'reverse'} order")
    near, far = row(1.0, 1.03), row(1.0, 1.08)
    top, failing = between.worst([near, far][::order])
    assert top is far and failing == [far]


def test_no_rows_fail():
    print("between: an empty set of rows is not a pass")
    with pytest.raises(BetweenError):
        between.worst([])


class FakeJob:
    """Two side states of input A, one grid point."""

    inputs = ["A", "B"]
    paired = {"A", "B"}
    cases = [("A", {"B": False}), ("A", {"B": True})]
    slews = [0.2]
    loads = [0.002]


def edge(direction, delay, slew):
    return {"input": "A", "edge": "rise", "outputs": {"Y": (direction, delay, slew)}}


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_state_in_both_orders(order):
    print("between: each edge comes from the slowest side state, with the slew of the same run")
    records = {(0, 0, 0): [edge("rise", 0.10, 0.05), edge("fall", 0.30, 0.02)],
               (1, 0, 0): [edge("rise", 0.20, 0.03), edge("fall", 0.25, 0.04)]}
    found = between.measured(records, [0, 1][::order], "Y", (0, 0))
    assert found == {"rise": (0.20, 0.03), "fall": (0.30, 0.02)}


def fake_cell(when=""):
    table = Table([0.1, 0.3], [0.001, 0.003], [[0.1, 0.2], [0.3, 0.5]])
    arc = Arc("A", "Y", "positive_unate", table, table, table, table, when=when)
    return Cell("cell", 1.0, ["VDD", "VSS"], [], arcs=[arc])


def test_condition_picks_its_side_state():
    print("between: an arc with a condition takes only the side state it names")
    assert between.cases_of(FakeJob(), "A", "B&!B_N") == [1]
    assert between.cases_of(FakeJob(), "A", "") == [0, 1]


def test_arc_with_an_edge_missing():
    print("between: a point where the input moves its output one way only is refused")
    records = {(0, 0, 0): [edge("rise", 0.1, 0.05)], (1, 0, 0): [edge("rise", 0.2, 0.03)]}
    with pytest.raises(BetweenError, match="both ways"):
        between.compare(fake_cell(), FakeJob(), records, [(0.2, 0.002)])


def test_arc_whose_condition_fits_no_case():
    print("between: an arc whose condition names no simulated side state is refused")
    with pytest.raises(BetweenError, match="no case"):
        between.compare(fake_cell("C&!C_N"), FakeJob(), {}, [(0.2, 0.002)])


def test_rows_of_one_point():
    print("between: one point gives a delay and a slew row for each edge of the arc")
    records = {(0, 0, 0): [edge("rise", 0.27, 0.3), edge("fall", 0.27, 0.3)]}
    rows = between.compare(fake_cell(), FakeJob(), records, [(0.2, 0.002)])
    assert sorted(item.kind for item in rows) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert all(item.table == pytest.approx(0.275) for item in rows)
    assert [item.passes for item in rows] == [item.kind.startswith("cell") for item in rows]


def test_midpoints_of_a_grid():
    print("between: the points between a 2 x 3 grid are its midpoints on each axis and their crossings")
    table = Table([0.1, 0.3], [0.001, 0.003, 0.007], [[0.0] * 3] * 2)
    points = between.midpoints(table)
    assert len(points) == 3 * 5 - 6
    assert (0.2, 0.005) in points and (0.1, 0.002) in points and (0.2, 0.001) in points
    assert (0.1, 0.001) not in points


@pytest.mark.parametrize("name", ["icdr_vbn_fast", "icdr_other_typ", "icdr_tied_typ_rbb", ""])
def test_library_name_without_a_corner(name):
    print(f"between: the library name '{name}' names no corner and is refused")
    with pytest.raises(BetweenError, match="names no corner"):
        between.corner_of(replace(between.read(TYPICAL), name=name))


def test_library_names_with_corners():
    print("between: each Liberty file of the library names its corner and bias")
    for path in sorted((ROOT / "lib").glob("*/*.lib")):
        body, corner = between.corner_of(between.read(path))
        print(f"between: {path.name}: {body}, {corner.name} at VBN = {corner.vbn:g} V")
        assert path.parent.name == body
        assert (corner.vbn == -0.4) == path.stem.endswith("_rbb")


def test_missing_or_garbled_liberty(tmp_path):
    print("between: a missing or garbled Liberty file is refused")
    with pytest.raises(BetweenError, match="cannot read"):
        between.read(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(TYPICAL.read_text()[:5000])
    with pytest.raises(BetweenError):
        between.read(garbled)


@pytest.mark.parametrize("text", ["0.05", "0.05:x", "0.05:0.002:1", ""])
def test_garbled_points(text):
    print(f"between: the point list '{text}' is refused")
    with pytest.raises(BetweenError, match="SLEW:LOAD"):
        between.parse_points(text)


def test_command_errors(tmp_path, capsys):
    print("between: the command stops with one line and exit 2 on a missing file, an unknown cell or a missing netlist")
    assert between.main([str(tmp_path / "none.lib")]) == 2
    assert between.main([str(TYPICAL), "--cells", "nosuch_cell", "--build", str(tmp_path)]) == 2
    assert between.main([str(TYPICAL), "--cells", "dcvsl_buf_x1", "--build", str(tmp_path)]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    print("\n".join(lines))
    assert len(lines) == 3 and all(line.startswith("between: ") for line in lines)
    assert "cannot read" in lines[0] and "nosuch_cell" in lines[1] and "no extracted netlist" in lines[2]


def test_point_outside_a_cell_table_stops_before_any_run(tmp_path, capsys):
    print("between: a point beyond the last load stops the command before it simulates")
    assert between.main([str(TYPICAL), "--cells", "dcvsl_buf_x1", "--points", "0.05:0.2", "--build", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    print(err, end="")
    assert "outside the table" in err and not (tmp_path / "between").exists()

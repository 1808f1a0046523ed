"""DCVSL sizing sweep"""

import numpy
import pytest

from icdualrail import sizing
from icdualrail.char import chain
from icdualrail.char.chain import ChainError, Stage, SwitchError
from icdualrail.circuits.dcvsl import Sizing
from icdualrail.sizing import Point, Result, SizingError, SupplyChain

VDD = 1.2
CELLS = ("dcvsl_buf_x1", "dcvsl_maj3_x1")
PORTS = ".subckt dcvsl_buf_x1 A A_N Y Y_N VBN VDD VSS\n.ends\n"


def crossings(rise=0.1, fall=0.08, complement=None):
    """Return chain results {(pin, edge): (ns, cause)} of four buffers, each stage adding the same delays."""
    complement = complement or (rise, fall)
    delays = {}
    for index in range(1, 5):
        for output, (up, down) in (("Y", (rise, fall)), ("Y_N", complement)):
            true = output == "Y"
            delays[(f"u{index}/{output}", "rise")] = (0.03 + index * up, "rise" if true else "fall")
            delays[(f"u{index}/{output}", "fall")] = (0.03 + index * down, "fall" if true else "rise")
    return delays


def result(cell, figure, routed=True, one_finger=True, point=Sizing(0.6, 0.4)):
    delays = {(output, edge): figure / 2 for output in ("Y", "Y_N") for edge in ("rise", "fall")}
    delays[("Y", "rise")] = figure
    return Result(cell, point, routed, "" if routed else "does not route", delays if routed else {}, "-",
                  {"rise": 10.0, "fall": 11.0}, 20.0, 4.0, one_finger)


def point(tree, buffer, carry, routed=True, one_finger=True, load=0.4):
    size = Sizing(tree, load)
    return Point(size, {"dcvsl_buf_x1": result("dcvsl_buf_x1", buffer, point=size),
                        "dcvsl_maj3_x1": result("dcvsl_maj3_x1", carry, routed, one_finger, size)})


# delays per stage

def test_stage_delay_by_hand():
    print("sizing: u1/Y rises at 0.130 ns and u3/Y at 0.350 ns, so a stage takes 0.110 ns")
    delays = crossings()
    delays[("u1/Y", "rise")] = (0.130, "rise")
    delays[("u3/Y", "rise")] = (0.350, "rise")
    per_stage = sizing.stage_delays(delays)
    assert per_stage[("Y", "rise")] == pytest.approx(0.110)
    assert per_stage[("Y", "fall")] == pytest.approx(0.08)


@pytest.mark.parametrize("rise, fall, expected", [(0.2, 0.1, ("Y", "rise")), (0.1, 0.2, ("Y", "fall"))])
def test_worse_of_rise_and_fall(rise, fall, expected):
    print(f"sizing: rise {rise * 1e3:.0f} ps and fall {fall * 1e3:.0f} ps give the {expected[1]} as the figure")
    figure, edge = sizing.worst(sizing.stage_delays(crossings(rise, fall, (0.05, 0.05))))
    assert edge == expected
    assert figure == pytest.approx(max(rise, fall))


@pytest.mark.parametrize("true, complement, expected", [
    ((0.2, 0.1), (0.1, 0.15), ("Y", "rise")),
    ((0.1, 0.15), (0.2, 0.1), ("Y_N", "rise")),
    ((0.1, 0.1), (0.1, 0.25), ("Y_N", "fall")),
])
def test_worse_of_y_and_y_n(true, complement, expected):
    print(f"sizing: Y {true} ns and Y_N {complement} ns give {expected[0]} {expected[1]} as the figure")
    figure, edge = sizing.worst(sizing.stage_delays(crossings(*true, complement)))
    assert edge == expected
    assert figure == pytest.approx(max(true + complement))


def test_slowest_side_state():
    print("sizing: of two side states of the carry, the slower one counts in both orders")
    fast = ("A=1 B=0", sizing.stage_delays(crossings(0.1, 0.1)), {"rise": 1.0, "fall": 1.0})
    slow = ("A=0 B=1", sizing.stage_delays(crossings(0.1, 0.12)), {"rise": 2.0, "fall": 2.0})
    assert sizing.slowest([fast, slow]) is slow
    assert sizing.slowest([slow, fast]) is slow


# missing measurements

@pytest.mark.parametrize("missing", [("u3/Y_N", "fall"), ("u1/Y", "rise"), ("u4/Y", "fall")])
def test_missing_edge(missing):
    print(f"sizing: the chain's results without {missing[0]} {missing[1]} are refused")
    delays = crossings()
    del delays[missing]
    with pytest.raises(ChainError, match=f"no {missing[1]} edge of {missing[0]}"):
        sizing.stage_delays(delays)


def test_edge_from_the_other_input_edge():
    print("sizing: a stage output that follows the other input edge is refused")
    delays = crossings()
    delays[("u3/Y", "rise")] = (0.5, "fall")
    with pytest.raises(ChainError, match="Y rise follows the rise input edge at u1 and the fall edge at u3"):
        sizing.stage_delays(delays)


def test_missing_edge_names_the_point(tmp_path, monkeypatch):
    print("sizing: a missing edge stops the sweep with one line that names the point")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(PORTS)
    delays = crossings()
    del delays[("u2/Y", "fall")]
    monkeypatch.setattr(sizing, "extract", lambda folder, built: netlist)
    monkeypatch.setattr(SupplyChain, "measure", lambda self, folder, library: (delays, {"rise": 1.0, "fall": 1.0}))
    with pytest.raises(SizingError) as caught:
        sizing.measure("dcvsl_buf_x1", Sizing(0.6, 0.4), tmp_path / "sweep")
    message = str(caught.value)
    print(f"sizing: {message}")
    assert message == "dcvsl_buf_x1 tree 0.6 load 0.4 inverters none: the chain has no fall edge of u2/Y"


# wave files

@pytest.fixture()
def buffers(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(PORTS)
    return SupplyChain([Stage("dcvsl_buf_x1") for _ in range(4)], {"dcvsl_buf_x1": netlist})


def step(times, at, rising, width=2e-11):
    """Return a rail that moves at one time, through 50 % exactly there."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return numpy.interp(times, [at - width / 2, at + width / 2], [low, high])


def write_waves(path, leak=1e-9, charge=1e-13, flat=None):
    """Write the waves of four ideal buffers, stage k 100 ps after the input midpoint times k, with
    the leak current (A) and a triangular pulse of the charge (C) on each input edge."""
    ramp, t1, t2, stop = chain.timeline()
    middles = [t1 + ramp / 2, t2 + ramp / 2]
    pulse = 2e-10
    corners = [t1, t2, stop, t1 + ramp, t2 + ramp]
    for middle in middles:
        corners += [middle + 5e-11, middle + 5e-11 + pulse / 2, middle + 5e-11 + pulse]
        corners += [middle + index * 1e-10 + sign * 1e-11 for index in range(1, 5) for sign in (-1, 1)]
    times = numpy.unique(numpy.concatenate([numpy.linspace(0, stop, 4000), corners]))

    up = numpy.interp(times, [t1, t1 + ramp, t2, t2 + ramp], [0, VDD, VDD, 0])
    columns = [up, VDD - up]
    for index in range(1, 5):
        rail = step(times, middles[0] + index * 1e-10, True) - step(times, middles[1] + index * 1e-10, True)
        if flat == index:
            rail = numpy.zeros_like(times)
        columns += [rail, VDD - rail]

    current = numpy.full_like(times, -leak)
    for middle in middles:
        start = middle + 5e-11
        current -= numpy.interp(times, [start, start + pulse / 2, start + pulse], [0, 2 * charge / pulse, 0])
    columns.append(current)
    data = numpy.column_stack([item for column in columns for item in (times, column)])
    numpy.savetxt(path, data)


def test_waves_by_hand(buffers, tmp_path):
    print("sizing: 100 fC drawn on each input edge gives (120 fJ - 11.52 fJ) / 4 stages and 100 ps a stage")
    path = tmp_path / "waves.txt"
    write_waves(path)
    delays, energy = buffers.read(path)
    per_stage = sizing.stage_delays(delays)
    for value in per_stage.values():
        assert value == pytest.approx(0.1, abs=1e-6)
    for edge in ("rise", "fall"):
        assert energy[edge] == pytest.approx((100e-15 * VDD - 8e-15 * VDD ** 2) / 4 * 1e15, rel=1e-6)


def test_stage_that_does_not_switch(buffers, tmp_path):
    print("sizing: a stage that does not switch is refused as a switching failure, not a garbled run")
    path = tmp_path / "waves.txt"
    write_waves(path, flat=3)
    with pytest.raises(SwitchError, match="u3/Y does not switch"):
        buffers.read(path)


def garble(path):
    path.write_text(path.read_text().replace("e", "x", 40))


def drop_current(path):
    data = numpy.loadtxt(path)
    numpy.savetxt(path, data[:, :-2])


def break_current(path):
    data = numpy.loadtxt(path)
    data[100, -1] = numpy.nan
    numpy.savetxt(path, data)


def cut(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")


@pytest.mark.parametrize("change, message", [
    (lambda path: path.unlink(), "missing or garbled"),
    (garble, "missing or garbled"),
    (drop_current, "garbled: 20 columns, 22 expected"),
    (break_current, "garbled"),
    (cut, "stops at"),
    (lambda path: write_waves(path, charge=-1e-13), "energy of the rise edge"),
])
def test_bad_waves(buffers, tmp_path, change, message):
    print(f"sizing: a damaged wave file is refused ({message})")
    path = tmp_path / "waves.txt"
    write_waves(path)
    assert buffers.read(path)
    change(path)
    with pytest.raises(ChainError, match=message):
        buffers.read(path)


def test_deck_saves_the_supply(buffers):
    print("sizing: the chain deck saves and writes the current of vvdd")
    deck, saved = buffers.deck(None)
    assert saved == buffers.columns() and saved[-1] == "i(vvdd)"
    lines = deck.splitlines()
    assert "save " + " ".join(saved) in lines
    assert "wrdata waves.txt " + " ".join(saved) in lines


# picks

@pytest.mark.parametrize("reverse", [False, True])
def test_pick_least(reverse):
    print(f"sizing: the least sum of figures is picked, candidates {'reversed' if reverse else 'in order'}")
    points = [point(0.6, 0.1, 0.2), point(0.9, 0.12, 0.15)]
    if reverse:
        points.reverse()
    assert sizing.pick(points).sizing.tree == 0.9
    assert sizing.order(points)[0].sizing.tree == 0.9


def failed(tree, buffer):
    found = point(tree, buffer, 0.01)
    found.results["dcvsl_maj3_x1"] = Result("dcvsl_maj3_x1", found.sizing, error="u3/Y does not switch")
    return found


@pytest.mark.parametrize("reverse", [False, True])
def test_unrouted_never_picked(reverse):
    print("sizing: a point whose carry does not route or failed is never picked, nor one with split devices")
    points = [point(0.6, 0.3, 0.3), point(0.9, 0.01, 0.01, routed=False), point(1.8, 0.01, 0.01, one_finger=False),
              failed(1.2, 0.01)]
    if reverse:
        points.reverse()
    assert sizing.pick(points).sizing.tree == 0.6
    assert {found.sizing.tree for found in sizing.order(points)[-2:]} == {0.9, 1.2}
    with pytest.raises(SizingError, match="no point is measured"):
        sizing.pick([point(0.9, 0.01, 0.01, routed=False), failed(1.2, 0.01)])


def test_failed_point_fails_the_sweep(tmp_path, monkeypatch, capsys):
    print("sizing: a failed point is listed with its error, and the sweep ends with exit code 1")
    error = "dcvsl_maj3_x1 tree 1.2 load 0.4 inverters none: ngspice output waves.txt is missing or garbled"
    points = [point(0.6, 0.1, 0.1), point(1.2, 0.05, 0.05, one_finger=False, load=0.8), failed(1.2, 0.01)]
    points[2].results["dcvsl_maj3_x1"].error = error
    monkeypatch.setattr(sizing, "run_points", lambda sizings, cells, out, jobs: points)
    monkeypatch.setattr(sizing, "usable", lambda size, drive, out, jobs: "")
    assert sizing.main(["--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert f"sizing: {error}\n" in captured.err
    assert "sizing: 1 cell points failed and are left out of the picks" in captured.err
    text = (tmp_path / "sweep.txt").read_text()
    assert "drive 1: tree 0.6 load 0.4 inverters none" in text
    assert "drive 2: tree 1.2 load 0.8 inverters none" in text
    assert error in text
    rows = (tmp_path / "sweep.csv").read_text().splitlines()
    assert len(rows) == 4 and rows[-1].startswith("1.2,0.4,0.0,0.0,no,,") and "failed" in rows[-1]


def test_drive_two_is_doubled():
    print("sizing: drive 2 doubles every width of drive 1, from the table or measured when the table lacks it")
    assert sizing.doubled(Sizing(0.9, 0.6, 0.6, 0.9)) == Sizing(1.8, 1.2, 1.2, 1.8)
    assert sizing.doubled(Sizing(0.6, 0.4)) == Sizing(1.2, 0.8)

    # in the table
    points = [point(1.2, 0.05, 0.05, one_finger=False, load=0.8), point(0.6, 0.1, 0.1), point(0.9, 0.2, 0.2)]
    first, second = sizing.drives(points, lambda size: pytest.fail(f"{size} should be in the table"))
    assert first is points[1] and second is points[0] and not second.added

    # measured and added
    asked = []
    points = [point(0.6, 0.1, 0.1), point(0.9, 0.2, 0.2)]

    def measure(size):
        asked.append(size)
        return point(size.tree, 0.05, 0.05, load=size.load)

    first, second = sizing.drives(points, measure)
    assert asked == [Sizing(1.2, 0.8)]
    assert second.sizing == Sizing(1.2, 0.8) and second.added and points[-1] is second
    assert sizing.pick(points) is first


def test_grid():
    print("sizing: the grid holds 60 points, and two-finger trees are not one finger")
    points = sizing.grid()
    assert len(points) == len(set(points)) == 60
    assert sizing.one_finger(Sizing(1.2, 1.2, 1.0, 1.5))
    assert not sizing.one_finger(Sizing(1.8, 0.4))
    assert not sizing.one_finger(Sizing(1.2, 0.8, 2.0, 3.0))


# command line

@pytest.mark.parametrize("argv", [["--jobs", "0"], ["--jobs", "5"], ["--jobs", "x"], ["--cells", "dcvsl_and9_x1"],
                                  ["--bogus"]])
def test_bad_arguments(argv, capsys):
    print(f"sizing: {' '.join(argv)} stops with one line and exit code 2")
    with pytest.raises(SystemExit) as caught:
        sizing.arguments(argv)
    assert caught.value.code == 2
    error = capsys.readouterr().err
    assert error.startswith("sizing: ") and error.count("\n") == 1


# usable points

@pytest.mark.parametrize("reverse", [False, True])
def test_pick_passes_over_an_unusable_point(reverse):
    print(f"sizing: the fastest point is passed over when a cell of it does not build, candidates "
          f"{'reversed' if reverse else 'in order'}")
    points = [point(0.6, 0.1, 0.1), point(0.9, 0.05, 0.05), point(1.2, 0.2, 0.2)]
    if reverse:
        points.reverse()
    refused = []
    check = lambda size: "tied dcvsl_fa_x1 does not route" if size.tree == 0.9 else ""
    assert sizing.pick(points, check, refused).sizing.tree == 0.6
    assert refused == [(Sizing(0.9, 0.4), "tied dcvsl_fa_x1 does not route")]
    with pytest.raises(SizingError, match="builds and settles"):
        sizing.pick(points, lambda size: "does not settle")


def test_unusable_drive_two_stops():
    print("sizing: a drive-2 point whose cell does not build stops the pick with its reason")
    points = [point(0.6, 0.1, 0.1), point(1.2, 0.05, 0.05, one_finger=False, load=0.8)]
    check = lambda size, drive: "tied dcvsl_buf_x2 does not route" if drive == 2 else ""
    with pytest.raises(SizingError, match="drive-2 point tree 1.2 load 0.8 inverters none cannot serve: tied"):
        sizing.drives(points, lambda size: pytest.fail("in the table"), check)


def test_library_cells_by_drive():
    print("sizing: drive 1 serves the x1 DCVSL cells and the full adder, drive 2 the x2 buffer")
    assert sizing.library_cells(1) == ["dcvsl_buf_x1", "dcvsl_xor2_x1", "dcvsl_maj3_x1", "dcvsl_and2_x1", "dcvsl_fa_x1"]
    assert sizing.library_cells(2) == ["dcvsl_buf_x2"]


@pytest.mark.parametrize("cell, size, settles", [
    ("dcvsl_buf_x1", Sizing(1.2, 0.6), True),
    ("dcvsl_maj3_x1", Sizing(0.6, 1.2), False),
])
def test_settle_check(tmp_path, cell, size, settles):
    print(f"sizing: {cell} at {sizing.label(size)} {'settles' if settles else 'does not settle'} at slow, VBN = -0.4 V")
    reason = sizing.build_and_settle(cell, "vbn", size, tmp_path / "check")
    print(f"sizing: {reason or 'every case settles'}")
    assert (reason == "") == settles
    if not settles:
        assert "has not settled" in reason and reason.startswith(f"{cell} at slow, VBN = -0.4 V: ")


def test_point_that_does_not_switch_is_a_result(tmp_path, monkeypatch, capsys):
    print("sizing: a carry that does not switch at a point is listed and never picked, and the sweep ends with 0")
    reason = "dcvsl_maj3_x1 tree 0.6 load 1.2 inverters none: u1/Y does not switch on the rise edge of the input"
    stuck = point(0.6, 0.01, 0.01, load=1.2)
    stuck.results["dcvsl_maj3_x1"] = Result("dcvsl_maj3_x1", stuck.sizing, reason=reason, switched=False,
                                            one_finger=True)
    points = [stuck, point(0.9, 0.1, 0.1), point(1.8, 0.05, 0.05, one_finger=False, load=0.8)]
    monkeypatch.setattr(sizing, "run_points", lambda sizings, cells, out, jobs: points)
    monkeypatch.setattr(sizing, "usable", lambda size, drive, out, jobs: "")
    assert sizing.main(["--out", str(tmp_path)]) == 0
    text = (tmp_path / "sweep.txt").read_text()
    assert "drive 1: tree 0.9 load 0.4 inverters none" in text
    assert "does not switch:\n" + reason in text
    assert stuck.results["dcvsl_maj3_x1"].status == "does not switch" and not stuck.measured
    assert "does not switch" in (tmp_path / "sweep.csv").read_text().splitlines()[-1]

"""Characteriser"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from icdualrail import library
from icdualrail.char import run
from icdualrail.char.run import CORNERS, LOADS, SLEWS, CharError
from support import extracted

TYP = CORNERS["typ"]


@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    """The buffer characterised at the typical corner, with its netlist."""
    folder = tmp_path_factory.mktemp("buffer")
    circuit, netlist = extracted(folder, "dcvsl_buf_x1")
    print("char: characterising dcvsl_buf_x1 at typ")
    cell = run.characterise(circuit, netlist, TYP, folder / "char", 16.934)
    return circuit, netlist, cell, folder


def spice(folder, name, lines):
    """Run a second, independent ngspice deck and return its printed figures."""
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    run.run_ngspice(folder, "\n".join(lines) + "\n", name)
    figures = {}
    for line in (folder / "ngspice.log").read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=":
            try:
                figures[words[0].lower()] = float(words[2])
            except ValueError:
                continue
    return figures


def bench(netlist, extra, control):
    kit = run.kit_ngspice()
    return [
        "* second simulation of dcvsl_buf_x1",
        f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt",
        ".temp 25",
        f".include {netlist}",
        run.OPTIONS,
        "xdut a a_n y y_n vbn vdd vss dcvsl_buf_x1",
        "vvdd vdd 0 1.2",
        "vvss vss 0 0",
        "vvbn vbn 0 0",
        *extra,
        ".control",
        *control,
        ".endc",
        ".end",
    ]


def arc(cell, output):
    return next(item for item in cell.arcs if item.related == "A" and item.output == output)


def test_buffer_arcs(buffer):
    print("char: the buffer has arcs from both rails, A positive and A_N negative to Y and the reverse to Y_N")
    _, _, cell, _ = buffer
    assert [(item.related, item.output, item.sense, item.when) for item in cell.arcs] == [
        ("A", "Y", "positive_unate", ""), ("A_N", "Y", "negative_unate", ""),
        ("A", "Y_N", "negative_unate", ""), ("A_N", "Y_N", "positive_unate", "")]
    for true, complement in zip(cell.arcs[::2], cell.arcs[1::2]):
        assert (true.cell_rise, true.cell_fall) == (complement.cell_rise, complement.cell_fall)
    for item in cell.arcs:
        for table in (item.cell_rise, item.cell_fall, item.rise_transition, item.fall_transition):
            values = numpy.array(table.values)
            assert values.shape == (len(SLEWS), len(LOADS)) and (values > 0).all()

            # more load is never faster
            assert (numpy.diff(values, axis=1) > 0).all()


def test_capacitance_second_simulation(buffer):
    print("char: pin capacitance of A against ngspice's own integral of the driver current")
    _, netlist, cell, folder = buffer
    slew = SLEWS[run.CAPACITANCE_POINT[0]]
    load = LOADS[run.CAPACITANCE_POINT[1]]
    ramp = slew / run.RAMP_SHARE * 1e-9
    extra = [f"va a 0 pwl(0 0 1n 0 {1e-9 + ramp:.6g} 1.2)", f"van a_n 0 pwl(0 1.2 1n 1.2 {1e-9 + ramp:.6g} 0)",
             f"cly y 0 {load}p", f"clyn y_n 0 {load}p"]
    control = [f"tran {ramp / 50:.6g} 4n", "meas tran qa integ i(va) from=0.9n to=4n", "print qa"]
    figures = spice(folder, "capacitance", bench(netlist, extra, control))
    second = abs(figures["qa"]) / 1.2 * 1e12
    pin = next(item for item in cell.pins if item.name == "A")
    print(f"char: A rises with {pin.rise_capacitance * 1e3:.4f} fF, the second simulation gives {second * 1e3:.4f} fF")
    assert pin.rise_capacitance == pytest.approx(second, rel=0.05)


def test_leakage_second_simulation(buffer):
    print("char: leakage of state A=1 against the settled power of every source in a transient")
    _, netlist, cell, folder = buffer
    extra = ["va a 0 1.2", "van a_n 0 0", "cly y 0 1f", "clyn y_n 0 1f"]
    control = ["tran 10p 5n", "meas tran idd find i(vvdd) at=5n", "meas tran ia find i(va) at=5n", "print idd ia"]
    figures = spice(folder, "leakage", bench(netlist, extra, control))
    second = -(figures["idd"] + figures["ia"]) * 1.2 * 1e12
    value = dict(cell.leakage)["A&!A_N"]
    print(f"char: {value:.3f} pW from the operating point, {second:.3f} pW from the transient")
    assert value == pytest.approx(second, rel=0.05)


def test_energy_second_simulation(buffer):
    print("char: the energy of one edge against a single-edge transient from its operating point")
    _, netlist, cell, folder = buffer
    slew_index, load_index = 2, 3
    ramp = SLEWS[slew_index] / run.RAMP_SHARE * 1e-9
    load = LOADS[load_index]
    extra = [f"va a 0 pwl(0 0 0.5n 0 {0.5e-9 + ramp:.6g} 1.2)", f"van a_n 0 pwl(0 1.2 0.5n 1.2 {0.5e-9 + ramp:.6g} 0)",
             f"cly y 0 {load}p", f"clyn y_n 0 {load}p"]
    control = ["tran 1p 6n", "meas tran q integ i(vvdd) from=0.4n to=6n",
               "meas tran ileak find i(vvdd) at=0.4n", "print q ileak"]
    figures = spice(folder, "energy", bench(netlist, extra, control))

    # Work out the energy in the test: supply energy, less leakage over the window, less the charge of the rising load Y
    window = 5.6e-9
    energy = (-figures["q"] * 1.2 + figures["ileak"] * 1.2 * window - load * 1e-12 * 1.2 ** 2) * 1e12
    power = next(item for item in cell.powers if item.related == "A")
    table = power.rise_power.values[slew_index][load_index]
    print(f"char: {table * 1e3:.3f} fJ in the table, {energy * 1e3:.3f} fJ worked out in the test")
    assert table == pytest.approx(energy, rel=0.1)
    assert power.fall_power.values[slew_index][load_index] == pytest.approx(energy, rel=0.2)


def test_delay_between_grid_points(buffer):
    print("char: a delay between grid points against its own transient")
    _, netlist, cell, folder = buffer
    slew, load = 0.135, 0.012
    ramp = slew / run.RAMP_SHARE * 1e-9
    extra = [f"va a 0 pwl(0 0 0.5n 0 {0.5e-9 + ramp:.6g} 1.2)", f"van a_n 0 pwl(0 1.2 0.5n 1.2 {0.5e-9 + ramp:.6g} 0)",
             f"cly y 0 {load}p", f"clyn y_n 0 {load}p"]
    control = ["tran 1p 5n", "meas tran rise trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1",
               "meas tran fall trig v(a) val=0.6 rise=1 targ v(y_n) val=0.6 fall=1", "print rise fall"]
    figures = spice(folder, "between", bench(netlist, extra, control))

    # bilinear interpolation of the tables, from the two grid points either side on each axis
    def interpolate(table):
        values = numpy.array(table.values)
        row = [numpy.interp(load, LOADS, values[index]) for index in range(len(SLEWS))]
        return float(numpy.interp(slew, SLEWS, row))

    rise = interpolate(arc(cell, "Y").cell_rise)
    fall = interpolate(arc(cell, "Y_N").cell_fall)
    print(f"char: Y rises after {rise * 1e3:.1f} ps (table) and {figures['rise'] * 1e12:.1f} ps (ngspice); "
          f"Y_N falls after {fall * 1e3:.1f} and {figures['fall'] * 1e12:.1f} ps")
    assert rise == pytest.approx(figures["rise"] * 1e9, rel=0.1)
    assert fall == pytest.approx(figures["fall"] * 1e9, rel=0.1)


# thresholds and picks, on made-up waveforms and records

def test_crossing_thresholds():
    print("char: crossings are interpolated, and a waveform that never crosses is refused")
    time = numpy.array([0.0, 1.0, 2.0])
    values = numpy.array([0.0, 0.6, 1.2])
    assert run.cross(time, values, 0.6, True) == pytest.approx(1.0)
    assert run.cross(time, values, 0.3, True) == pytest.approx(0.5)
    assert run.cross(time, values[::-1].copy(), 0.9, False) == pytest.approx(0.5)
    with pytest.raises(CharError):
        run.cross(time, values, 1.21, True)
    with pytest.raises(CharError):
        run.cross(time, values, 0.6, False)


class FakeJob:
    def __init__(self, cases):
        self.cases = cases
        self.paired = {"A", "B"}
        self.slews = SLEWS
        self.loads = LOADS
        self.circuit = type("circuit", (), {"name": "fake"})


def records(slow_rise_state, slow_fall_state):
    """Make records for two side states, one slower on the rising and the other on the falling output."""
    found = {}
    for index in range(2):
        for slew in range(len(SLEWS)):
            for load in range(len(LOADS)):
                rise = 0.3 if index == slow_rise_state else 0.1
                fall = 0.4 if index == slow_fall_state else 0.2
                found[(index, slew, load)] = [
                    {"edge": "rise", "outputs": {"Y": ("rise", rise, rise / 2)}, "energy": 1.0 + index},
                    {"edge": "fall", "outputs": {"Y": ("fall", fall, fall / 2)}, "energy": 2.0 + index},
                ]
    return found


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_side_state_in_both_orders(order):
    print(f"char: the slowest side state wins each edge, with states in order {order}")
    job = FakeJob([("A", {"B": False}), ("A", {"B": True})])
    sense, grids, energy = run.worst(records(*order), job, "A", "Y")
    assert sense == "positive_unate"
    assert grids["rise"][(0, 0)] == (0.3, 0.15)
    assert grids["fall"][(0, 0)] == (0.4, 0.2)
    assert energy["rise"][(0, 0)] == 2.0 and energy["fall"][(0, 0)] == 3.0


def xor_records(order):
    """Make records of an XOR's A pair: Y follows A with B low and opposes it with B high."""
    found = {}
    for index, high in enumerate(order):
        rise, fall = (0.3, 0.25) if high else (0.2, 0.15)
        for slew in range(len(SLEWS)):
            for load in range(len(LOADS)):
                first, second = ("fall", "rise") if high else ("rise", "fall")
                found[(index, slew, load)] = [
                    {"edge": "rise", "outputs": {"Y": (first, rise if first == "rise" else fall, 0.1)}, "energy": 1.0},
                    {"edge": "fall", "outputs": {"Y": (second, rise if second == "rise" else fall, 0.1)}, "energy": 1.0},
                ]
    return found


@pytest.mark.parametrize("order", [(False, True), (True, False)])
def test_xor_rail_depends_on_side_input(order):
    print(f"char: an XOR edge takes its starting rail from the side input, B in order {order}")
    job = FakeJob([("A", {"B": high}) for high in order])
    job.inputs = ["A", "B"]
    arcs, energy = run.rail_arcs(xor_records(order), job, "A", "Y")
    found = {(item.related, item.when): (item.sense, item.cell_rise.values[0][0], item.cell_fall.values[0][0])
             for item in arcs}
    for item in arcs:
        print(f"char:   {item.related} -> Y when {item.when}: {item.sense}")
    assert found == {
        ("A", "!B&B_N"): ("positive_unate", 0.2, 0.15), ("A_N", "!B&B_N"): ("negative_unate", 0.2, 0.15),
        ("A", "B&!B_N"): ("negative_unate", 0.3, 0.25), ("A_N", "B&!B_N"): ("positive_unate", 0.3, 0.25)}
    assert energy["rise"][(0, 0)] == 1.0


def test_one_sense_takes_no_condition():
    print("char: where every side state gives the same sense, one arc per rail takes the slowest state")
    job = FakeJob([("A", {"B": False}), ("A", {"B": True})])
    job.inputs = ["A", "B"]
    arcs, _ = run.rail_arcs(records(1, 0), job, "A", "Y")
    assert [(item.related, item.sense, item.when) for item in arcs] == [("A", "positive_unate", ""),
                                                                         ("A_N", "negative_unate", "")]
    assert (arcs[0].cell_rise.values[0][0], arcs[0].cell_fall.values[0][0]) == (0.3, 0.4)


def test_missing_edge_is_refused():
    print("char: an arc without its falling output at some point is refused")
    job = FakeJob([("A", {})])
    found = records(0, 0)
    found = {key: value for key, value in found.items() if key[0] == 0}
    found[(0, 3, 3)] = found[(0, 3, 3)][:1]
    with pytest.raises(CharError, match="both output edges"):
        run.worst(found, job, "A", "Y")


def test_settled_limit(tmp_path):
    print("char: an output 5 % of the swing from its rail has settled, 5.5 % has not")
    circuit = library.make_cell("dcvsl_buf_x1")[0]
    netlist = tmp_path / "buf.spice"
    netlist.write_text(f".subckt dcvsl_buf_x1 {' '.join(circuit.port_names)}\n.ends\n")
    job = run.Job(circuit, netlist, TYP, tmp_path)
    _, runs, columns = job.deck()
    number, (index, slew_index, load_index) = 0, runs[0]
    ramp = SLEWS[slew_index] / run.RAMP_SHARE * 1e-9
    settle = (run.SETTLE_NS + run.SETTLE_NS_PER_PF * LOADS[load_index]) * 1e-9 + run.SETTLE_RAMPS * ramp
    t1 = settle / 4
    t2 = t1 + ramp + settle
    stop = t2 + ramp + settle
    time = numpy.linspace(0, stop, 4001)

    def write(level):
        # A rises at t1 and falls at t2; Y follows with a short lag and settles to `level` of the swing
        vdd = TYP.vdd
        a = numpy.interp(time, [0, t1, t1 + ramp, t2, t2 + ramp, stop], [0, 0, vdd, vdd, 0, 0])
        y = numpy.interp(time, [0, t1 + ramp, t1 + 2 * ramp, t2 + ramp, t2 + 2 * ramp, stop],
                         [level * vdd, level * vdd, vdd, vdd, level * vdd, level * vdd])
        waves = {"v(a)": a, "v(a_n)": vdd - a, "v(y)": y, "v(y_n)": vdd - y}
        data = []
        for column in columns:
            data += [time, waves.get(column, numpy.zeros_like(time))]
        numpy.savetxt(tmp_path / "run0.txt", numpy.column_stack(data))

    write(0.05)
    assert job.timing(number, index, slew_index, load_index, columns)[0]["outputs"]["Y"][0] == "rise"
    write(0.055)
    with pytest.raises(CharError, match="not settled"):
        job.timing(number, index, slew_index, load_index, columns)


def buffer_job(tmp_path, vbn=0.0):
    circuit = library.make_cell("dcvsl_buf_x1")[0]
    netlist = tmp_path / "buf.spice"
    netlist.write_text(f".subckt dcvsl_buf_x1 {' '.join(circuit.port_names)}\n.ends\n")
    return run.Job(circuit, netlist, run.corner("typ", vbn), tmp_path)


@pytest.mark.parametrize("swapped", [False, True])
def test_buffer_rails_with_swapped_edges(tmp_path, swapped):
    print(f"char: the buffer's rails {'with their edges swapped are refused' if swapped else 'in opposite directions pass'}")
    job = buffer_job(tmp_path)
    _, runs, columns = job.deck()
    index, slew_index, load_index = runs[10]
    ramp, t1, t2, stop = run.timeline(slew_index, load_index)
    time = numpy.linspace(0, stop, 4001)
    vdd = TYP.vdd
    a = numpy.interp(time, [0, t1, t1 + ramp, t2, t2 + ramp, stop], [0, 0, vdd, vdd, 0, 0])
    y = numpy.interp(time, [0, t1 + ramp, t1 + 2 * ramp, t2 + ramp, t2 + 2 * ramp, stop], [0, 0, vdd, vdd, 0, 0])
    waves = {"v(a)": vdd - a if swapped else a, "v(a_n)": a if swapped else vdd - a, "v(y)": y, "v(y_n)": vdd - y}
    data = []
    for column in columns:
        data += [time, waves.get(column, numpy.zeros_like(time))]
    numpy.savetxt(tmp_path / "run10.txt", numpy.column_stack(data))
    if swapped:
        with pytest.raises(CharError, match="A and A_N do not switch in opposite directions on the rise edge"):
            job.timing(10, index, slew_index, load_index, columns)
    else:
        result = job.timing(10, index, slew_index, load_index, columns)
        assert [record["outputs"]["Y"][0] for record in result] == ["rise", "fall"]


@pytest.mark.parametrize("value, message", [
    (None, "no VBN value given"),
    ("", "no VBN value given"),
    ("-0.4V", "is not a number of volts"),
    ("minus", "is not a number of volts"),
    ("nan", "is not a finite number"),
    (-0.405, "outside the supported range"),
    (0.005, "outside the supported range"),
])
def test_bad_body_bias(tmp_path, value, message):
    print(f"char: VBN {value!r} is refused")
    with pytest.raises(CharError, match=message):
        run.corner("typ", value)
    with pytest.raises(CharError, match=message):
        buffer_job(tmp_path, value)


def test_body_bias_reaches_the_decks(tmp_path):
    print("char: both ends of the range are taken, and the arcs and leakage decks hold VBN at the given value")
    assert run.corner("slow", "-0.4").vbn == -0.4 and run.corner("typ", "0").vbn == 0.0
    assert [run.label(run.corner(name, vbn)) for name, vbn in (("typ", 0), ("slow", -0.4), ("typ", -0.2))] == [
        "typ", "slow_rbb", "typ_vbnm200mv"]
    job = buffer_job(tmp_path, "-0.4")
    deck, _, _ = job.deck()
    assert "vvbn vbn 0 -0.4" in deck.splitlines() and "VBN -0.4 V" in deck.splitlines()[0]
    assert "vvbn vbn 0 -0.4" in job.leakage_deck(job.states()).splitlines()


def test_missing_and_garbled_inputs(tmp_path):
    print("char: a missing netlist, a netlist without the cell and a garbled ngspice output fail")
    circuit = library.make_cell("dcvsl_buf_x1")[0]
    with pytest.raises(CharError, match="cannot read"):
        run.Job(circuit, tmp_path / "none.spice", TYP, tmp_path)
    other = tmp_path / "other.spice"
    other.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(CharError, match="no .subckt"):
        run.Job(circuit, other, TYP, tmp_path)
    netlist = tmp_path / "buf.spice"
    netlist.write_text(f".subckt dcvsl_buf_x1 {' '.join(circuit.port_names)}\n.ends\n")
    job = run.Job(circuit, netlist, TYP, tmp_path)
    _, runs, columns = job.deck()
    (tmp_path / "run0.txt").write_text("1.0 2.0 garbled\n")
    with pytest.raises(CharError, match="missing or garbled"):
        job.timing(0, *runs[0], columns)
    with pytest.raises(CharError, match="missing or garbled"):
        job.timing(1, *runs[1], columns)


def test_failing_simulation(tmp_path):
    print("char: a netlist that does not simulate fails the run")
    circuit = library.make_cell("dcvsl_buf_x1")[0]
    netlist = tmp_path / "buf.spice"
    netlist.write_text(f".subckt dcvsl_buf_x1 {' '.join(circuit.port_names)}\nxbad A Y nosuchmodel\n.ends\n")
    with pytest.raises(CharError, match="ngspice failed"):
        run.characterise(circuit, netlist, TYP, tmp_path / "run", 1.0)


def lib_command(*args):
    command = [sys.executable, "-m", "icdualrail.cli", "lib", *args]
    print("char: " + " ".join(command[2:]))
    return subprocess.run(command, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("args, message", [
    (("--corner", "nokit"), "unknown corner"),
    (("--corner", "ff"), "unknown corner"),
    (("--corner", "typ", "--vbn=-0.4V"), "is not a number of volts"),
    (("--corner", "typ", "--vbn"), "expected one argument"),
    (("--corner", "typ", "--vbn", "0.2"), "outside the supported range"),
    (("--corner", "typ,slow"), "needs --out FOLDER"),
    (("--corner", "typ,typ", "--out", "lib"), "named twice"),
])
def test_lib_bad_corner(tmp_path, args, message):
    result = lib_command(str(tmp_path), *args)
    assert result.returncode == 2 and result.stdout == ""
    assert message in result.stderr and len(result.stderr.strip().splitlines()) == 1


def test_lib_empty_build(tmp_path):
    result = lib_command(str(tmp_path), "--corner", "typ")
    assert result.returncode == 2 and result.stdout == ""
    assert "no built cell" in result.stderr


def test_lib_writes_nothing_when_a_cell_fails(tmp_path):
    print("char: a cell that fails to simulate leaves no Liberty at all")
    build = tmp_path / "build"
    cells = library.make_cells(["fill_1", "dcvsl_buf_x1"])
    library.write_views(cells, build)

    # break the buffer's schematic so that signoff cannot extract it
    (build / "vbn" / "cdl" / "dcvsl_buf_x1.cdl").write_text("* garbled\n")
    shutil.copytree(Path(__file__).resolve().parent.parent / "signoff", tmp_path / "signoff")
    result = lib_command(str(build), "--corner", "typ", "--config", str(tmp_path / "signoff" / "icdualrail.toml"))
    assert result.returncode == 2
    assert result.stdout == ""


def test_single_rail_inverter(tmp_path):
    print("char: inv_x1 has one negative arc from A and names no complement rail anywhere")
    circuit, netlist = extracted(tmp_path, "inv_x1")
    job = run.Job(circuit, netlist, TYP, tmp_path / "char")
    deck, _, columns = job.deck()
    assert job.paired == set() and "a_n" not in deck and "i(v_a_n)" not in columns
    cell = run.characterise(circuit, netlist, TYP, tmp_path / "char", 11.29)
    assert [(item.related, item.output, item.sense, item.when) for item in cell.arcs] == [
        ("A", "Y", "negative_unate", "")]
    assert [condition for condition, _ in cell.leakage] == ["!A", "A"]
    assert [pin.name for pin in cell.pins] == ["A", "Y"]


@pytest.mark.parametrize("paired, expected", [(None, "A&!A_N&!B&B_N"), ({"A"}, "A&!A_N&!B"), (set(), "A&!B")])
def test_condition_names_only_rails_that_exist(paired, expected):
    print(f"char: the condition of A=1, B=0 with pairs {paired} is {expected}")
    assert run.when({"A": True, "B": False}, ["A", "B"], paired) == expected

"""CPL adder behind a real driver"""

import bisect
import copy
from pathlib import Path

import numpy
import pytest

from icdualrail.char import chain, liberty, run
from icdualrail.char.chain import Edge
from icdualrail.char.liberty import LibertyError
from icdualrail.char.model import Table
from icdualrail.char.run import CharError
from support import extracted

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / "vbn" / "icdr_vbn_typ.lib"

CELL = "cpl_fa_x1"
DRIVER = "inv_x1"

# pending rows of figures that miss the mark, and the figure each names
MISS = "miss:cpl_drive:"
MISSES = {"true_rail_fall": f"{CELL} A -> S fall"}

# input ramp of both drivers (ns, 20 to 80 %) and load on every output of the adder (pF)
SLEW = 0.0966
LOAD = 0.008

# B and CI are held low, so S follows A
SIDE = {"B": False, "CI": False}
OUTPUTS = ("S", "S_N", "CO", "CO_N")
SUPPLIES = {"VBN": "vbn", "VDD": "vdd", "VSS": "vss"}

# each saved vector and its direction on an edge of A: +1 moves with A, -1 against it
DIRECTIONS = {"a_drive": -1, "a": 1, "a_n_drive": 1, "a_n": -1, "s": 1}
SAVED = [f"v({net})" for net in DIRECTIONS]


class DriveError(Exception):
    """A bench, waveform or Liberty that gives no usable figure."""


# interpolation

def bracket(index, value, axis):
    """Return the lower and upper entries of an index around a value, and the share of the way between them."""
    if not index[0] <= value <= index[-1]:
        raise DriveError(f"{axis} {value:g} lies outside the table ({index[0]:g} to {index[-1]:g})")
    if len(index) == 1:
        return 0, 0, 0.0
    upper = min(max(bisect.bisect_right(index, value), 1), len(index) - 1)
    lower = upper - 1
    return lower, upper, (value - index[lower]) / (index[upper] - index[lower])


def bilinear(table, slew, load):
    """Return a table's value at one input slew and load, refusing a point outside its indices."""
    try:
        liberty.check_table(table, "table")
    except LibertyError as error:
        raise DriveError(str(error)) from None
    row, next_row, down = bracket(table.index_1, slew, "slew")
    column, next_column, across = bracket(table.index_2, load, "load")
    values = table.values
    near = values[row][column] + across * (values[row][next_column] - values[row][column])
    far = values[next_row][column] + across * (values[next_row][next_column] - values[next_row][column])
    return near + down * (far - near)


def matching_load(table, slew, delay):
    """Return the load at which a table gives a delay, or None when no load in the table does."""
    low, high = table.index_2[0], table.index_2[-1]
    if not bilinear(table, slew, low) <= delay <= bilinear(table, slew, high):
        return None
    for _ in range(60):
        middle = (low + high) / 2
        if bilinear(table, slew, middle) < delay:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ngspice bench

def timeline():
    """Return the ramp, the lead-in edge, the rising and falling edges of A and the stop time (s)."""
    return run.rested_timeline(run.SLEWS.index(SLEW), run.LOADS.index(LOAD))


def instance(name, cell, netlist, nets):
    """Return one subcircuit line with its ports in the netlist's order."""
    ports = run.subckt_ports(netlist, cell)
    missing = [port for port in ports if port not in nets and port not in SUPPLIES]
    if missing:
        raise DriveError(f"{name} ({cell}): pin {missing[0]} is not connected")
    return f"{name} {' '.join(nets.get(port) or SUPPLIES[port] for port in ports)} {cell}"


def deck(netlists, corner):
    vdd = corner.vdd
    ramp, t0, t1, t2, stop = timeline()
    lines = run.header(corner, netlists[CELL], f"{CELL} driven by {DRIVER}")
    lines.append(f".include {Path(netlists[DRIVER]).resolve()}")
    lines += run.supplies(corner)

    # drive each rail of A through its own inverter
    up, down = run.rested_ramps(vdd, ramp, t0, t1, t2)
    lines += [f"v_a_drive a_drive 0 pwl({down})", f"v_a_n_drive a_n_drive 0 pwl({up})"]
    lines.append(instance("x_drive_a", DRIVER, netlists[DRIVER], {"A": "a_drive", "Y": "a"}))
    lines.append(instance("x_drive_a_n", DRIVER, netlists[DRIVER], {"A": "a_n_drive", "Y": "a_n"}))

    # hold the side pairs
    nets = {"A": "a", "A_N": "a_n"}
    for pin, level in SIDE.items():
        nets[pin], nets[f"{pin}_N"] = pin.lower(), f"{pin.lower()}_n"
        lines += [f"v_{pin.lower()} {pin.lower()} 0 {vdd if level else 0}",
                  f"v_{pin.lower()}_n {pin.lower()}_n 0 {0 if level else vdd}"]

    # place the adder and load its outputs
    nets.update({output: output.lower() for output in OUTPUTS})
    lines.append(instance("x_cell", CELL, netlists[CELL], nets))
    lines += [f"c_{output.lower()} {output.lower()} 0 {LOAD}p" for output in OUTPUTS]

    step = ramp * run.STEP_SHARE
    control = [".control", "save " + " ".join(SAVED), f"tran {step / 2:.6g} {stop!r} 0 {step:.6g}",
               "wrdata waves.txt " + " ".join(SAVED), "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_waves(path):
    """Return the time and every saved vector, refusing a missing, garbled or short file."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DriveError(f"ngspice output {Path(path).name} is missing or garbled: {error}") from None
    if data.shape[1] != 2 * len(SAVED) or data.shape[0] < 10 or not numpy.isfinite(data).all():
        raise DriveError(f"ngspice output {Path(path).name} is garbled: {data.shape[1]} columns, "
                         f"{2 * len(SAVED)} expected")
    time, stop = data[:, 0], timeline()[4]
    if time[-1] < stop * (1 - 1e-6):
        raise DriveError(f"ngspice output {Path(path).name} stops at {time[-1]:.4g} s, before {stop:.4g} s")
    return time, {vector: data[:, 2 * column + 1] for column, vector in enumerate(SAVED)}


def measure(time, wave, vdd):
    """Return {edge of A: figures in ns}: the slews of both pins, the adder's delay and each driver's own."""
    _, _, t1, t2, stop = timeline()
    figures = {}
    for edge, start, end in (("rise", t1, t2), ("fall", t2, stop)):
        window = (time >= start - 1e-15) & (time <= end + 1e-15)

        # check that every vector settles and moves the right way
        for net, direction in DIRECTIONS.items():
            values = wave[f"v({net})"]
            before, after = numpy.interp(start, time, values), numpy.interp(end, time, values)
            rises = (edge == "rise") == (direction > 0)
            settled = all(min(level, vdd - level) <= run.SETTLED * vdd + 1e-9 for level in (before, after))
            if not settled or (after - before if rises else before - after) < vdd / 2:
                raise DriveError(f"ngspice: {net} does not {'rise' if rises else 'fall'} from rail to rail on the "
                                 f"{edge} edge of A ({before:.3f} V to {after:.3f} V)")

        def at(net, share):
            rises = (edge == "rise") == (DIRECTIONS[net] > 0)
            try:
                return run.cross(time[window], wave[f"v({net})"][window], share * vdd, rises) * 1e9
            except CharError as error:
                raise DriveError(f"ngspice: {net} on the {edge} edge of A: {error}") from None

        figures[edge] = {
            "slew A": abs(at("a", run.SLEW_HIGH) - at("a", run.SLEW_LOW)),
            "slew A_N": abs(at("a_n", run.SLEW_HIGH) - at("a_n", run.SLEW_LOW)),
            "A to S": at("s", run.DELAY) - at("a", run.DELAY),
            "A_N to S": at("s", run.DELAY) - at("a_n", run.DELAY),
            "path": at("s", run.DELAY) - at("a_drive", run.DELAY),
            "driver A": at("a", run.DELAY) - at("a_drive", run.DELAY),
            "driver A_N": at("a_n", run.DELAY) - at("a_n_drive", run.DELAY),
        }
    return figures


# Liberty

def read_library(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DriveError(f"cannot read the Liberty {path}: {error.strerror}") from None
    try:
        return liberty.read(text)
    except LibertyError as error:
        raise DriveError(f"{path}: {error}") from None


def find_cell(library, name):
    if name not in library.cells:
        raise DriveError(f"the Liberty has no cell {name}")
    return library.cells[name]


def find_arc(cell, related, output, sense, side=None):
    """Return the one arc of a pin pair that holds in a side state, with the sense that state gives."""
    conditions = {""} | ({run.when(side, list(side))} if side else set())
    found = [arc for arc in cell.arcs if (arc.related, arc.output) == (related, output) and arc.when in conditions]
    where = f"{cell.name} {related} -> {output}" + (f" when {run.when(side, list(side))}" if side else "")
    if len(found) != 1:
        raise DriveError(f"the Liberty has {len(found)} arcs {where}, not 1")
    if found[0].sense != sense:
        raise DriveError(f"the Liberty's arc {where} is {found[0].sense}, not {sense}")
    return found[0]


def find_capacitance(cell, name):
    for pin in cell.pins:
        if pin.name == name and pin.direction == "input" and pin.capacitance > 0:
            return pin
    raise DriveError(f"the Liberty has no input pin {cell.name}/{name} with a capacitance")


def predict(library, figures):
    """Return the Liberty's delays beside the measured ones as chain Edges, the adder's pins A and A_N,
    and the driver's arc."""
    adder, driver = find_cell(library, CELL), find_cell(library, DRIVER)
    adder_arc = find_arc(adder, "A", "S", "positive_unate", SIDE)
    complement_arc = find_arc(adder, "A_N", "S", "negative_unate", SIDE)
    driver_arc = find_arc(driver, "A", "Y", "negative_unate")
    pins = {name: find_capacitance(adder, name) for name in ("A", "A_N")}
    loads = {name: pin.capacitance for name, pin in pins.items()}
    edges = []
    for edge, measured in figures.items():
        other = "fall" if edge == "rise" else "rise"
        delay = bilinear(getattr(adder_arc, f"cell_{edge}"), measured["slew A"], LOAD)
        edges.append(Edge(f"{CELL} A -> S", edge, edge, measured["A to S"], delay))

        # the output edge follows the rail of the pair that arrives later, as STA takes it
        if measured["driver A"] >= measured["driver A_N"]:
            later = ("A", adder_arc, measured["slew A"], measured["A to S"])
        else:
            later = ("A_N", complement_arc, measured["slew A_N"], measured["A_N to S"])
        name, arc, slew, spice = later
        delay = bilinear(getattr(arc, f"cell_{edge}"), slew, LOAD)
        edges.append(Edge(f"{CELL} later {name} -> S", edge, edge, spice, delay))
        for pin, output in (("A", edge), ("A_N", other)):
            delay = bilinear(getattr(driver_arc, f"cell_{output}"), SLEW, loads[pin])
            edges.append(Edge(f"{DRIVER} -> {pin}", output, edge, measured[f"driver {pin}"], delay))

        # Time the whole path as STA does, through both rails. The output follows whichever rail arrives
        # last, and the two drivers do not move their rails together.
        arrivals = []
        for pin, arc, output in (("A", adder_arc, edge), ("A_N", complement_arc, other)):
            arrival = bilinear(getattr(driver_arc, f"cell_{output}"), SLEW, loads[pin])
            slew = bilinear(getattr(driver_arc, f"{output}_transition"), SLEW, loads[pin])
            arrivals.append(arrival + bilinear(getattr(arc, f"cell_{edge}"), slew, LOAD))
        edges.append(Edge(f"{DRIVER} + {CELL} to S", edge, edge, measured["path"], max(arrivals)))
    return edges, pins, driver_arc


def listed_misses():
    """Return the figures that the pending list holds as misses, as 'CELL A -> S fall'."""
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    found = [row.split()[0][len(MISS):] for row in rows if row.startswith(MISS)]
    return {MISSES[key] for key in found if key in MISSES}


# fixtures

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drive")
    netlists = {name: extracted(folder / name, name)[1] for name in (DRIVER, CELL)}
    corner = run.corner("typ", 0.0)
    print(f"drive: ngspice on {CELL} with both rails of A behind {DRIVER}")
    run.run_ngspice(folder / "ngspice", deck(netlists, corner), CELL)
    return folder / "ngspice" / "waves.txt", corner


@pytest.fixture(scope="module")
def library():
    print(f"drive: reading {TYPICAL.relative_to(ROOT)}")
    return read_library(TYPICAL)


# the comparison

def test_liberty_against_a_real_driver(bench, library):
    path, corner = bench
    figures = measure(*read_waves(path), corner.vdd)
    edges, pins, driver_arc = predict(library, figures)

    for pin in pins.values():
        print(f"drive: Liberty capacitance of {CELL}/{pin.name} {pin.capacitance * 1e3:.3f} fF "
              f"(rise {pin.rise_capacitance * 1e3:.3f} fF, fall {pin.fall_capacitance * 1e3:.3f} fF)")
    print(f"drive: {'edge of A':9} {'slew A':>9} {'slew A_N':>9} {'A_N to S':>9}")
    for edge, measured in figures.items():
        print(f"drive: {edge:9} {measured['slew A'] * 1e3:6.1f} ps {measured['slew A_N'] * 1e3:6.1f} ps "
              f"{measured['A_N to S'] * 1e3:6.1f} ps")
    print(f"drive: {'arc':24} {'edge':5} {'of A':5} {'ngspice':>9} {'Liberty':>9} {'error':>8} {'load to match':>14}")
    for edge in edges:
        match = ""
        if edge.pin.startswith(f"{DRIVER} -> "):
            load = matching_load(getattr(driver_arc, f"cell_{edge.edge}"), SLEW, edge.spice)
            match = f"{load * 1e3:11.2f} fF" if load is not None else f"{'-':>14}"
        print(f"drive: {edge.pin:24} {edge.edge:5} {edge.cause:5} {edge.spice * 1e3:6.1f} ps {edge.sta * 1e3:6.1f} ps "
              f"{edge.error * 100:+7.1f} % {match}")

    worst, failing = chain.judge(edges)
    print(f"drive: worst figure {worst.pin} {worst.edge}, {worst.error * 100:+.1f} %")

    # the arc from A alone, while A_N arrives later, is kept as a listed miss that must still fail
    missed = [edge for edge in failing if f"{edge.pin} {edge.edge}" in listed_misses()]
    for edge in missed:
        print(f"drive: {edge.pin} {edge.edge} ({edge.error * 100:+.1f} %) is a listed miss")
    assert len(missed) == len(listed_misses()), "a listed miss passes now; drop its row"
    failing = [edge for edge in failing if edge not in missed]
    assert not failing, "the Liberty is optimistic beyond the limit on " + ", ".join(
        f"{edge.pin} {edge.edge} ({edge.error * 100:+.1f} %)" for edge in failing)


# interpolation

# values of a plane with a cross term, which bilinear interpolation reproduces exactly
SLEWS = [0.02, 0.1, 0.4]
LOADS = [0.001, 0.005, 0.02, 0.1]


def plane(slew, load):
    return 0.01 + 0.5 * slew + 3.0 * load + 40.0 * slew * load


def test_interpolation_on_each_axis():
    print("drive: a 3 x 4 table and its transpose give the plane's value with the arguments in either order")
    table = Table(SLEWS, LOADS, [[plane(slew, load) for load in LOADS] for slew in SLEWS])
    transposed = Table(LOADS, SLEWS, [[plane(slew, load) for slew in SLEWS] for load in LOADS])
    for slew, load in ((0.05, 0.012), (0.4, 0.001), (0.02, 0.1), (0.1, 0.005)):
        assert bilinear(table, slew, load) == pytest.approx(plane(slew, load), rel=1e-12)
        assert bilinear(transposed, load, slew) == pytest.approx(plane(slew, load), rel=1e-12)

    print("drive: the same point with its arguments swapped lies outside the table")
    with pytest.raises(DriveError, match="slew 0.012 lies outside the table"):
        bilinear(table, 0.012, 0.05)


@pytest.mark.parametrize("slew, load, message", [
    (0.5, 0.01, "slew 0.5 lies outside the table"),
    (0.01, 0.01, "slew 0.01 lies outside the table"),
    (0.1, 0.2, "load 0.2 lies outside the table"),
])
def test_interpolation_refuses_a_point_outside(slew, load, message):
    print(f"drive: no extrapolation to slew {slew} ns, load {load} pF")
    table = Table(SLEWS, LOADS, [[plane(slew, load) for load in LOADS] for slew in SLEWS])
    with pytest.raises(DriveError, match=message):
        bilinear(table, slew, load)


def test_interpolation_refuses_a_garbled_table():
    print("drive: a table whose index does not increase is refused")
    table = Table(list(reversed(SLEWS)), LOADS, [[plane(slew, load) for load in LOADS] for slew in SLEWS])
    with pytest.raises(DriveError, match="index_1 does not increase"):
        bilinear(table, 0.1, 0.01)


# missing and garbled figures

def flat_sum(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    for row in rows:
        row[2 * SAVED.index("v(s)") + 1] = "0"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


@pytest.mark.parametrize("change, message", [
    (lambda path: path.unlink(), "missing or garbled"),
    (lambda path: path.write_text(path.read_text().replace("e", "#", 40)), "missing or garbled"),
    (lambda path: path.write_text("\n".join(" ".join(line.split()[:-2]) for line in path.read_text().splitlines())),
     "garbled"),
    (lambda path: path.write_text("\n".join(path.read_text().splitlines()[:200]) + "\n"), "stops at"),
    (flat_sum, "s does not rise"),
])
def test_damaged_waves_are_refused(bench, tmp_path, change, message):
    print(f"drive: a damaged ngspice output is refused ({message})")
    source, corner = bench
    path = tmp_path / "waves.txt"
    path.write_text(source.read_text())
    assert measure(*read_waves(path), corner.vdd)
    change(path)
    with pytest.raises(DriveError, match=message):
        measure(*read_waves(path), corner.vdd)


def without_arc(library, cell, related, output):
    library.cells[cell].arcs = [arc for arc in library.cells[cell].arcs
                                if (arc.related, arc.output) != (related, output)]


def without_pin(library, cell, name):
    library.cells[cell].pins = [pin for pin in library.cells[cell].pins if pin.name != name]


@pytest.mark.parametrize("change, message", [
    (lambda library: library.cells.pop(CELL), f"no cell {CELL}"),
    (lambda library: library.cells.pop(DRIVER), f"no cell {DRIVER}"),
    (lambda library: without_arc(library, CELL, "A", "S"), f"0 arcs {CELL} A -> S when !B&B_N&!CI&CI_N"),
    (lambda library: without_arc(library, CELL, "A_N", "S"), f"0 arcs {CELL} A_N -> S when !B&B_N&!CI&CI_N"),
    (lambda library: without_arc(library, DRIVER, "A", "Y"), f"0 arcs {DRIVER} A -> Y"),
    (lambda library: without_pin(library, CELL, "A_N"), f"no input pin {CELL}/A_N"),
])
def test_liberty_gaps_are_refused(library, change, message):
    print(f"drive: a Liberty with a gap is refused ({message})")
    figures = {edge: {"slew A": 0.1, "slew A_N": 0.1, "A to S": 0.1, "A_N to S": 0.1, "path": 0.2,
                      "driver A": 0.05, "driver A_N": 0.05} for edge in ("rise", "fall")}
    assert predict(library, figures)
    damaged = copy.deepcopy(library)
    change(damaged)
    with pytest.raises(DriveError, match=message):
        predict(damaged, figures)


def test_unreadable_liberty_is_refused(tmp_path):
    print("drive: a Liberty cut short, and one that is missing, are refused")
    path = tmp_path / "short.lib"
    text = TYPICAL.read_text()
    path.write_text(text[:text.index("\n", 20000) + 1])
    with pytest.raises(DriveError, match="short.lib: unbalanced braces"):
        read_library(path)
    with pytest.raises(DriveError, match="cannot read the Liberty"):
        read_library(tmp_path / "none.lib")

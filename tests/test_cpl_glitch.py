"""CPL output glitches"""

import itertools
import os
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

import numpy
import pytest

from icdualrail.char import run
from icdualrail.circuits import cpl
from support import extracted

CELLS = ("cpl_fa_x1", "cpl_fa_nokeeper_x1")
CORNERS = (("typ", 0.0), ("slow", -0.4))
OUTPUTS = ("S", "S_N", "CO", "CO_N")
RAILS = [rail for pin in cpl.INPUTS for rail in (pin, f"{pin}_N")]
SAVED = [f"v({net.lower()})" for net in RAILS + list(OUTPUTS)]

# input slew (ns, 20 to 80 %), load on every output (pF), and the cell's characterisation rest
SLEW = run.SLEWS[1]
LOAD = run.LOADS[2]
RAMP = SLEW / run.RAMP_SHARE * 1e-9
REST = run.PASS_REST_NS * 1e-9
LEAD = 1e-9

# Step finely from just before each edge until 2 ns after its ramp, and freely for the rest of the
# step. A glitch of the rejected carry lasted up to 1.47 ns, and the figures of the walk on both
# cells agree within 0.01 % of the swing with those of a run stepped finely throughout.
STEP = run.STEP_SHARE * RAMP
WINDOW = 2e-9

# share of the swing by which an output that holds may leave its rail
HOLD = 0.10


class GlitchError(Exception):
    """A waveform or ngspice output that cannot be judged."""


def walk(start=(False, False, False)):
    """Return a closed walk of input states (A, B, CI) that takes each single-pair transition once."""
    pending = {state: [state[:bit] + (not state[bit],) + state[bit + 1:] for bit in range(len(state))]
               for state in itertools.product((False, True), repeat=len(start))}
    stack, circuit = [start], []
    while stack:
        if pending[stack[-1]]:
            stack.append(pending[stack[-1]].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def schedule():
    """Return the input states in order, the start of each edge and the stop time (s).

    The walk is entered by a lead-in edge from the state before its last one, so that every judged
    edge follows a real edge and rest. The pass-device highs at the DC operating point sit well
    above those after any rest.
    """
    states = walk()
    states = [states[-2]] + states
    edges = [LEAD + number * (RAMP + REST) for number in range(len(states) - 1)]
    return states, edges, edges[-1] + RAMP + REST


def code(state):
    return "".join(str(int(value)) for value in state)


def expected(state):
    total = sum(state)
    return {"S": total % 2 == 1, "S_N": total % 2 == 0, "CO": total >= 2, "CO_N": total < 2}


def pwl(vdd, levels, edges):
    points = [(0.0, levels[0])]
    for before, after, start in zip(levels, levels[1:], edges):
        points += [(start, before), (start + RAMP, after)]
    return " ".join(f"{time!r} {vdd if level else 0}" for time, level in points)


def control(edges, stop):
    """Return the control block, with fine steps in a window at each edge and free steps between."""
    keep = ["delete all", "save " + " ".join(SAVED + ["v(elapsed)"])]
    lead = 2 * STEP
    lines = [".control"] + keep
    lines += ["set nostepsizelimit", f"stop when v(elapsed) > {edges[0] - lead!r}", f"tran {STEP:.6g} {stop!r}"]
    for start, following in zip(edges, edges[1:] + [None]):
        lines += keep + ["unset nostepsizelimit", f"stop when v(elapsed) > {start + RAMP + WINDOW!r}", "resume"]
        lines += keep + ["set nostepsizelimit"]
        if following:
            lines.append(f"stop when v(elapsed) > {following - lead!r}")
        lines.append("resume")
    return lines + ["wrdata waves.txt " + " ".join(SAVED), "quit", ".endc", ".end"]


def deck(cell, netlist, corner):
    vdd = corner.vdd
    states, edges, stop = schedule()
    lines = run.header(corner, netlist, f"{cell} glitch walk")
    lines.append(f"xdut {' '.join(port.lower() for port in run.subckt_ports(netlist, cell))} {cell}")
    lines += run.supplies(corner)

    # drive both rails of every pair through the walk
    for bit, pin in enumerate(cpl.INPUTS):
        true = [state[bit] for state in states]
        lines.append(f"v_{pin.lower()} {pin.lower()} 0 pwl({pwl(vdd, true, edges)})")
        lines.append(f"v_{pin.lower()}_n {pin.lower()}_n 0 pwl({pwl(vdd, [not level for level in true], edges)})")

    # load the outputs and follow time for the step windows
    lines += [f"c_{output.lower()} {output.lower()} 0 {LOAD}p" for output in OUTPUTS]
    lines.append("b_elapsed elapsed 0 v=time")
    return "\n".join(lines + control(edges, stop)) + "\n"


def simulate(cell, netlist, corner, folder):
    print(f"glitch: ngspice on {cell} at {corner.name}, VBN {corner.vbn:g} V", flush=True)
    run.run_ngspice(folder, deck(cell, netlist, corner), cell)
    return folder / "waves.txt"


def read_waves(path, corner):
    """Return the time and every saved vector, refusing a missing, garbled or short file."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise GlitchError(f"ngspice output {path} is missing or garbled: {error}") from None
    if data.shape[1] != 2 * len(SAVED) or data.shape[0] < 10 or not numpy.isfinite(data).all():
        raise GlitchError(f"ngspice output {path} is garbled: {data.shape[0]} rows of {data.shape[1]} columns, "
                          f"{2 * len(SAVED)} columns expected")
    time = data[:, 0]
    states, edges, stop = schedule()
    if numpy.any(numpy.diff(time) <= 0) or time[-1] < stop * (1 - 1e-6):
        raise GlitchError(f"ngspice output {path} is garbled: its time does not rise steadily to {stop:.4g} s")
    wave = {vector: data[:, 2 * column + 1] for column, vector in enumerate(SAVED)}

    # check that the rails followed the walk
    for state, end in zip(states[1:], edges[1:] + [stop]):
        for bit, pin in enumerate(cpl.INPUTS):
            for rail, level in ((pin, state[bit]), (f"{pin}_N", not state[bit])):
                value = numpy.interp(end, time, wave[f"v({rail.lower()})"])
                if abs(value - (corner.vdd if level else 0.0)) > 1e-3:
                    raise GlitchError(f"ngspice output {path} is garbled: {rail} is {value:.3f} V at "
                                      f"{end * 1e9:.3f} ns in state {code(state)}")
    return time, wave


def judge(time, values, vdd, start, end, before, after):
    """Return a figure of one output over one step as a share of the swing, and its fault or None.

    The figure of an output that holds is its largest excursion from its rail. An output that
    changes must cross its midpoint exactly once and end within HOLD of its new rail, and its figure
    is its largest reversal, the distance it falls back from the furthest point it has reached.
    """
    inside = (time > start) & (time < end)
    share = numpy.concatenate(([numpy.interp(start, time, values)], values[inside],
                               [numpy.interp(end, time, values)])) / vdd
    if before == after:
        excursion = float(numpy.max(numpy.abs(share - (1.0 if after else 0.0))))
        if excursion > HOLD:
            return excursion, f"leaves its {'high' if after else 'low'} rail by {excursion * 100:.1f} %"
        return excursion, None

    # count the midpoint crossings, a sample exactly on the midpoint taking neither side
    sides = numpy.sign(share - 0.5)
    sides = sides[sides != 0]
    crossings = int(numpy.count_nonzero(numpy.diff(sides)))
    toward = share if after else -share
    reversal = float(numpy.max(numpy.maximum.accumulate(toward) - toward))
    if crossings != 1:
        return reversal, f"crosses its midpoint {crossings} times"
    settled = abs(share[-1] - (1.0 if after else 0.0))
    if settled > HOLD:
        return reversal, f"ends {settled * 100:.1f} % from its new rail"
    return reversal, None


def judge_walk(time, wave, vdd):
    """Return the worst figure of each output as it holds and as it changes, and every fault found."""
    states, edges, stop = schedule()
    worst = {(output, kind): (None, "") for output in OUTPUTS for kind in ("holds", "changes")}
    faults = []
    for before, after, start, end in zip(states[1:], states[2:], edges[1:], edges[2:] + [stop]):
        moved = cpl.INPUTS[[old != new for old, new in zip(before, after)].index(True)]
        transition = f"{code(before)} -> {code(after)}, {moved} {'rises' if after > before else 'falls'}"
        old, new = expected(before), expected(after)
        for output in OUTPUTS:
            figure, fault = judge(time, wave[f"v({output.lower()})"], vdd, start, end, old[output], new[output])
            key = (output, "holds" if old[output] == new[output] else "changes")
            if worst[key][0] is None or figure > worst[key][0]:
                worst[key] = (figure, transition)
            if fault:
                faults.append(f"{output} {fault} ({transition})")
    return worst, faults


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    """Extract both cells, then run every cell and corner side by side; return the output paths."""
    folder = tmp_path_factory.mktemp("glitch")
    runs = [(cell, run.corner(*pair)) for cell in CELLS for pair in CORNERS]
    workers = max(1, min(len(os.sched_getaffinity(0)), len(runs)))

    # extract in processes, because the layout search holds the interpreter
    print(f"glitch: extracting {', '.join(CELLS)} on {min(workers, len(CELLS))} workers", flush=True)
    with ProcessPoolExecutor(min(workers, len(CELLS))) as pool:
        built = pool.map(extracted, [folder / cell for cell in CELLS], CELLS)
        netlists = {cell: netlist for cell, (_, netlist) in zip(CELLS, built)}

    # run each cell and corner in its own folder
    def one(item):
        cell, corner = item
        return simulate(cell, netlists[cell], corner, folder / "ngspice" / f"{cell}_{run.label(corner)}")

    print(f"glitch: {len(runs)} ngspice runs on {workers} workers", flush=True)
    with ThreadPoolExecutor(workers) as pool:
        paths = list(pool.map(one, runs))
    return {(cell, corner.name, corner.vbn): path for (cell, corner), path in zip(runs, paths)}


def test_walk_takes_every_transition_once():
    states = walk()
    transitions = list(zip(states, states[1:]))
    print(f"glitch: a walk of {len(transitions)} transitions from {code(states[0])}")
    assert states[0] == states[-1]
    assert len(transitions) == len(set(transitions)) == 24
    assert all(sum(old != new for old, new in zip(*pair)) == 1 for pair in transitions)


def planted(level, dip):
    """Return a 1 V waveform that holds at level and strays by dip in a 0.1 ns pulse at 5 ns."""
    time = numpy.linspace(0.0, 10e-9, 1001)
    pulse = numpy.clip(1.0 - numpy.abs(time - 5e-9) / 0.05e-9, 0.0, 1.0)
    return time, level + (dip if level < 0.5 else -dip) * pulse


@pytest.mark.parametrize("level", [0.0, 1.0])
def test_judge_on_planted_glitches(level):
    print(f"glitch: glitches of 11 and 9 % planted on a {'high' if level else 'low'} output")
    time, values = planted(level, 0.11)
    _, fault = judge(time, values, 1.0, 0.0, 10e-9, bool(level), bool(level))
    assert fault == f"leaves its {'high' if level else 'low'} rail by 11.0 %"
    time, values = planted(level, 0.09)
    excursion, fault = judge(time, values, 1.0, 0.0, 10e-9, bool(level), bool(level))
    assert fault is None
    assert excursion == pytest.approx(0.09)


def test_judge_on_planted_edges():
    print("glitch: a clean rising edge passes and one that falls back through its midpoint fails")
    time = numpy.linspace(0.0, 10e-9, 1001)
    rising = numpy.clip((time - 2e-9) / 0.2e-9, 0.0, 1.0)
    assert judge(time, rising, 1.0, 0.0, 10e-9, False, True) == (0.0, None)
    bounce = rising - 0.7 * numpy.clip(1.0 - numpy.abs(time - 5e-9) / 0.2e-9, 0.0, 1.0)
    reversal, fault = judge(time, bounce, 1.0, 0.0, 10e-9, False, True)
    assert fault == "crosses its midpoint 3 times"
    assert reversal == pytest.approx(0.7)


def test_missing_and_garbled_output(tmp_path):
    print("glitch: a missing and a garbled ngspice output each fail")
    corner = run.corner("typ", 0.0)
    with pytest.raises(GlitchError, match="missing or garbled"):
        read_waves(tmp_path / "waves.txt", corner)
    (tmp_path / "waves.txt").write_text("0.0 1.2 0.0\n" * 20)
    with pytest.raises(GlitchError, match="garbled: 20 rows of 3 columns"):
        read_waves(tmp_path / "waves.txt", corner)


@pytest.mark.parametrize("corner_name, vbn", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_no_output_glitches(waves, cell, corner_name, vbn):
    corner = run.corner(corner_name, vbn)
    time, wave = read_waves(waves[(cell, corner.name, corner.vbn)], corner)
    worst, faults = judge_walk(time, wave, corner.vdd)

    # print the worst figure of each output
    print(f"glitch: {cell} at {corner_name}, VBN {vbn:g} V, worst excursion while held and reversal while changing")
    for output in OUTPUTS:
        columns = []
        for kind in ("holds", "changes"):
            figure, transition = worst[(output, kind)]
            columns.append("never" if figure is None else
                         f"{figure * 100:5.2f} % ({figure * corner.vdd * 1e3:5.1f} mV) on {transition}")
        print(f"glitch:   {output:4} held {columns[0]:44} changing {columns[1]}")
    assert not faults, f"{cell} at {corner_name}, VBN {vbn:g} V: " + "; ".join(faults)

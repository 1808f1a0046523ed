"""DCVSL sizing sweep"""

import csv
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from icdualrail import library
from icdualrail import template as templates
from icdualrail.char import chain as chains
from icdualrail.char import run
from icdualrail.char.chain import Chain, ChainError, Stage, SwitchError
from icdualrail.char.run import CharError
from icdualrail.circuits import dcvsl
from icdualrail.circuits.dcvsl import Dcvsl, DcvslError, Sizing
from icdualrail.commandline import Parser

# sweep grid (um): each tree NMOS, each cross-coupled PMOS, output inverters as (nmos, pmos)
TREES = (0.6, 0.9, 1.2, 1.8, 2.4)
LOADS = (0.4, 0.6, 0.8, 1.2)
INVERTERS = (None, (0.6, 0.9), (1.0, 1.5))

# switching pair of each cell and the side states it is timed in; the slowest side state counts
CELLS = {
    "dcvsl_buf_x1": ("A", [{}]),
    "dcvsl_maj3_x1": ("C", [{"A": 1, "B": 0}, {"A": 0, "B": 1}]),
}

# chain of equal stages; the delay per stage is taken between the outputs of these two
STAGES = 4
FIRST, LAST = 1, 3

MAX_JOBS = 4

# a point is usable only where every library cell of its drive builds in both libraries and every
# case of it settles at this corner and body bias, the weakest trees against their loads, at the
# smallest and largest slew and load of the Liberty grid
WORST_CORNER = ("slow", -0.4)

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "vbn" / "icdr_vbn_typ.lib"

# signoff configuration of one cell's extraction, with the corners of the library
EXTRACT = """kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125

[[cell]]
name = "{name}"
layout = "{name}.gds"
schematic = "{name}.cdl"
row = false
"""

OUTPUTS = chains.OUTPUTS
EDGES = tuple(chains.EDGES)


class SizingError(Exception):
    """A point of the sweep that cannot be measured, or a command line that cannot be run."""


# the grid

def grid(trees=TREES, loads=LOADS, inverters=INVERTERS):
    """Return every point of the grid as a Sizing, in a fixed order."""
    points = []
    for tree in trees:
        for load in loads:
            for pair in inverters:
                nmos, pmos = pair or (0.0, 0.0)
                points.append(Sizing(tree, load, nmos, pmos))
    return points


def doubled(sizing):
    """Return the drive-2 point of a drive-1 point: every width doubled."""
    return Sizing(*(round(2 * value, 6) for value in (sizing.tree, sizing.load, sizing.inverter_nmos,
                                                       sizing.inverter_pmos)))


def um(value):
    """Return a width as text with at least one decimal: 1.0, 1.25."""
    text = f"{value:g}"
    return text if "." in text else f"{text}.0"


def inverter_text(sizing):
    return f"{um(sizing.inverter_nmos)}/{um(sizing.inverter_pmos)}" if sizing.inverters else "none"


def label(sizing):
    return f"tree {um(sizing.tree)} load {um(sizing.load)} inverters {inverter_text(sizing)}"


def folder_name(sizing):
    inverters = f"inverters{um(sizing.inverter_nmos)}_{um(sizing.inverter_pmos)}" if sizing.inverters else "none"
    return f"tree{um(sizing.tree)}_load{um(sizing.load)}_{inverters}"


def one_finger(sizing, body="vbn"):
    """Return whether every device of a sizing fits its zone of the template as one finger."""
    template = templates.build(body)
    nmos_limit = round(template.y_nmos_high - template.y_nmos_low, 6)
    pmos_limit = round(template.y_pmos_high - template.y_pmos_low, 6)
    widths = [(sizing.tree, nmos_limit), (sizing.load, pmos_limit)]
    if sizing.inverters:
        widths += [(sizing.inverter_nmos, nmos_limit), (sizing.inverter_pmos, pmos_limit)]
    return all(dcvsl.fingers(width, limit)[0] == 1 for width, limit in widths)


# measurements of one chain

class SupplyChain(Chain):
    """A chain whose run also saves the current of the VDD source."""

    def columns(self):
        """Return the vectors of the wave file: the chain's own, then the supply current."""
        saved = ["v(in)", "v(in_n)"] + [f"v({net})" for index in range(len(self.stages))
                                        for net in self.outputs(index).values()]
        return saved + ["i(vvdd)"]

    def deck(self, library):
        text, saved = super().deck(library)
        if saved + ["i(vvdd)"] != self.columns():
            raise ChainError(f"the chain deck saves {' '.join(saved)}, not the vectors of a chain without late rails")
        lines = text.splitlines()

        # append the supply current to the save and wrdata lines
        for prefix in ("save ", "wrdata waves.txt "):
            found = [index for index, line in enumerate(lines) if line == prefix + " ".join(saved)]
            if len(found) != 1:
                raise ChainError(f"the chain deck has {len(found)} '{prefix.strip()}' lines, not one")
            lines[found[0]] += " i(vvdd)"
        return "\n".join(lines) + "\n", saved + ["i(vvdd)"]

    def measure(self, folder, library):
        """Run ngspice in its own folder; return the delays of every stage output and the energy of each input edge."""
        folder, _ = self.simulate(folder, library)
        return self.read(folder / "waves.txt")

    def read(self, path):
        """Return the delays {(pin, edge): (ns, cause)} and the energy per stage {input edge: fJ} of one run."""
        time_points, wave = chains.load_waves(path, self.columns())
        nets = {f"v({net})": f"{self.name(index)}/{output}" for index in range(len(self.stages))
                for output, net in self.outputs(index).items()}
        delays = chains.output_delays(time_points, wave, nets, self.corner.vdd)
        last = [f"{self.name(len(self.stages) - 1)}/{output}" for output in OUTPUTS]
        return delays, supply_energy(time_points, wave["i(vvdd)"], self.corner.vdd, delays, last, len(self.stages))


def supply_energy(time_points, current, vdd, delays, last, stages):
    """Return the energy from VDD per stage on each input edge (fJ).

    The leakage at both settled ends of the half and C V^2 of the rising load on the last stage
    are taken off, as the characteriser does.
    """
    _, t1, t2, stop = chains.timeline()
    energy = {}
    for cause, start, end in (("rise", t1, t2), ("fall", t2, stop)):
        window = (time_points >= start - 1e-15) & (time_points <= end + 1e-15)
        if window.sum() < 10:
            raise ChainError(f"the supply current has {window.sum()} points on the {cause} edge of the input")
        supply = -numpy.trapezoid(current[window], time_points[window]) * vdd
        leak = -vdd * 0.5 * (numpy.interp(start, time_points, current) + numpy.interp(end, time_points, current))
        leak *= end - start

        # take off the load of each last output that rises on this edge
        rising = [pin for pin in last if delays.get((pin, "rise"), (None, None))[1] == cause]
        if len(rising) != 1:
            raise ChainError(f"{len(rising)} outputs of the last stage rise on the {cause} edge of the input, not one")
        value = (supply - leak - chains.LOAD * 1e-12 * vdd ** 2) / stages * 1e15
        if not math.isfinite(value) or value <= 0:
            raise ChainError(f"the energy of the {cause} edge of the input is {value:g} fJ a stage")
        energy[cause] = value
    return energy


def stage_delays(delays, stages=STAGES):
    """Return the delay per stage {(output, edge): ns} as (t(last) - t(first)) / (last - first) at 50 %."""
    expected = {(f"u{index}/{output}", edge) for index in range(1, stages + 1) for output in OUTPUTS for edge in EDGES}
    missing = sorted(expected - set(delays))
    if missing:
        raise ChainError(f"the chain has no {missing[0][1]} edge of {missing[0][0]}")
    result = {}
    for output in OUTPUTS:
        for edge in EDGES:
            first, first_cause = delays[(f"u{FIRST}/{output}", edge)]
            last, last_cause = delays[(f"u{LAST}/{output}", edge)]
            if first_cause != last_cause:
                raise ChainError(f"{output} {edge} follows the {first_cause} input edge at u{FIRST} "
                                 f"and the {last_cause} edge at u{LAST}")
            value = (last - first) / (LAST - FIRST)
            if not math.isfinite(value) or value <= 0:
                raise ChainError(f"{output} {edge} takes {value * 1e3:.1f} ps a stage")
            result[(output, edge)] = value
    return result


def worst(per_stage):
    """Return (delay, (output, edge)) of the slowest output edge."""
    if not per_stage:
        raise ChainError("no output edge to judge")
    key = max(per_stage, key=lambda item: per_stage[item])
    return per_stage[key], key


# one cell at one point

def say(line):
    """Print a progress line in one write, so that the lines of the workers stay whole."""
    sys.stdout.write(f"sizing: {line}\n")
    sys.stdout.flush()


@dataclass
class Result:
    """One cell measured at one point, delays per stage in ns and energy per stage in fJ.

    A cell that does not route, or whose chain does not switch, carries the reason, and a cell
    whose measurement failed carries the one-line error of its point.
    """

    cell: str
    sizing: Sizing
    routed: bool = True
    reason: str = ""
    delays: dict = field(default_factory=dict)
    state: str = ""
    energy: dict = field(default_factory=dict)
    area: float = 0.0
    width: float = 0.0
    one_finger: bool = False
    error: str = ""
    switched: bool = True

    @property
    def measured(self):
        return self.routed and self.switched and not self.error

    @property
    def status(self):
        if self.measured:
            return "measured"
        if not self.routed:
            return "does not route"
        return "failed" if self.error else "does not switch"

    @property
    def figure(self):
        return worst(self.delays)[0] if self.measured else None

    @property
    def worst_edge(self):
        return " ".join(worst(self.delays)[1]) if self.measured else ""


def state_name(held):
    return " ".join(f"{pin}={level}" for pin, level in held.items()) or "-"


def slowest(states):
    """Return the name, delays and energy of the slowest of several side states."""
    if not states:
        raise ChainError("no side state measured")
    return max(states, key=lambda item: worst(item[1])[0])


def extract(folder, built):
    """Extract one built cell with signoff in its folder and return its netlist."""
    name = built.name
    built.drawing.write(folder / f"{name}.gds")
    (folder / f"{name}.cdl").write_text(built.cdl)
    (folder / "config.toml").write_text(EXTRACT.format(name=name))
    result = subprocess.run(["signoff", "extract", "config.toml", name], cwd=folder, capture_output=True, text=True)
    netlist = folder / "build" / "extracted" / f"{name}.spice"
    if result.returncode != 0 or not netlist.is_file():
        lines = (result.stdout + result.stderr).strip().splitlines() or ["no output"]
        raise SizingError(f"signoff extract failed: {lines[-1]}")
    return netlist


def measure(cell, sizing, out):
    """Build, extract and time one cell at one point in its own folder; return its Result."""
    where = f"{cell} {label(sizing)}"
    say(f"{where} ...")
    folder = Path(out) / folder_name(sizing) / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        built = Dcvsl(name=cell, body="vbn", sizing=sizing, **library.DCVSL[cell]).build()
    except DcvslError as error:
        return Result(cell, sizing, routed=False, reason=str(error).splitlines()[0], one_finger=one_finger(sizing))

    try:
        netlist = extract(folder, built)

        # time the chain in each side state
        pin, held_states = CELLS[cell]
        states = []
        for number, held in enumerate(held_states):
            stages = [Stage(cell, pin, dict(held)) for _ in range(STAGES)]
            chain = SupplyChain(stages, {cell: netlist}, run.corner("typ", 0.0))
            delays, energy = chain.measure(folder / f"chain{number}", LIBERTY)
            states.append((state_name(held), stage_delays(delays), energy))
        state, delays, energy = slowest(states)
    except SwitchError as error:
        return Result(cell, sizing, reason=f"{where}: {error}", switched=False, one_finger=one_finger(sizing))
    except (ChainError, CharError, SizingError, OSError) as error:
        raise SizingError(f"{where}: {error}") from None

    area = round(built.drawing.width * built.drawing.height, 4)
    width = round(sum(device.width for device in built.circuit.devices), 4)
    return Result(cell, sizing, True, "", delays, state, energy, area, width, one_finger(sizing))


# the table

@dataclass
class Point:
    """Every cell measured at one sizing."""

    sizing: Sizing
    results: dict
    added: bool = False

    @property
    def routed(self):
        return all(result.routed for result in self.results.values())

    @property
    def measured(self):
        return all(result.measured for result in self.results.values())

    @property
    def one_finger(self):
        return all(result.one_finger for result in self.results.values())

    @property
    def figure(self):
        """Return the sum of the cells' figures (ns), or None when a cell does not route or failed."""
        if not self.measured:
            return None
        return sum(result.figure for result in self.results.values())


def library_cells(drive):
    """Return the DCVSL cells of the library at one drive, by name."""
    cells = [name for name, arguments in library.DCVSL.items() if arguments.get("drive", 1) == drive]
    if drive == 1:
        cells += list(library.DCVSL_GATES)
    return cells


def build_cell(name, body, sizing):
    """Build one library cell at a sizing, with the generator's whole layout search."""
    if name in library.DCVSL_GATES:
        return dcvsl.DcvslGates(name, body=body, sizing=sizing, **library.DCVSL_GATES[name]).build()
    return Dcvsl(name=name, body=body, sizing=sizing, **library.DCVSL[name]).build()


def build_and_settle(name, body, sizing, folder):
    """Return why one cell is unusable at a sizing: it does not route, or a case does not settle; else ''."""
    say(f"check {name} in {body} at {label(sizing)} ...")
    try:
        built = build_cell(name, body, sizing)
    except DcvslError as error:
        return f"{body} {name} does not route ({str(error).splitlines()[0]})"
    if body != "vbn":
        return ""

    # characterise every case at the worst corner, at the ends of the grid
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        netlist = extract(folder, built)
        job = run.Job(built.circuit, netlist, run.corner(*WORST_CORNER), folder / "settle")
        for index in range(len(job.cases)):
            job.simulate(index, points=[(0, 0), (len(job.slews) - 1, len(job.loads) - 1)])
    except (CharError, SizingError) as error:
        return f"{name} at {WORST_CORNER[0]}, VBN = {WORST_CORNER[1]:g} V: {error}"
    return ""


def usable(sizing, drive, out, jobs):
    """Return why a sizing cannot serve a drive of the library, or '' when every cell of it builds and settles."""
    units = [(name, body) for name in library_cells(drive) for body in templates.BODIES]
    base = Path(out) / "usable" / folder_name(sizing)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        reasons = list(pool.map(build_and_settle, *zip(*units), [sizing] * len(units),
                                [base / f"{name}_{body}" for name, body in units]))
    found = [reason for reason in reasons if reason]
    return found[0] if found else ""


def order(points):
    """Return the points sorted by the pick figure, those without one last, in grid order."""
    return sorted(points, key=lambda point: (point.figure is None, point.figure or 0.0))


def pick(points, check=None, refused=None):
    """Return the drive-1 point: the least figure among the measured points with one finger everywhere
    that check(sizing) finds usable.

    check returns '' for a usable point or the reason why not; each refused point goes into
    refused as (sizing, reason).
    """
    candidates = [point for point in points if point.measured and point.one_finger and not point.added]
    if not candidates:
        raise SizingError("no point is measured with every device in one finger")
    for candidate in sorted(candidates, key=lambda point: point.figure):
        reason = check(candidate.sizing) if check else ""
        if not reason:
            return candidate
        if refused is not None:
            refused.append((candidate.sizing, reason))
    raise SizingError("no measured point with every device in one finger builds and settles in every cell")


def drives(points, add, check=None, refused=None):
    """Return the drive-1 and drive-2 points; add(sizing) measures the drive-2 point when the table lacks it.

    check(sizing, drive) returns why a point cannot serve a drive, or ''.
    """
    first = pick(points, (lambda size: check(size, 1)) if check else None, refused)
    second = find(points, doubled(first.sizing))
    if second is None:
        second = add(doubled(first.sizing))
        second.added = True
        points.append(second)
    reason = check(second.sizing, 2) if check and second.measured else ""
    if reason:
        raise SizingError(f"the drive-2 point {label(second.sizing)} cannot serve: {reason}")
    return first, second


def find(points, sizing):
    for point in points:
        if point.sizing == sizing:
            return point
    return None


def run_points(sizings, cells, out, jobs):
    """Measure every cell at every point in a pool; return a Point for each, in the order given."""
    units = [(cell, sizing) for sizing in sizings for cell in cells]
    results = [None] * len(units)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # start the widest points first, because a cell that does not route searches for minutes
        widest = sorted(range(len(units)), key=lambda index: -sum(vars(units[index][1]).values()))
        futures = {pool.submit(measure, *units[index], out): index for index in widest}
        try:
            for done, future in enumerate(as_completed(futures), start=1):
                cell, sizing = units[futures[future]]

                # keep a failed point in the table with its error, and carry on with the others
                try:
                    result = future.result()
                except SizingError as error:
                    result = Result(cell, sizing, error=str(error), one_finger=one_finger(sizing))
                except Exception as error:
                    result = Result(cell, sizing, error=f"{cell} {label(sizing)}: {type(error).__name__}: {error}",
                                    one_finger=one_finger(sizing))
                results[futures[future]] = result
                figure = f"{result.figure * 1e3:.1f} ps" if result.measured else result.status
                say(f"{cell} {label(sizing)}: {figure} ({done}/{len(units)})")
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    found = iter(results)
    return [Point(sizing, {cell: next(found) for cell in cells}) for sizing in sizings]


def picoseconds(value):
    return f"{value * 1e3:.1f}" if value is not None else ""


def csv_rows(points, cells):
    header = ["tree_um", "load_um", "inverter_nmos_um", "inverter_pmos_um", "added", "pick_figure_ps"]
    for cell in cells:
        header += [f"{cell}_{name}" for name in (
            "status", "reason", "state", "y_rise_ps", "y_fall_ps", "y_n_rise_ps", "y_n_fall_ps", "figure_ps",
            "worst_edge", "energy_rise_fj", "energy_fall_fj", "area_um2", "width_um", "one_finger")]
    rows = [header]
    for point in order(points):
        sizing = point.sizing
        row = [um(sizing.tree), um(sizing.load), um(sizing.inverter_nmos), um(sizing.inverter_pmos),
               "yes" if point.added else "no", picoseconds(point.figure)]
        for cell in cells:
            result = point.results[cell]
            if not result.measured:
                row += [result.status, result.error or result.reason] + [""] * 12
                continue
            row += [result.status, "", result.state]
            row += [picoseconds(result.delays[(output, edge)]) for output in OUTPUTS for edge in EDGES]
            row += [picoseconds(result.figure), result.worst_edge]
            row += [f"{result.energy[edge]:.2f}" for edge in EDGES]
            row += [f"{result.area:g}", f"{result.width:g}", "yes" if result.one_finger else "no"]
        rows.append(row)
    return rows


def text_table(points, cells):
    """Return the table as text, one line per point, with rise and fall per stage (worse of Y and Y_N) in ps."""
    block = f"{'worst':>6} {'rise':>6} {'fall':>6} {'fJ':>6} {'um2':>6} {'um':>5}"
    names = f"{'':21}" + "".join(f" | {cell:<{len(block)}}" for cell in cells)
    head = f"{'tree':>5} {'load':>5} {'inverters':>9}" + f" | {block}" * len(cells) + f" | {'1 finger':>8} {'sum':>6}"
    lines = [names, head, "-" * len(head)]
    for point in order(points):
        sizing = point.sizing
        line = f"{um(sizing.tree):>5} {um(sizing.load):>5} {inverter_text(sizing):>9}"
        for cell in cells:
            result = point.results[cell]
            if not result.measured:
                line += f" | {result.status:<{len(block)}}"
                continue
            rise = max(result.delays[(output, 'rise')] for output in OUTPUTS)
            fall = max(result.delays[(output, 'fall')] for output in OUTPUTS)
            energy = sum(result.energy.values()) / len(result.energy)
            line += (f" | {picoseconds(result.figure):>6} {picoseconds(rise):>6} {picoseconds(fall):>6} "
                     f"{energy:6.1f} {result.area:6.2f} {result.width:5.1f}")
        finger = "yes" if point.one_finger else "no"
        line += f" | {finger:>8} {picoseconds(point.figure) or '-':>6}"
        if point.added:
            line += "  added"
        lines.append(line)
    return lines


def summary(name, point, cells):
    """Return one line with a point's figures, energy and area."""
    if point is None:
        return f"{name}: not in the table"
    if not point.measured:
        status = ", ".join(sorted({result.status for result in point.results.values() if not result.measured}))
        return f"{name}: {label(point.sizing)}, {status}"
    parts = []
    for cell in cells:
        result = point.results[cell]
        energy = sum(result.energy.values()) / len(result.energy)
        parts.append(f"{cell} {picoseconds(result.figure)} ps ({result.worst_edge}), {energy:.1f} fJ, "
                     f"{result.area:g} um2")
    return f"{name}: {label(point.sizing)}, sum {picoseconds(point.figure)} ps; " + "; ".join(parts)


# command line

def arguments(argv=None):
    parser = Parser(prefix="sizing", prog="python -m icdualrail.sizing", description="Sweep the device widths of the DCVSL cells.")
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--cells", nargs="+", choices=list(CELLS), metavar="CELL")
    args = parser.parse_args(argv)
    if args.jobs is not None and not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}, not {args.jobs}")
    args.jobs = args.jobs or max(1, min(MAX_JOBS, len(os.sched_getaffinity(0))))
    args.cells = list(dict.fromkeys(args.cells or CELLS))
    return args


def main(argv=None):
    args = arguments(argv)
    out = Path(args.out)
    started = time.monotonic()
    sizings = grid()
    say(f"{len(sizings)} points of {', '.join(args.cells)} on {args.jobs} workers in {out}")
    try:
        out.mkdir(parents=True, exist_ok=True)
        points = run_points(sizings, args.cells, out, args.jobs)
    except OSError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    def add(extra):
        say(f"drive 2 ({label(extra)}) is not in the grid, adding it")
        return run_points([extra], args.cells, out, args.jobs)[0]

    def check(sizing, drive):
        say(f"checking that every drive-{drive} cell builds and settles at {label(sizing)}")
        return usable(sizing, drive, out, args.jobs)

    # pick drive 1, and add the drive-2 point when the grid lacks it
    picks, problems, refused = [], [], []
    try:
        first, second = drives(points, add, check, refused)
        picks = [summary("drive 1", first, args.cells), summary("drive 2", second, args.cells)]
        if not second.measured:
            problems.append(f"the drive-2 point {label(second.sizing)} was not measured")
    except (SizingError, OSError) as error:
        problems.append(str(error))
    failures = [result.error for point in points for result in point.results.values() if result.error]
    stuck = [result.reason for point in points for result in point.results.values()
             if result.routed and not result.switched]
    if failures:
        problems.insert(0, f"{len(failures)} cell points failed and are left out of the picks")

    # write and print the table
    lines = text_table(points, args.cells) + [""]
    lines += [f"passed over: {label(sizing)}: {reason}" for sizing, reason in refused] + picks
    lines.append(summary("library drive 1 now", find(points, dcvsl.SIZES[1]), args.cells))
    if stuck:
        lines += ["", "does not switch:"] + stuck
    if failures:
        lines += ["", "failed:"] + failures
    with open(out / "sweep.csv", "w", newline="") as handle:
        csv.writer(handle).writerows(csv_rows(points, args.cells))
    (out / "sweep.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    print(f"sizing: wrote {out / 'sweep.csv'} and {out / 'sweep.txt'} in {time.monotonic() - started:.0f} s")
    for line in failures + problems:
        print(f"sizing: {line}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

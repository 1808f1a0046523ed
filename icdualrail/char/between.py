"""Liberty between grid points"""

import itertools
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from icdualrail.char import liberty, run
from icdualrail.char.views import read_cell
from icdualrail.commandline import Parser

# bound of a delay or slew against ngspice, as signoff's arcs check sets it: 5 % or 2 ps
SHARE = 0.05
FLOOR_NS = 0.002

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class BetweenError(Exception):
    """A Liberty file, cell or point that cannot be compared."""


@dataclass
class Row:
    """One table entry at one point: the Liberty's interpolated value against ngspice (ns)."""

    cell: str
    related: str
    output: str
    when: str
    kind: str
    slew: float
    load: float
    spice: float
    table: float

    @property
    def share(self):
        """Return the difference over its bound; above 1 is a miss."""
        return abs(self.table - self.spice) / max(SHARE * abs(self.spice), FLOOR_NS)

    @property
    def passes(self):
        return self.share <= 1

    def text(self):
        arc = f"{self.related} -> {self.output}" + (f" when {self.when}" if self.when else "")
        return (f"{self.cell} {arc} {self.kind} at {self.slew:g} ns, {self.load * 1e3:g} fF: "
                f"table {self.table * 1e3:.1f} ps, ngspice {self.spice * 1e3:.1f} ps "
                f"({(self.table - self.spice) / self.spice * 100:+.1f} %, {self.share:.2f} of the bound)")


def interpolate(table, slew, load):
    """Return a table's value at one point, bilinear between the four grid points around it, as static timing reads it."""
    try:
        liberty.check_table(table, "table")
    except liberty.LibertyError as error:
        raise BetweenError(str(error)) from None
    slews, loads = table.index_1, table.index_2
    if len(slews) < 2 or len(loads) < 2:
        raise BetweenError(f"a table of {len(slews)} x {len(loads)} points has no interval to interpolate in")
    values = numpy.array(table.values, dtype=float)
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise BetweenError(f"{slew:g} ns and {load:g} pF lie outside the table, {slews[0]:g} to {slews[-1]:g} ns "
                           f"and {loads[0]:g} to {loads[-1]:g} pF")
    row = [numpy.interp(load, loads, values[index]) for index in range(len(slews))]
    return float(numpy.interp(slew, slews, row))


def midpoints(table):
    """Return the points between a table's grid points: each grid value and each midpoint of two neighbours on
    both axes, less the grid points themselves."""
    axes = []
    for index in (table.index_1, table.index_2):
        middles = [(low + high) / 2 for low, high in zip(index, index[1:])]
        axes.append(sorted(set(index) | {round(value, 6) for value in middles}))
    grid = set(itertools.product(table.index_1, table.index_2))
    return [point for point in itertools.product(*axes) if point not in grid]


def cases_of(job, related, when):
    """Return the job's cases of one input that an arc's `when` allows, every side state when it has none."""
    others = [name for name in job.inputs if name != related]
    return [index for index, (name, side) in enumerate(job.cases)
            if name == related and (not when or run.when(side, others, job.paired) == when)]


def measured(records, cases, output, key):
    """Return {edge: (delay, slew)} of one output at one point, each edge from the slowest of the given cases."""
    found = {}
    for index in cases:
        for record in records.get((index, *key), []):
            if output not in record["outputs"]:
                continue
            direction, delay, slew = record["outputs"][output]
            if direction not in found or delay > found[direction][0]:
                found[direction] = (delay, slew)
    return found


def compare(cell, job, records, points):
    """Return a Row for each delay and slew table of each true-rail arc of a Liberty cell at each point simulated."""
    rows = []
    for arc in cell.arcs:
        if arc.related not in job.inputs:
            continue
        cases = cases_of(job, arc.related, arc.when)
        if not cases:
            raise BetweenError(f"{cell.name}: no case of {arc.related} fits the arc's condition '{arc.when}'")
        for slew, load in points:
            key = (job.slews.index(slew), job.loads.index(load))
            found = measured(records, cases, arc.output, key)
            if set(found) != {"rise", "fall"}:
                raise BetweenError(f"{cell.name}: {arc.related} does not move {arc.output} both ways at "
                                   f"{slew:g} ns, {load:g} pF")
            for direction, (delay, output_slew) in found.items():
                for kind, spice in ((f"cell_{direction}", delay), (f"{direction}_transition", output_slew)):
                    value = interpolate(getattr(arc, kind), slew, load)
                    rows.append(Row(cell.name, arc.related, arc.output, arc.when, kind, slew, load, spice, value))
    return rows


def worst(rows):
    """Return the row furthest past its bound, and every row past it."""
    if not rows:
        raise BetweenError("no row to judge")
    return max(rows, key=lambda row: row.share), [row for row in rows if not row.passes]


def job_at(circuit, netlist, corner, folder, points):
    """Return a characterisation job whose grid holds exactly the slews and loads of some points, and their indices."""
    job = run.Job(circuit, netlist, corner, folder)
    job.slews = sorted({slew for slew, _ in points})
    job.loads = sorted({load for _, load in points})
    return job, [(job.slews.index(slew), job.loads.index(load)) for slew, load in points]


def corner_of(library):
    """Return (body, characterisation corner) of a library by its name, such as icdr_vbn_typ_rbb."""
    for body in ("vbn", "tied"):
        for name in run.CORNERS:
            for vbn in run.BIAS_ENDS if body == "vbn" else [0.0]:
                corner = run.corner(name, vbn)
                if library.name == f"icdr_{body}_{run.label(corner)}":
                    return body, corner
    raise BetweenError(f"library '{library.name}' names no corner of the library (such as icdr_vbn_typ_rbb)")


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BetweenError(f"cannot read {path}: {error.strerror}") from None
    try:
        return liberty.read(text)
    except liberty.LibertyError as error:
        raise BetweenError(f"{path}: {error}") from None


def check(path, build, cells=None, points=None, folder=None, jobs=1, log=print):
    """Return the rows of every timed cell of a Liberty file, or of the named ones, at the midpoints of its tables or
    at the given points, simulated on the build's extracted netlists."""
    library = read(path)
    body, corner = corner_of(library)
    timed = [name for name, cell in library.cells.items() if cell.arcs]
    names = timed if cells is None else cells
    for name in names:
        if name not in timed:
            raise BetweenError(f"{path} holds no timed cell {name}")
    folder = Path(folder or Path(build) / "between" / library.name)

    # one job a cell, with a grid of exactly its points
    units, prepared = [], {}
    for name in names:
        cell = library.cells[name]
        chosen = points or midpoints(cell.arcs[0].cell_rise)

        # refuse a point outside the tables before any run
        for slew, load in chosen:
            interpolate(cell.arcs[0].cell_rise, slew, load)
        netlist = Path(build) / body / "extracted" / f"{name}.spice"
        if not netlist.is_file():
            raise BetweenError(f"no extracted netlist {netlist}; run make lib first")
        circuit, _ = read_cell(build, body, name)
        job, keys = job_at(circuit, netlist, corner, folder / name, chosen)
        prepared[name] = (job, chosen)
        units += [(name, index, keys) for index in range(len(job.cases))]
    log(f"between: {len(units)} cases of {len(names)} cells in {library.name} on {jobs} workers")

    # simulate every case of every cell in one pool
    def one(unit):
        name, index, keys = unit
        return prepared[name][0].simulate(index, keys)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, units))
    records = {name: {} for name in names}
    for (name, _, _), result in zip(units, results):
        records[name].update(result)

    # compare each cell's tables
    rows = []
    for name in names:
        job, chosen = prepared[name]
        found = compare(library.cells[name], job, records[name], chosen)
        rows += found
        top, failing = worst(found)
        log(f"between: {library.name} {name}: {len(failing)} of {len(found)} rows miss, worst {top.share:.2f} "
            f"of the bound at {top.slew:g} ns, {top.load * 1e3:g} fF ({top.related} -> {top.output} {top.kind})")
    return rows


def parse_points(text):
    """Return (slew ns, load pF) points from text such as '0.05:0.0025,0.95:0.045'."""
    points = []
    for item in text.split(","):
        try:
            slew, load = (float(value) for value in item.split(":"))
        except ValueError:
            raise BetweenError(f"point '{item}' is not SLEW:LOAD in ns and pF") from None
        points.append((slew, load))
    return points


def parser():
    command = Parser(prog="between", description="Liberty tables between their grid points against ngspice, on the "
                     "build's extracted netlists, by signoff's bound of 5 % or 2 ps.")
    command.add_argument("lib", nargs="+", help="Liberty files of the library, such as lib/vbn/icdr_vbn_typ.lib")
    command.add_argument("--build", default="build", help="build whose BODY/extracted holds the netlists")
    command.add_argument("--cells", help="comma-separated cells; every timed cell by default")
    command.add_argument("--points", help="SLEW:LOAD points in ns and pF; the midpoints of each table by default")
    command.add_argument("--out", help="file for every row, tab-separated")
    command.add_argument("--jobs", type=int)
    return command


def main(argv=None):
    args = parser().parse_args(argv)
    started = time.monotonic()
    rows = []
    try:
        if args.jobs is not None and args.jobs < 1:
            raise BetweenError(f"--jobs {args.jobs} is not a count of workers")
        points = parse_points(args.points) if args.points else None
        cells = args.cells.split(",") if args.cells else None
        jobs = args.jobs or len(os.sched_getaffinity(0)) or 1
        for path in args.lib:
            rows += [(Path(path).name, row) for row in check(path, args.build, cells, points, jobs=jobs)]
        # write every row
        if args.out:
            lines = ["file\tcell\trelated\toutput\twhen\tkind\tslew_ns\tload_pf\tngspice_ns\ttable_ns\tshare"]
            lines += [f"{name}\t{row.cell}\t{row.related}\t{row.output}\t{row.when or '-'}\t{row.kind}\t{row.slew:g}\t"
                      f"{row.load:g}\t{row.spice:.6g}\t{row.table:.6g}\t{row.share:.4f}" for name, row in rows]
            Path(args.out).write_text("\n".join(lines) + "\n")
        top, failing = worst([row for _, row in rows])
    except (BetweenError, run.CharError) as error:
        print(f"between: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"between: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    # report the misses, then the worst row
    for name, row in rows:
        if not row.passes:
            print(f"between: miss in {name}: {row.text()}")
    print(f"between: {len(failing)} of {len(rows)} rows miss after {time.monotonic() - started:.0f} s; "
          f"worst {top.text()}")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())

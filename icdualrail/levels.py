"""CPL node levels"""

import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from icdualrail import buildconfig
from icdualrail import template as templates
from icdualrail.char import run
from icdualrail.char.library import extract
from icdualrail.circuits import cpl
from icdualrail.commandline import Parser

# input edge (s): start, and the ramp of every rail that switches
EDGE = 1e-9
RAMP = 0.1e-9

# read times after the midpoint of the input edge (s), by column, beside the DC operating point (op)
READS = {"3ns": 3e-9, "100ns": 100e-9}
TIMES = ["op", *READS]

# transient step limits (s)
STEP = 10e-12
MAX_STEP = 0.5e-9

# load on every output (F)
LOAD = 4e-15

# an output more than this far from its rail (V) is flagged in the table
OFF_RAIL = 0.005

# pass and inverter devices are told apart by width, so compare widths to this many decimals of a um
WIDTH_DIGITS = 3

# SPICE scale suffixes
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LevelsError(Exception):
    """A netlist, simulation or figure that gives no levels."""


def states():
    """Return the eight legal input states as (A, B, CI) tuples."""
    return list(itertools.product((False, True), repeat=len(cpl.INPUTS)))


def state_name(state):
    return "".join(str(int(value)) for value in state)


def logic():
    """Return {node: function of (A, B, CI)} for every inner node and output."""
    values = dict(cpl.NODES)
    for output, node in cpl.SUM_OUTPUTS + cpl.CARRY_OUTPUTS:
        values[output] = lambda a, b, c, node=node: not cpl.NODES[node](a, b, c)
    return values


def rail_levels(state, vdd):
    """Return {rail: volts} of both rails of every input."""
    levels = {}
    for name, value in zip(cpl.INPUTS, state):
        levels[name] = vdd if value else 0.0
        levels[f"{name}_N"] = 0.0 if value else vdd
    return levels


def spice_number(text):
    """Return the value of a SPICE number such as 0.8u or 1e-6."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """Return the lines of a SPICE netlist with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(path, name, models):
    """Return the ports and the MOS devices of a cell's extracted subcircuit.

    Each device is (model, width in um, drain, gate, source, body). Only devices of the given models
    are kept, so that parasitic parts never enter the matching.
    """
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LevelsError(f"{name}: no extracted netlist at {path}; run with --extract") from None
    except OSError as error:
        raise LevelsError(f"{name}: cannot read {path}: {error.strerror}") from None
    ports, devices, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm" and len(words) >= 6:
            terminals = [word for word in words[1:] if "=" not in word]
            sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = terminals[-1] if keyword[0] == "x" else terminals[4]
            if model not in models:
                continue
            try:
                width = spice_number(sizes["w"]) * 1e6 * int(spice_number(sizes.get("m", "1")))
            except (KeyError, ValueError):
                raise LevelsError(f"{name}: device {words[0]} in {path} has no readable width") from None
            drain, gate, source, body = terminals[:4]
            devices.append((model, round(width, WIDTH_DIGITS), drain, gate, source, body))
    if ports is None:
        raise LevelsError(f"{name}: {path} has no .subckt {name}")
    return ports, devices


def circuit_devices(circuit):
    return [(device.model, round(device.width * device.fingers, WIDTH_DIGITS), device.drain, device.gate,
             device.source, device.body) for device in circuit.devices]


def signature(net, devices, names):
    """Return the devices on a net as a sorted tuple, each seen from the net, with every other net by its
    known name or as unknown."""

    def known(other):
        return "self" if other == net else names.get(other, "?")

    entries = []
    for model, width, drain, gate, source, body in devices:
        if gate == net:
            entries.append(("gate", model, width, tuple(sorted((known(drain), known(source)))), known(body)))
        for end, other in ((drain, source), (source, drain)):
            if end == net:
                entries.append(("channel", model, width, known(gate), known(other), known(body)))
    return tuple(sorted(entries))


def match_nodes(circuit, netlist_devices, nodes, where):
    """Return {circuit node: extracted net} for the named inner nodes.

    The extracted nets are found by their devices alone (kind, width, and what their other terminals
    meet), starting from the ports, whose names both sides share. Each pass names the nodes that have
    exactly one candidate, and the names found serve the next pass.
    """
    ours = circuit_devices(circuit)
    ports = set(circuit.port_names)
    inner = {net for device in ours for net in device[2:]} - ports
    theirs = {net for device in netlist_devices for net in device[2:]} - ports
    circuit_names = {port: port for port in ports}
    netlist_names = {port: port for port in ports}
    found = {}
    pending = [node for node in nodes if node not in found]
    while pending:
        ours_left = {net: signature(net, ours, circuit_names) for net in inner if net not in circuit_names}
        theirs_left = {net: signature(net, netlist_devices, netlist_names) for net in theirs if net not in netlist_names}
        progress = False
        for node in pending:
            wanted = ours_left[node]
            hits = [net for net, seen in theirs_left.items() if seen == wanted]
            twins = [net for net, seen in ours_left.items() if seen == wanted]
            if len(hits) == 1 and len(twins) == 1:
                found[node] = hits[0]
                circuit_names[node] = node
                netlist_names[hits[0]] = node
                progress = True
        if not progress:
            node = pending[0]
            hits = [net for net, seen in theirs_left.items() if seen == ours_left[node]]
            raise LevelsError(f"{circuit.name}: node {node} matches {len(hits)} nets of {where}, not exactly one")
        pending = [node for node in nodes if node not in found]
    return found


def probe_netlist(path, name, nets):
    """Return the text of a netlist whose subcircuit also brings out the given inner nets as ports."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            end = index + 1
            while end < len(lines) and lines[end].startswith("+"):
                end += 1
            lines.insert(end, "+ " + " ".join(nets))
            return "\n".join(lines) + "\n"
    raise LevelsError(f"{name}: {path} has no .subckt {name}")


def probe(node):
    return f"n_{node.lower()}"


class Run:
    """One cell at one corner and body bias: every state's operating point and every entry into it."""

    def __init__(self, circuit, netlist, corner, folder, body):
        self.circuit = circuit
        self.netlist = Path(netlist)
        self.corner = corner
        self.folder = Path(folder)
        self.body = body
        models = {device.model for device in circuit.devices}
        self.ports, devices = read_netlist(self.netlist, circuit.name, models)
        if set(self.ports) != set(circuit.port_names):
            raise LevelsError(f"{circuit.name}: the ports of {self.netlist} differ from the cell's")
        self.nodes = list(cpl.NODES)
        self.outputs = [port.name for port in circuit.ports if port.direction == "OUTPUT"]
        self.found = match_nodes(circuit, devices, self.nodes, self.netlist)
        self.transitions = [(start, end) for end in states() for start in states() if start != end]

    @property
    def bias(self):
        return f"VBN={self.corner.vbn:g}" if self.body == "vbn" else "VSS"

    @property
    def probes(self):
        return self.nodes + self.outputs

    def deck(self):
        vdd = self.corner.vdd

        # bring the matched nets out as ports
        nets = [self.found[node] for node in self.nodes]
        copy = self.folder / "cell.spice"
        copy.write_text(probe_netlist(self.netlist, self.circuit.name, nets))
        lines = run.header(self.corner, copy, f"{self.circuit.name} node levels")
        terminals = [port.lower() for port in self.ports] + [probe(node) for node in self.nodes]
        lines.append(f"xdut {' '.join(terminals)} {self.circuit.name}")
        lines += run.supplies(self.corner)
        rails = list(rail_levels(states()[0], vdd))
        lines += [f"v_{rail.lower()} {rail.lower()} 0 pwl(0 0)" for rail in rails]
        lines += [f"cl_{output.lower()} {output.lower()} 0 {LOAD:g}" for output in self.outputs]
        vectors = [f"v({probe(name)})" if name in self.found else f"v({name.lower()})" for name in self.probes]
        control = [".control"]

        # hold each state for its operating point
        for state in states():
            for rail, level in rail_levels(state, vdd).items():
                control.append(f"alter @v_{rail.lower()}[pwl] = [ 0 {level} 1 {level} ]")
            control += ["op", f"echo figure op {state_name(state)} - " + " ".join(f"$&{vector}" for vector in vectors),
                        "destroy all"]

        # enter each state from every other one, the rails that differ switching together
        middle = EDGE + RAMP / 2
        stop = middle + max(READS.values()) + 1e-9
        for start, end in self.transitions:
            before, after = rail_levels(start, vdd), rail_levels(end, vdd)
            for rail in rails:
                points = f"0 {before[rail]} {EDGE!r} {before[rail]} {EDGE + RAMP!r} {after[rail]}"
                control.append(f"alter @v_{rail.lower()}[pwl] = [ {points} ]")
            control.append(f"tran {STEP:g} {stop!r} 0 {MAX_STEP:g}")
            for read, (column, delay) in enumerate(READS.items()):
                for number, vector in enumerate(vectors):
                    control.append(f"meas tran f{read}_{number} find {vector} at={middle + delay!r}")
                figures = " ".join(f"$&f{read}_{number}" for number in range(len(vectors)))
                control.append(f"echo figure {column} {state_name(end)} {state_name(start)} {figures}")
            control.append("destroy all")
        control += ["quit", ".endc", ".end"]
        return "\n".join(lines + control) + "\n"

    def keys(self):
        """Return every (time, state, previous state) that the deck prints a line of figures for."""
        keys = [("op", state_name(state), "-") for state in states()]
        keys += [(column, state_name(end), state_name(start)) for start, end in self.transitions for column in READS]
        return keys

    def simulate(self):
        """Run the deck and return {time: {probe: (highest low, lowest high)}}."""
        self.folder.mkdir(parents=True, exist_ok=True)
        text = run_ngspice(self.folder, self.deck(), self.circuit.name)
        figures = read_figures(text, self.keys(), len(self.probes), f"{self.circuit.name} ({self.folder / 'ngspice.log'})")
        functions = logic()
        results = {}
        for column in TIMES:
            results[column] = {}
            for index, name in enumerate(self.probes):
                values = [(functions[name](*(bit == "1" for bit in state)), line[index])
                          for (when, state, _), line in figures.items() if when == column]
                results[column][name] = extremes(values)
        return results


def extremes(values):
    """Return the highest low and the lowest high of (logic value, volts) pairs."""
    lows = [volts for value, volts in values if not value]
    highs = [volts for value, volts in values if value]
    if not lows or not highs:
        raise LevelsError("a node is never both low and high over the states")
    return max(lows), min(highs)


def read_figures(text, keys, count, where):
    """Return {key: figures} from the figure lines of an ngspice log, one line of count figures per key."""
    lines = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or words[0] != "figure":
            continue
        key = tuple(words[1:4])
        if key in lines:
            raise LevelsError(f"{where}: two figure lines for {' '.join(key)}")
        lines[key] = words[4:]
    figures = {}
    for key in keys:
        if key not in lines:
            raise LevelsError(f"{where}: no figures for {' '.join(key)}")
        words = lines[key]
        if len(words) != count:
            raise LevelsError(f"{where}: {len(words)} figures for {' '.join(key)}, not {count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise LevelsError(f"{where}: garbled figures for {' '.join(key)}: {' '.join(words)}")
        figures[key] = values
    return figures


def run_ngspice(folder, deck, name):
    """Run one deck in its folder with the kit's start-up file and one thread; return its log."""
    kit = run.kit_ngspice()
    shutil.copyfile(kit / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(kit.parents[2]), PDK=kit.parents[1].name, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env=environment)
        except OSError as error:
            raise LevelsError(f"{name}: ngspice could not start: {error.strerror}") from None
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        last = errors[:1] or text.splitlines()[-1:] or ["no output"]
        raise LevelsError(f"{name}: ngspice failed in {folder}: {last[0]}")
    return text


def runs(body, netlists, out):
    """Return a Run for every CPL cell, corner and body bias end of a library."""
    biases = list(run.BIAS_ENDS) if body == "vbn" else [0.0]
    items = []
    for keeper, name in cpl.NAMES.items():
        circuit = cpl.circuit(body, keeper)
        for corner_name in run.CORNERS:
            for vbn in biases:
                corner = run.corner(corner_name, vbn)
                bias = f"vbn{vbn:g}" if body == "vbn" else "tied"
                folder = Path(out) / "runs" / body / name / f"{corner_name}_{bias}"
                items.append(Run(circuit, Path(netlists) / f"{name}.spice", corner, folder, body))
    return items


def table(rows):
    """Return the text table of (run, results) rows, one line per node."""
    head = ["cell", "corner", "body", "node"]
    head += [f"low_{column}" for column in TIMES] + [f"high_{column}" for column in TIMES] + ["note"]
    lines = [head]
    for item, results in rows:
        vdd = item.corner.vdd
        for name in item.probes:
            lows = [results[column][name][0] for column in TIMES]
            highs = [results[column][name][1] for column in TIMES]
            note = ""
            if name in item.outputs and (max(lows) > OFF_RAIL or min(highs) < vdd - OFF_RAIL):
                note = "off rail"
            lines.append([item.circuit.name, item.corner.name, item.bias, name,
                          *(f"{round(value, 3) + 0.0:.3f}" for value in lows + highs), note])
    widths = [max(len(line[column]) for line in lines) for column in range(len(head))]
    return "\n".join("  ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip() for line in lines) + "\n"


def say(line):
    """Print one line of progress whole, since the runs report from several threads."""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def parser():
    command = Parser(prog="levels", description="Levels of the CPL cells' inner nodes and outputs, "
                     "from ngspice runs on their extracted netlists.")
    command.add_argument("--out", required=True, help="folder for the table and the runs")
    command.add_argument("--body", default="vbn")
    command.add_argument("--build", default="build", help="build whose BODY/extracted holds the netlists")
    command.add_argument("--extract", action="store_true", help="extract the CPL cells of the build first")
    command.add_argument("--jobs", type=int)
    return command


def main(argv=None):
    args = parser().parse_args(argv)
    started = time.monotonic()
    try:
        if args.body not in templates.BODIES:
            raise LevelsError(f"unknown body '{args.body}' (known: {', '.join(templates.BODIES)})")
        if args.jobs is not None and args.jobs < 1:
            raise LevelsError(f"--jobs {args.jobs} is not a count of workers")
        netlists = Path(args.build) / args.body / "extracted"

        # extract the cells, the same way as the characteriser does
        if args.extract:
            names = list(cpl.NAMES.values())
            say(f"levels: extracting {', '.join(names)} of {Path(args.build) / args.body}")
            try:
                config = buildconfig.write(args.build, args.body, names, [], routed=False, name="extract_levels.toml")
            except buildconfig.ConfigError as error:
                raise LevelsError(str(error)) from None
            extract(config, names, netlists, Path(args.build) / args.body / "extract")

        # simulate every run in one pool
        items = runs(args.body, netlists, args.out)
        jobs = args.jobs or len(os.sched_getaffinity(0)) or 1
        say(f"levels: {len(items)} runs of {args.body} on {jobs} workers")

        def one(item):
            say(f"levels: {item.circuit.name} at {item.corner.name}, {item.bias}")
            results = item.simulate()
            say(f"levels: {item.circuit.name} at {item.corner.name}, {item.bias} done")
            return results

        # drop the runs not yet started once one fails
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(one, item) for item in items]
            try:
                results = [future.result() for future in futures]
            except BaseException:
                for future in futures:
                    future.cancel()
                raise

        # write the table
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        path = out / f"levels_{args.body}.txt"
        path.write_text(table(list(zip(items, results))))
    except (LevelsError, run.CharError) as error:
        print(f"levels: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"levels: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    say(f"levels: wrote {path} after {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

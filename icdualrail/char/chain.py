"""Chain timing"""

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from icdualrail.char import liberty, run
from icdualrail.char.liberty import LibertyError
from icdualrail.char.run import CharError

# operating point: a grid point of the Liberty, input slew 20 to 80 % (ns) and load on each last output (pF)
SLEW = 0.0966
LOAD = 0.008

# OpenSTA may be optimistic by this share of the ngspice delay at most
LIMIT = -0.10

OUTPUTS = ("Y", "Y_N")
SUPPLIES = {"VBN": "vbn", "VDD": "vdd", "VSS": "vss"}
EDGES = {"rise": "^", "fall": "v"}

# line impedance of the ideal delay line (ohm); any value works while both ends are matched
LINE_OHMS = 50.0


class ChainError(CharError):
    """A chain that cannot be timed, or a missing or garbled result."""


class SwitchError(ChainError):
    """A stage whose output does not switch, or has not settled, around an input edge."""


@dataclass
class Stage:
    """One cell of a chain, switched through one input pair from the stage before or the chain inputs.

    held gives the level of the true rail of every other pair. late delays the complement rail
    (ns) behind the complement output of the stage before. outputs names every output of the cell,
    the pair that drives the next stage first, true rail then complement.
    """

    cell: str
    pin: str = "A"
    held: dict = field(default_factory=dict)
    late: float = 0.0
    outputs: tuple = OUTPUTS


@dataclass
class Edge:
    """One output edge timed both ways, delays in ns from the midpoint of the input pair."""

    pin: str
    edge: str
    cause: str
    spice: float
    sta: float

    @property
    def error(self):
        return (self.sta - self.spice) / self.spice


class Chain:
    """A chain of dual-rail stages, with the extracted netlist of each cell it uses."""

    def __init__(self, stages, netlists, corner=None):
        if not stages:
            raise ChainError("a chain needs at least one stage")
        self.stages = stages
        self.netlists = {name: Path(path) for name, path in netlists.items()}
        self.corner = corner or run.corner("typ", 0.0)
        self.ports = {}
        for stage in stages:
            if stage.cell not in self.netlists:
                raise ChainError(f"no extracted netlist given for {stage.cell}")
            try:
                self.ports[stage.cell] = run.subckt_ports(self.netlists[stage.cell], stage.cell)
            except CharError as error:
                raise ChainError(str(error)) from None
        if stages[0].late:
            raise ChainError("the first stage has no stage before it to be late against")
        for stage in stages:
            if len(stage.outputs) < 2 or len(set(stage.outputs)) != len(stage.outputs):
                raise ChainError(f"{stage.cell}: outputs {stage.outputs} do not name a driving pair once each")
        for stage in stages:
            if stage.pin in stage.held:
                raise ChainError(f"{stage.cell}: pin {stage.pin} cannot be switched and held")
        self.nets = [self.connect(index) for index in range(len(stages))]

    def name(self, index):
        return f"u{index + 1}"

    def outputs(self, index):
        return {output: f"{self.name(index)}_{output.lower()}" for output in self.stages[index].outputs}

    def driving(self, index):
        """Return the nets of the pair of one stage that drives the next, true rail first."""
        nets = self.outputs(index)
        return [nets[output] for output in self.stages[index].outputs[:2]]

    def connect(self, index):
        """Return the net of every port of one stage."""
        stage = self.stages[index]
        if index == 0:
            true, complement = "in", "in_n"
        else:
            true, complement = self.driving(index - 1)
        nets = {stage.pin: true, f"{stage.pin}_N": complement}
        nets.update(self.outputs(index))
        for pin in stage.held:
            for rail in (pin, f"{pin}_N"):
                nets[rail] = f"{self.name(index)}_{rail.lower()}"
        for port in self.ports[stage.cell]:
            if port in SUPPLIES:
                nets[port] = SUPPLIES[port]
            elif port not in nets:
                raise ChainError(f"{self.name(index)} ({stage.cell}): pin {port} is neither driven nor held")
        unknown = set(nets) - set(self.ports[stage.cell])
        if unknown:
            raise ChainError(f"{self.name(index)} ({stage.cell}) has no pin {sorted(unknown)[0]}")
        return nets

    def held(self):
        """Return (net, level) of every held rail."""
        found = []
        for index, stage in enumerate(self.stages):
            for pin, level in stage.held.items():
                found.append((self.nets[index][pin], bool(level)))
                found.append((self.nets[index][f"{pin}_N"], not level))
        return found

    def pins(self):
        """Return every output pin of the chain as OpenSTA names it."""
        return [f"{self.name(index)}/{output}" for index, stage in enumerate(self.stages) for output in stage.outputs]

    def last(self):
        return list(self.outputs(len(self.stages) - 1).values())

    # OpenSTA

    def verilog(self):
        inputs = ["in", "in_n"] + [net for net, _ in self.held()]
        outputs = self.last()
        wires = [net for index in range(len(self.stages) - 1) for net in self.outputs(index).values()]
        lines = [f"module chain ({', '.join(inputs + outputs)});",
                 f"  input {', '.join(inputs)};",
                 f"  output {', '.join(outputs)};"]
        if wires:
            lines.append(f"  wire {', '.join(wires)};")
        for index, stage in enumerate(self.stages):
            pins = ", ".join(f".{port}({net})" for port, net in self.nets[index].items() if port not in SUPPLIES)
            lines.append(f"  {stage.cell} {self.name(index)} ({pins});")
        return "\n".join(lines + ["endmodule", ""])

    def sta_script(self, library):
        """Return the OpenSTA script that reports the latest arrival of every output edge."""
        outputs = " ".join(self.last())
        lines = [
            f"read_liberty {Path(library).resolve()}",
            "read_verilog chain.v",
            "link_design chain",
            "create_clock -name vclk -period 100",
            "set_input_delay 0 -clock vclk [get_ports {in in_n}]",
            f"set_input_transition {SLEW} [get_ports {{in in_n}}]",
            f"set_load {LOAD} [get_ports {{{outputs}}}]",
        ]

        # Make every stage output an endpoint, so that a rail whose pin has no arc onward is still reported.
        lines.append(f"set_output_delay 0 -clock vclk [get_pins {{{' '.join(self.pins())}}}]")
        for net, level in self.held():
            lines.append(f"set_case_analysis {int(level)} [get_ports {net}]")

        # Model a late rail as an assigned delay on the net arc into the complement pin. Its slew
        # stays that of the driver, and the driver keeps the pin's Liberty load.
        for index, stage in enumerate(self.stages):
            if stage.late:
                source = f"{self.name(index - 1)}/{self.stages[index - 1].outputs[1]}"
                target = f"{self.name(index)}/{stage.pin}_N"
                lines.append(f"set_assigned_delay -net -from [get_pins {source}] -to [get_pins {target}] {stage.late}")

        for pin in self.pins():
            for edge in EDGES:
                lines.append(f'puts "chain: {pin} {edge}"')
                lines.append(f"report_checks -path_delay max -{edge}_to [get_pins {pin}] -digits 5")
        lines.append('puts "chain: done"')
        return "\n".join(lines) + "\n"

    def run_sta(self, folder, library):
        """Run OpenSTA in its own folder and return {(pin, edge): (arrival, cause)}."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "chain.v").write_text(self.verilog())
        (folder / "chain.tcl").write_text(self.sta_script(library))
        with open(folder / "sta.log", "w") as log:
            try:
                result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", "chain.tcl"],
                                        cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            except OSError as error:
                raise ChainError(f"OpenSTA could not start: {error.strerror}") from None
        text = (folder / "sta.log").read_text(errors="replace")
        check_log(text)
        if result.returncode != 0:
            raise ChainError(f"OpenSTA failed in {folder} with exit code {result.returncode}")
        return parse_sta(text, self.pins())

    # ngspice

    def deck(self, library):
        """Return the ngspice deck of the chain, with the vectors that it writes to waves.txt."""
        corner, vdd = self.corner, self.corner.vdd
        ramp, t1, t2, stop = timeline()
        netlists = list(dict.fromkeys(self.netlists[stage.cell] for stage in self.stages))
        lines = run.header(corner, netlists[0], "chain of " + " ".join(stage.cell for stage in self.stages))
        lines += [f".include {path.resolve()}" for path in netlists[1:]]
        lines += run.supplies(corner)

        # drive the pair with two complementary ramps
        up, down = run.ramps(vdd, ramp, t1, t2)
        lines += [f"v_in in 0 pwl({up})", f"v_in_n in_n 0 pwl({down})"]

        # hold the side pairs
        for net, level in self.held():
            lines.append(f"v_{net} {net} 0 {vdd if level else 0}")

        # place the stages and load the last one
        for index, stage in enumerate(self.stages):
            nets = dict(self.nets[index])
            if stage.late:
                nets[f"{stage.pin}_N"] = self.late_line(index, library, lines)
            ports = " ".join(nets[port] for port in self.ports[stage.cell])
            lines.append(f"x{self.name(index)} {ports} {stage.cell}")
        lines += [f"c_{net} {net} 0 {LOAD}p" for net in self.last()]

        saved = ["v(in)", "v(in_n)"] + [f"v({net})" for index in range(len(self.stages))
                                        for net in self.outputs(index).values()]
        saved += [f"v({self.name(index)}_late)" for index, stage in enumerate(self.stages) if stage.late]

        step = ramp * run.STEP_SHARE
        control = [".control", "save " + " ".join(saved), f"tran {step / 2:.6g} {stop:.6g} 0 {step:.6g}",
                   "wrdata waves.txt " + " ".join(saved), "quit", ".endc", ".end"]
        return "\n".join(lines + control) + "\n", saved

    def late_line(self, index, library, lines):
        """Append an ideal delay line from the complement output before a stage to its complement pin; return its far net."""
        stage = self.stages[index]
        source = self.driving(index - 1)[1]
        name = self.name(index)
        load = pin_capacitance(library, stage.cell, f"{stage.pin}_N")

        # Model a late rail as the driver's waveform shifted by an ideal line, with its shape unchanged.
        # The copy source draws no current, so the driver gets the pin's Liberty load as a capacitor.
        # The line is matched at both ends, which halves the level, and the restore source doubles it.
        lines += [
            f"c_{name}_pin {source} 0 {load:.6g}p",
            f"e_{name}_copy {name}_send 0 {source} 0 1",
            f"r_{name}_send {name}_send {name}_line {LINE_OHMS:g}",
            f"t_{name} {name}_line 0 {name}_far 0 z0={LINE_OHMS:g} td={stage.late * 1e-9:.6g}",
            f"r_{name}_far {name}_far 0 {LINE_OHMS:g}",
            f"e_{name}_restore {name}_late 0 {name}_far 0 2",
        ]
        return f"{name}_late"

    def simulate(self, folder, library):
        """Run the chain's deck in ngspice in its own folder; return the folder and the saved vectors."""
        folder = Path(folder)
        deck, saved = self.deck(library)
        try:
            run.run_ngspice(folder, deck, "chain")
        except CharError as error:
            raise ChainError(str(error)) from None
        return folder, saved

    def run_spice(self, folder, library):
        """Run ngspice in its own folder and return {(pin, edge): (delay, cause)}."""
        folder, saved = self.simulate(folder, library)
        nets = {f"v({net})": f"{self.name(index)}/{output}" for index in range(len(self.stages))
                for output, net in self.outputs(index).items()}
        time, wave = load_waves(folder / "waves.txt", saved)
        delays = output_delays(time, wave, nets, self.corner.vdd)

        # check the shift of each delay line
        for index, stage in enumerate(self.stages):
            if not stage.late:
                continue
            source = f"v({self.driving(index - 1)[1]})"
            far = f"v({self.name(index)}_late)"
            lines = output_delays(time, wave, {source: "source", far: "far"}, self.corner.vdd)
            for edge in EDGES:
                shift = lines[("far", edge)][0] - lines[("source", edge)][0]
                if abs(shift - stage.late) > 1e-3:
                    raise ChainError(f"the delay line into {self.name(index)} shifts by {shift * 1e3:.1f} ps, "
                                     f"not {stage.late * 1e3:.1f} ps")
        return delays

    def time(self, folder, library):
        """Return every output edge of the chain timed by ngspice and by OpenSTA from one Liberty."""
        folder = Path(folder)
        spice = self.run_spice(folder / "ngspice", library)
        sta = self.run_sta(folder / "sta", library)
        return compare(spice, sta)


def timeline():
    """Return the input ramp, the two edge times and the stop time (s), those of the characteriser."""
    try:
        return run.timeline(run.SLEWS.index(SLEW), run.LOADS.index(LOAD))
    except ValueError:
        raise ChainError(f"slew {SLEW} ns and load {LOAD} pF must be a point of the Liberty grid") from None


def pin_capacitance(library, cell, pin):
    """Return the capacitance of a cell's input pin from a Liberty file (pF)."""
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise ChainError(f"cannot read the Liberty {library}: {error.strerror}") from None
    try:
        cells = liberty.read(text).cells
    except LibertyError as error:
        raise ChainError(f"{library}: {error}") from None
    if cell not in cells:
        raise ChainError(f"{library} has no cell {cell}")
    for found in cells[cell].pins:
        if found.name == pin and found.direction == "input" and found.capacitance > 0:
            return found.capacitance
    raise ChainError(f"{library}: {cell} has no input pin {pin} with a capacitance")


PATH_LINE = re.compile(r"^\s*(?:-?\d+\.\d+\s+)+?(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$")
MARKER = re.compile(r"^chain: (\S+) (rise|fall)$")


def check_log(text):
    """Refuse an OpenSTA log with an error or a warning, which can leave a command without its objects."""
    problems = [line.strip() for line in text.splitlines() if re.match(r"\s*(error|warning)\b", line, re.I)]
    if problems:
        raise ChainError(f"OpenSTA reported: {problems[0]}")


def parse_sta(text, pins):
    """Return {(pin, edge): (arrival, cause)} from the reports of an OpenSTA log, refusing any gap."""
    check_log(text)
    lines = text.splitlines()
    if "chain: done" not in lines:
        raise ChainError("the OpenSTA log stops before the end of its script")

    # split the log at the markers
    blocks, current = {}, None
    for line in lines:
        match = MARKER.match(line)
        if match:
            current = (match.group(1), match.group(2))
            if current in blocks:
                raise ChainError(f"the OpenSTA log reports {current[0]} {current[1]} twice")
            blocks[current] = []
        elif line == "chain: done":
            current = None
        elif current is not None:
            blocks[current].append(line)

    arrivals = {}
    for pin in pins:
        for edge, mark in EDGES.items():
            if (pin, edge) not in blocks:
                raise ChainError(f"the OpenSTA log has no report for {pin} {edge}")
            arrivals[(pin, edge)] = parse_path(blocks[(pin, edge)], pin, edge, mark)
    return arrivals


def parse_path(block, pin, edge, mark):
    """Return (arrival, cause) of a pin's edge on one full path report."""
    where = f"OpenSTA path to {pin} {edge}"
    if any("No paths found" in line for line in block):
        raise ChainError(f"{where}: no path found")
    stripped = [line.strip() for line in block]
    if "Path Type: max" not in stripped:
        raise ChainError(f"{where}: not a max path report")
    if f"Endpoint: {pin} (internal path endpoint clocked by vclk)" not in stripped:
        raise ChainError(f"{where}: the path does not end at {pin}")
    steps = []
    for line in block:
        match = PATH_LINE.match(line)
        if match:
            steps.append((float(match.group(1)), match.group(2), match.group(3), match.group(4)))
    starts = [step for step in steps if step[3] == "in" and step[2] in ("in", "in_n")]
    if len(starts) != 1:
        raise ChainError(f"{where}: the path does not start at one chain input")
    _, start_mark, start, _ = starts[0]
    rises = (start_mark == "^") == (start == "in")
    found = [step for step in steps if step[2] == pin]
    if len(found) != 1 or found[0][1] != mark:
        raise ChainError(f"{where}: the report has no {mark} line for {pin}")
    return found[0][0], "rise" if rises else "fall"


def load_waves(path, saved):
    """Return the time and every saved vector of one run, refusing a missing, garbled or short file."""
    name = Path(path).name
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ChainError(f"ngspice output {name} is missing or garbled: {error}") from None
    if data.shape[1] != 2 * len(saved) or data.shape[0] < 10 or not numpy.isfinite(data).all():
        raise ChainError(f"ngspice output {name} is garbled: {data.shape[1]} columns, {2 * len(saved)} expected")
    time = data[:, 0]
    stop = timeline()[3]
    if time[-1] < stop * (1 - 1e-6):
        raise ChainError(f"ngspice output {name} stops at {time[-1]:.4g} s, before {stop:.4g} s")
    return time, {vector: data[:, 2 * column + 1] for column, vector in enumerate(saved)}


def output_delays(time, wave, nets, vdd):
    """Return {(pin, edge): (delay, cause)} in ns for the named vectors, on both input edges."""
    ramp, t1, t2, stop = timeline()
    delays = {}
    for cause, start, end in (("rise", t1, t2), ("fall", t2, stop)):
        window = (time >= start - 1e-15) & (time <= end + 1e-15)
        middle = start + ramp / 2
        for vector, pin in nets.items():
            if vector not in wave:
                raise ChainError(f"the ngspice output has no {vector}")
            values = wave[vector]

            # check both ends settled and switched
            before = numpy.interp(start, time, values)
            after = numpy.interp(end, time, values)
            for level in (before, after):
                if min(level, vdd - level) > run.SETTLED * vdd + 1e-9:
                    raise SwitchError(f"{pin} has not settled ({level:.3f} V) around the {cause} edge of the input")
            if abs(after - before) < vdd / 2:
                raise SwitchError(f"{pin} does not switch on the {cause} edge of the input")

            edge = "rise" if after > before else "fall"
            try:
                crossing = run.cross(time[window], values[window], run.DELAY * vdd, edge == "rise")
            except CharError as error:
                raise ChainError(f"{pin} {edge}: {error}") from None
            if (pin, edge) in delays:
                raise ChainError(f"{pin} {edge}s on both edges of the input")
            delays[(pin, edge)] = ((crossing - middle) * 1e9, cause)
    return delays


def parse_waves(path, saved, nets, vdd):
    """Return {(pin, edge): (delay, cause)} in ns from the waveforms of one run."""
    time, wave = load_waves(path, saved)
    return output_delays(time, wave, nets, vdd)


def compare(spice, sta):
    """Return an Edge for every output edge, refusing edges that one side lacks or times from the other input edge."""
    if set(spice) != set(sta):
        missing = sorted(set(spice) ^ set(sta))[0]
        raise ChainError(f"{missing[0]} {missing[1]} is timed on one side only")
    edges = []
    for key in spice:
        delay, cause = spice[key]
        arrival, sta_cause = sta[key]
        if cause != sta_cause:
            raise ChainError(f"{key[0]} {key[1]} follows the {cause} input edge in ngspice and the {sta_cause} "
                             f"edge in OpenSTA")
        if not delay > 0:
            raise ChainError(f"{key[0]} {key[1]} has a delay of {delay * 1e3:.1f} ps in ngspice")
        edges.append(Edge(key[0], key[1], cause, delay, arrival))
    return edges


def judge(edges, limit=LIMIT):
    """Return the worst edge (most optimistic OpenSTA) and every edge beyond the limit."""
    if not edges:
        raise ChainError("no edge to judge")
    worst = min(edges, key=lambda edge: edge.error)
    failing = [edge for edge in edges if edge.error < limit]
    return worst, failing

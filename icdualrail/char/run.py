"""Characteriser"""

import itertools
import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy

from icdualrail.char.model import Arc, Cell, Corner, Pin, Power, Table

# grid of input slew (20 to 80 %, ns) and output load (pF): the kit's slews and loads for x1 outputs,
# and one more slew halfway up the first step and the last. Between 1.263 and 2.5074 ns the full
# adder's output slew bends by 5.3 %, more than signoff's arcs check of the reverse-bias Liberty allows
# between grid points, and a 5 x 5 grid of the kit's points bends by up to 6.6 %. Over the kit's first
# step output slews bend too: inv_x1's rising slew at slow with VBN = -0.4 V by 5.4 % at 57.6 ps and
# 6 fF, and DCVSL falling slews by up to 2.2 times the check's bound of 5 % or 2 ps.
SLEWS = [0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.885, 2.5074]

# The output inverters of a cell whose inputs feed pass-device sources follow a slow inner node, and
# their output slew bends between 0.6408 and 1.263 ns by more than the arcs check allows (cpl_fa_x1 S
# falling at 0.95 ns and 45 fF: 10 % off the straight line), so such a cell takes one more slew
# halfway up that step.
PASS_SLEWS = sorted(SLEWS + [0.9519])

# The DCVSL full adder keeps the kit's first step. With the slew at 0.0576 ns, signoff's arcs check of
# the reverse-bias files samples its rising S_N slews after CI between grid points where they miss on
# either grid: the sum tree's top inner nodes share their charge with S_N as CI switches.
KIT_STEP_SLEWS = [slew for slew in SLEWS if slew != 0.0576]
KIT_STEP_CELLS = ("dcvsl_fa_x1",)
LOADS = [0.001, 0.004, 0.008, 0.016, 0.032, 0.064, 0.1]

# thresholds, as shares of each pin's swing
DELAY = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# a straight ramp from 0 to 100 % takes the 20-to-80 % slew over this share
RAMP_SHARE = SLEW_HIGH - SLEW_LOW

# time allowed for an output to settle: a fixed part, plus a part per pF of load and per ns of ramp.
# The fixed part of 2 ns covers the slowest flip at the smallest load, where a stacked tree barely
# overcomes its pMOS load: dcvsl_fa_x1 from B to S_N at slow with VBN = -0.4 V takes 0.64 ns to
# the midpoint. The tree widths are held to a sizing at which every case settles in this window.
SETTLE_NS = 2.0
SETTLE_NS_PER_PF = 100.0
SETTLE_RAMPS = 3.0

# An inner node that a pass device charges keeps creeping up for microseconds, so an arc from the DC
# operating point differs from one after any real rest by 10 % or more. Each edge of a cell whose
# input feeds a pass device comes after the same input's opposite edge and this rest, which the cell's
# step_ns in the signoff configurations matches. The part per pF lets a keeperless output that a
# degraded high pulls low reach its rail: at slow with VBN = -0.4 V and 100 fF it was still 76 mV
# above VSS after 12 ns and 2 mV after 30 ns.
PASS_REST_NS = 10.0
PASS_REST_NS_PER_PF = 200.0

# largest time step as a share of the input ramp
STEP_SHARE = 0.1

# Step finely only where the cell switches. Each edge gets a window from WINDOW_LEAD steps before its
# ramp to the end of the ramp plus WINDOW_LOADS output times and WINDOW_NS, where an output time is
# LOAD_NS_PER_PF per pF of load. In the window the largest step is STEP_SHARE of the ramp or of one
# output time, whichever is longer, and outside it ngspice steps up to a fiftieth of the run. A run
# that needs no more than WINDOW_STEPS steps of STEP_SHARE of its ramp keeps that step throughout,
# because the windows save little there.
LOAD_NS_PER_PF = 10.0
WINDOW_LOADS = 3.0
WINDOW_NS = 0.2
WINDOW_LEAD = 2
WINDOW_STEPS = 200

# an output has settled within this share of the swing from its rail
SETTLED = 0.05

# point of the grid at which pin capacitance is taken (slew index, load index)
CAPACITANCE_POINT = (2, 0)

CORNERS = {
    "typ": Corner("typ", "tt", 1.2, 25.0),
    "slow": Corner("slow", "ss", 1.08, 125.0),
}

# supported body bias of the vbn library (V), and the name that each end adds to its Liberty
BIAS_RANGE = (-0.4, 0.0)
BIAS_ENDS = {0.0: "", -0.4: "rbb"}

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"


class CharError(Exception):
    """A cell, netlist or simulation that cannot be characterised."""


def body_bias(value):
    """Return a VBN value in volts, refusing one that is missing, garbled or outside the supported range."""
    if value is None or (isinstance(value, str) and not value.strip()):
        raise CharError("no VBN value given")
    try:
        volts = float(value)
    except (TypeError, ValueError):
        raise CharError(f"VBN value '{value}' is not a number of volts") from None
    if not math.isfinite(volts):
        raise CharError(f"VBN value '{value}' is not a finite number")
    low, high = BIAS_RANGE
    if not low - 1e-9 <= volts <= high + 1e-9:
        raise CharError(f"VBN = {volts:g} V is outside the supported range, {low:g} to {high:g} V")
    return round(volts, 6) + 0.0


def corner(name, vbn):
    """Return a characterisation corner: a locked corner by name, at one body bias."""
    if name not in CORNERS:
        raise CharError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})")
    return replace(CORNERS[name], vbn=body_bias(vbn))


def label(corner):
    """Return the corner's name as its Liberty carries it: typ, or typ_rbb at the reverse-bias end."""
    end = BIAS_ENDS.get(corner.vbn)
    if end is None:
        end = f"vbn{round(corner.vbn * 1000):+d}mv".replace("-", "m").replace("+", "")
    return f"{corner.name}_{end}" if end else corner.name


def timeline(slew_index, load_index, slews=SLEWS, loads=LOADS):
    """Return the input ramp, the two edge times and the stop time of one run."""
    ramp = slews[slew_index] / RAMP_SHARE * 1e-9
    settle = (SETTLE_NS + SETTLE_NS_PER_PF * loads[load_index]) * 1e-9 + SETTLE_RAMPS * ramp
    t1 = settle / 4
    t2 = t1 + ramp + settle
    return ramp, t1, t2, t2 + ramp + settle


def rested_timeline(slew_index, load_index, slews=SLEWS, loads=LOADS):
    """Return the input ramp, the lead-in edge, the two measured edge times and the stop time of a rested run."""
    ramp = slews[slew_index] / RAMP_SHARE * 1e-9
    settle = (SETTLE_NS + SETTLE_NS_PER_PF * loads[load_index]) * 1e-9 + SETTLE_RAMPS * ramp
    rest = max(settle, (PASS_REST_NS + PASS_REST_NS_PER_PF * loads[load_index]) * 1e-9)
    t0 = settle / 4
    t1 = t0 + ramp + rest
    t2 = t1 + ramp + rest
    return ramp, t0, t1, t2, t2 + ramp + rest


def rested_ramps(vdd, ramp, t0, t1, t2):
    """Return the PWL points of a rail that falls at t0, rises at t1 and falls at t2, and those of its complement."""
    corners = (t0, t0 + ramp, t1, t1 + ramp, t2, t2 + ramp)
    up = " ".join(f"{time!r} {level}" for time, level in zip((0.0,) + corners, (vdd, vdd, 0, 0, vdd, vdd, 0)))
    down = " ".join(f"{time!r} {level}" for time, level in zip((0.0,) + corners, (0, 0, vdd, vdd, 0, 0, vdd)))
    return up, down


def ramps(vdd, ramp, t1, t2):
    """Return the PWL points of a rail that rises at t1 and falls at t2, and those of its complement.

    The times are written in full, so that each corner lies exactly on the time that the measurements
    take. A corner rounded early lets the leakage read at the end of a half pick up the next edge.
    """
    corners = (t1, t1 + ramp, t2, t2 + ramp)
    up = " ".join(f"{time!r} {level}" for time, level in zip((0.0,) + corners, (0, 0, vdd, vdd, 0)))
    down = " ".join(f"{time!r} {level}" for time, level in zip((0.0,) + corners, (vdd, vdd, 0, 0, vdd)))
    return up, down


class Steps:
    """Time steps of one run: at most STEP_SHARE of the ramp over the whole transient."""

    netlist = ()

    def control(self, saved, ramp, t1, t2, stop, load):
        step = ramp * STEP_SHARE
        return ["delete all", "save " + " ".join(saved), f"tran {step / 2:.6g} {stop:.6g} 0 {step:.6g}"]


class WindowSteps(Steps):
    """Time steps of one run: short in a window around each input edge and free elsewhere."""

    netlist = ("b_elapsed elapsed 0 v=time",)

    def control(self, saved, ramp, t1, t2, stop, load):
        if stop <= WINDOW_STEPS * STEP_SHARE * ramp:
            return super().control(saved, ramp, t1, t2, stop, load)
        output = LOAD_NS_PER_PF * load * 1e-9
        step = STEP_SHARE * max(ramp, output)
        keep = ["delete all", "save " + " ".join(saved + ["v(elapsed)"])]

        # Without a largest step ngspice takes the tran step, or a fiftieth of the run once
        # nostepsizelimit is set, and it reads both again on each resume. The pauses are conditions on
        # a source that follows time, because a stop on time itself sets a breakpoint and restarts the step.
        lead = WINDOW_LEAD * step
        lines = keep + ["set nostepsizelimit", f"stop when v(elapsed) > {t1 - lead!r}", f"tran {step:.6g} {stop!r}"]
        for start, pause in ((t1, t2 - lead), (t2, None)):
            end = start + ramp + WINDOW_LOADS * output + WINDOW_NS * 1e-9
            lines += keep + ["unset nostepsizelimit", f"stop when v(elapsed) > {end!r}", "resume"]
            lines += keep + ["set nostepsizelimit"]
            if pause:
                lines.append(f"stop when v(elapsed) > {pause!r}")
            lines.append("resume")
        return lines


# the stepping before the windows, which tests/test_char_steps.py holds the windows to
REFERENCE_STEPS = Steps()
STEPS = WindowSteps()


def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models" / "cornerMOSlv.lib").is_file():
        raise CharError(f"no IHP SG13G2 ngspice models under {path}")
    return path


def spiceinit(folder):
    """Write the ngspice start-up file of a run: one thread and the kit's compiled models."""
    kit = kit_ngspice()
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {kit / 'osdi' / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def subckt_ports(netlist, name):
    """Return the port order of a cell's subcircuit in an extracted netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharError(f"{name}: cannot read the netlist {netlist}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharError(f"{name}: {netlist} has no .subckt {name}")


def header(corner, netlist, title):
    kit = kit_ngspice()
    return [
        f"* {title} at {corner.name} ({corner.process}, {corner.vdd} V, {corner.temp} C, VBN {corner.vbn:g} V)",
        f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".temp {corner.temp}",
        f".include {Path(netlist).resolve()}",
        OPTIONS,
    ]


def supplies(corner):
    return [f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0", f"vvbn vbn 0 {corner.vbn:g}"]


class Job:
    """The transients of one cell at one corner: every switching pair and side state over the grid."""

    def __init__(self, circuit, netlist, corner, folder, steps=STEPS):
        self.circuit = circuit
        self.steps = steps
        self.netlist = netlist
        self.corner = replace(corner, vbn=body_bias(corner.vbn))
        self.folder = Path(folder)
        self.ports = subckt_ports(netlist, circuit.name)
        names = set(circuit.port_names)
        if set(self.ports) != names:
            raise CharError(f"{circuit.name}: the netlist's ports {self.ports} differ from the cell's")
        self.inputs = [port.name for port in circuit.ports if port.direction == "INPUT" and not port.name.endswith("_N")]
        self.paired = {name for name in self.inputs if f"{name}_N" in names}
        self.outputs = [port.name for port in circuit.ports if port.direction == "OUTPUT"]
        self.cases = list(self.switching_cases())
        diffusion = {net for device in circuit.devices for net in (device.drain, device.source)}
        self.rested = any(port.direction == "INPUT" and port.name in diffusion for port in circuit.ports)
        self.slews = PASS_SLEWS if self.rested else KIT_STEP_SLEWS if circuit.name in KIT_STEP_CELLS else SLEWS
        self.loads = LOADS

    def timeline(self, slew_index, load_index):
        """Return the input ramp, the two measured edge times and the stop time of one run."""
        if self.rested:
            ramp, _, t1, t2, stop = rested_timeline(slew_index, load_index, self.slews, self.loads)
            return ramp, t1, t2, stop
        return timeline(slew_index, load_index, self.slews, self.loads)

    def edges(self, vdd, slew_index, load_index):
        """Return the PWL points of the switching rail and of its complement."""
        if self.rested:
            ramp, t0, t1, t2, _ = rested_timeline(slew_index, load_index, self.slews, self.loads)
            return rested_ramps(vdd, ramp, t0, t1, t2)
        ramp, t1, t2, _ = timeline(slew_index, load_index, self.slews, self.loads)
        return ramps(vdd, ramp, t1, t2)

    def rails(self, name):
        """Return the rails of one input: the pair of a dual-rail input, or the single rail of a static cell."""
        return [name, f"{name}_N"] if name in self.paired else [name]

    def switching_cases(self):
        """Yield (input, side state) for every side state in which the input moves an output."""
        function = self.function()
        for name in self.inputs:
            others = [other for other in self.inputs if other != name]
            for values in itertools.product((False, True), repeat=len(others)):
                side = dict(zip(others, values))
                low = function(dict(side, **{name: False}))
                high = function(dict(side, **{name: True}))
                if low != high:
                    yield name, side

    def function(self):
        """Return a function from input values to output values, read from the circuit's Verilog."""
        expressions = {}
        for output, text in self.circuit.function.items():
            python = text.replace("~", " not ").replace("&", " and ").replace("|", " or ")
            python = python.replace("1'b1", "True").replace("1'b0", "False")
            expressions[output] = compile(python.strip(), output, "eval")

        def evaluate(values):
            return tuple(bool(eval(code, {}, dict(values))) for code in expressions.values())

        return evaluate

    def columns(self):
        """Return the vectors that each run saves, in the order of its output file."""
        rails = self.inputs + [f"{name}_N" for name in self.inputs if name in self.paired]
        saved = [f"v({rail.lower()})" for rail in rails]
        saved += [f"v({output.lower()})" for output in self.outputs]
        return saved + ["i(vvdd)"] + [f"i(v_{rail.lower()})" for rail in rails]

    def deck(self, cases=None, points=None):
        """Return the ngspice deck of some cases (all by default) at some grid points (all by default),
        its runs (case, slew, load) and columns."""
        cases = range(len(self.cases)) if cases is None else cases
        if points is None:
            points = list(itertools.product(range(len(self.slews)), range(len(self.loads))))
        vdd = self.corner.vdd
        lines = header(self.corner, self.netlist, f"{self.circuit.name} arcs")
        lines.append(f"xdut {' '.join(port.lower() for port in self.ports)} {self.circuit.name}")
        lines += supplies(self.corner)
        for output in self.outputs:
            lines.append(f"cl_{output.lower()} {output.lower()} 0 1e-15")
        lines += list(self.steps.netlist)

        # one source per rail; the switching pair follows the ramps, the others hold
        runs = [(index, slew_index, load_index) for index in cases for slew_index, load_index in points]
        for name in self.inputs:
            lines += [f"v_{rail.lower()} {rail.lower()} 0 pwl(0 0)" for rail in self.rails(name)]
        saved = self.columns()
        control = [".control"]
        for number, (index, slew_index, load_index) in enumerate(runs):
            name, side = self.cases[index]
            ramp, t1, t2, stop = self.timeline(slew_index, load_index)
            # alter the loads in place, because alterparam needs a reset, which reloads the models each run
            control += [f"alter cl_{output.lower()} = {self.loads[load_index] * 1e-12:.6g}" for output in self.outputs]
            for rail in self.inputs:
                if rail == name:
                    up, down = self.edges(vdd, slew_index, load_index)
                else:
                    level = vdd if side[rail] else 0.0
                    up = f"0 {level} 1 {level}"
                    down = f"0 {vdd - level} 1 {vdd - level}"
                control.append(f"alter @v_{rail.lower()}[pwl] = [ {up} ]")
                if rail in self.paired:
                    control.append(f"alter @v_{rail.lower()}_n[pwl] = [ {down} ]")
            control += self.steps.control(saved, ramp, t1, t2, stop, self.loads[load_index])
            control += [f"wrdata run{number}.txt " + " ".join(saved), "destroy all"]
        control += ["quit", ".endc", ".end"]
        return "\n".join(lines + control) + "\n", runs, saved

    def simulate(self, index, points=None):
        """Run the transients of one case in its own folder; return its records by (case, slew, load)."""
        folder = self.folder / f"case{index}"
        deck, runs, columns = self.deck([index], points)
        run_ngspice(folder, deck, self.circuit.name)
        records = {run: self.timing(number, *run, columns, folder) for number, run in enumerate(runs)}

        # drop the waveforms once read, since they fill hundreds of MB and every signoff fault copies the build
        for number in range(len(runs)):
            (folder / f"run{number}.txt").unlink()
        return records

    def timing(self, number, index, slew_index, load_index, columns, folder=None):
        """Return the delays, slews, energies and input charges of one run, both input edges."""
        path = Path(folder or self.folder) / f"run{number}.txt"
        try:
            data = numpy.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise CharError(f"{self.circuit.name}: ngspice output {path.name} is missing or garbled: {error}") from None
        if data.shape[1] != 2 * len(columns) or data.shape[0] < 10:
            raise CharError(f"{self.circuit.name}: ngspice output {path.name} has {data.shape[1]} columns, "
                            f"not {2 * len(columns)}")
        time = data[:, 0]
        wave = {name: data[:, 2 * column + 1] for column, name in enumerate(columns)}
        vdd = self.corner.vdd
        name, _ = self.cases[index]
        ramp, t1, t2, stop = self.timeline(slew_index, load_index)
        results = []
        for edge, start, end in (("rise", t1, t2), ("fall", t2, stop)):
            window = (time >= start - 1e-15) & (time <= end + 1e-15)
            record = {"input": name, "edge": edge, "outputs": {}}
            middle = start + ramp / 2

            # both arcs of the pair take this midpoint, so the rails must have moved in opposite directions
            for rail, direction in zip(self.rails(name), (1 if edge == "rise" else -1, -1 if edge == "rise" else 1)):
                values = wave[f"v({rail.lower()})"]
                moved = numpy.interp(end, time, values) - numpy.interp(start, time, values)
                if direction * moved <= 0.5 * vdd:
                    raise CharError(f"{self.circuit.name}: {name} and {name}_N do not switch in opposite directions "
                                    f"on the {edge} edge at slew {self.slews[slew_index]} ns, load {self.loads[load_index]} pF")
            for output in self.outputs:
                values = wave[f"v({output.lower()})"]
                before = numpy.interp(start, time, values)
                after = numpy.interp(end, time, values)
                for level in (before, after):
                    if min(level, vdd - level) > SETTLED * vdd + 1e-9:
                        raise CharError(f"{self.circuit.name}: {output} has not settled ({level:.3f} V) around the "
                                        f"{edge} edge of {name} at slew {self.slews[slew_index]} ns, load {self.loads[load_index]} pF")
                if abs(after - before) < 0.5 * vdd:
                    continue
                rising = after > before
                crossing = lambda share: cross(time[window], values[window], share * vdd, rising)
                delay = crossing(DELAY) - middle
                low, high = crossing(SLEW_LOW), crossing(SLEW_HIGH)
                record["outputs"][output] = ("rise" if rising else "fall", delay * 1e9, (high - low if rising else low - high) * 1e9)
            # energy from VDD, less the leakage at both settled ends and the charge of the rising load
            current = wave["i(vvdd)"]
            supply = -numpy.trapezoid(current[window], time[window]) * vdd
            leak = -vdd * 0.5 * (numpy.interp(start, time, current) + numpy.interp(end, time, current)) * (end - start)
            rising = sum(direction == "rise" for direction, _, _ in record["outputs"].values())
            record["energy"] = (supply - leak - rising * self.loads[load_index] * 1e-12 * vdd ** 2) * 1e12
            record["charge"] = {rail: -numpy.trapezoid(wave[f"i(v_{rail.lower()})"][window], time[window])
                                for rail in self.rails(name)}
            results.append(record)
        return results

    def states(self):
        """Return every input state, true rails only."""
        return [dict(zip(self.inputs, values)) for values in itertools.product((False, True), repeat=len(self.inputs))]

    def leakage_deck(self, states):
        """Return the ngspice deck of one operating point for each input state."""
        circuit, corner = self.circuit, self.corner
        lines = header(corner, self.netlist, f"{circuit.name} leakage")

        # solve each point to a tight tolerance, because the transient's reltol leaves residues of
        # tens of nA, which put a kept node above VDD and gave cpl_fa_x1 a negative leakage
        lines.append(LEAKAGE_OPTIONS)
        lines.append(f"xdut {' '.join(port.lower() for port in self.ports)} {circuit.name}")
        lines += supplies(corner)
        rails = [port.name for port in circuit.ports if port.direction == "INPUT"]
        lines += [f"v_{rail.lower()} {rail.lower()} 0 0" for rail in rails]

        # leak a pin that nothing drives (the bias tap's VREF) to ground, because an open node has no
        # operating point
        loose = [port.name for port in circuit.ports
                 if port.direction == "INOUT" and port.use == "SIGNAL" and port.name.lower() not in ("vdd", "vss", "vbn")]
        lines += [f"r_{name.lower()} {name.lower()} 0 1g" for name in loose]
        sources = [("vdd", "vvdd"), ("vss", "vvss"), ("vbn", "vvbn")]
        sources += [(rail.lower(), f"v_{rail.lower()}") for rail in rails]
        lines.append(".control")
        for number, state in enumerate(states):
            for rail in rails:
                level = state[rail[:-2]] if rail.endswith("_N") else state[rail]
                if rail.endswith("_N"):
                    level = not level
                lines.append(f"alter v_{rail.lower()} dc = {corner.vdd if level else 0}")
            # sum the power of every source, because a pass-fed input can carry a cell's leakage
            # into VDD, so that VDD alone would give a negative figure
            power = " + ".join(f"v({node})*i({source})" for node, source in sources)
            lines += ["op", f"let power = -({power})", f"echo leak{number} = $&power > leak{number}.txt"]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def leakage(self):
        """Return the static power of every source (pW) in every input state, from one operating point each."""
        circuit, corner, folder = self.circuit, self.corner, self.folder / "leakage"
        states = self.states()
        run_ngspice(folder, self.leakage_deck(states), circuit.name)
        values = []
        for number in range(len(states)):
            path = folder / f"leak{number}.txt"
            try:
                words = path.read_text().split()
                power = float(words[-1])
                if not math.isfinite(power):
                    raise ValueError(power)
            except (OSError, ValueError, IndexError):
                raise CharError(f"{circuit.name}: the leakage output {path.name} is missing or garbled") from None
            values.append(power * 1e12)
        return values


def cross(time, values, level, rising):
    """Return the first time a waveform crosses a level in one direction, by linear interpolation."""
    above = values >= level if rising else values <= level
    hits = numpy.nonzero(above)[0]
    if len(hits) == 0 or hits[0] == 0:
        raise CharError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V")
    index = hits[0]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def run_ngspice(folder, deck, name):
    """Run one ngspice deck in its folder; raise CharError when it fails."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "deck.sp").write_text(deck)
    with open(folder / "ngspice.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, OMP_NUM_THREADS="1"))
        except OSError as error:
            raise CharError(f"{name}: ngspice could not start: {error.strerror}") from None
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        last = errors[:1] or text.splitlines()[-1:] or ["no output"]
        raise CharError(f"{name}: ngspice failed in {folder}: {last[0]}")


def when(state, inputs, paired=None):
    """Return the Liberty condition of an input state, both rails of each pair named.

    paired names the inputs that have a complement rail; all of them by default. A single-rail
    input is named alone.
    """
    terms = []
    for name in inputs:
        terms.append(name if state[name] else f"!{name}")
        if paired is None or name in paired:
            terms.append(f"!{name}_N" if state[name] else f"{name}_N")
    return "&".join(terms)


def table(grid, slews=SLEWS, loads=LOADS):
    """Return a Table from {(slew index, load index): value}."""
    return Table(list(slews), list(loads),
                 [[round(grid[(s, c)], 6) for c in range(len(loads))] for s in range(len(slews))])


def worst(records, job, name, output, cases=None):
    """Return the sense and the worst delay, its slew and the largest energy of each output edge.

    Each entry is the slowest of the given side states (all of the input's by default) and input
    edges that give that output edge; the slew is taken from the same run, so that the pair
    describes one simulation.
    """
    if cases is None:
        cases = [index for index, (case_input, _) in enumerate(job.cases) if case_input == name]
    grids = {"rise": {}, "fall": {}}
    energy = {"rise": {}, "fall": {}}
    edges = set()
    for index in cases:
        for slew_index in range(len(job.slews)):
            for load_index in range(len(job.loads)):
                key = (slew_index, load_index)
                for record in records[(index, slew_index, load_index)]:
                    if output not in record["outputs"]:
                        continue
                    direction, delay, slew = record["outputs"][output]
                    edges.add((record["edge"], direction))
                    if key not in grids[direction] or delay > grids[direction][key][0]:
                        grids[direction][key] = (delay, slew)
                    energy[direction][key] = max(energy[direction].get(key, float("-inf")), record["energy"])
    if not edges:
        return None
    full = len(job.slews) * len(job.loads)
    if any(len(grid) != full for grid in grids.values()):
        raise CharError(f"{job.circuit.name}: {name} to {output} does not give both output edges at every point")
    if edges == {("rise", "rise"), ("fall", "fall")}:
        sense = "positive_unate"
    elif edges == {("rise", "fall"), ("fall", "rise")}:
        sense = "negative_unate"
    else:
        sense = "non_unate"
    return sense, grids, energy


# operating-point tolerances of the leakage runs
LEAKAGE_OPTIONS = ".option reltol=1e-6 abstol=1e-15 vntol=1e-9"

# Liberty note on an input that drives pass-device sources
PASS_NOTE = ("feeds pass-device sources: the capacitance is the charge drawn from an ideal ramp over "
             "the swing, gate charge and the charge passed into the cell's inner nodes")

OPPOSITE = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "non_unate"}


def rail_arcs(records, job, name, output):
    """Return the arcs from both rails of one input pair to one output, and the energy of its events.

    The pair always switches together, with the complement rail falling as the true rail rises, so
    both rails' arcs carry the same tables, taken from the midpoint that the two ramps share, and
    the complement's sense is the opposite. Where the side state decides the sense (an XOR), each
    side state gets arcs of its own under a `when` condition; otherwise one arc takes the slowest
    side state.
    """
    cases = [index for index, (case_input, _) in enumerate(job.cases) if case_input == name]
    senses = {}
    for index in cases:
        found = worst(records, job, name, output, [index])
        if found is not None:
            senses[index] = found[0]
    if not senses:
        return [], None
    groups = [("", list(senses))]
    if len(set(senses.values())) > 1:
        groups = [(when(job.cases[index][1], [other for other in job.inputs if other != name], job.paired), [index])
                  for index in senses]
    arcs = []
    for condition, indices in groups:
        sense, grids, _ = worst(records, job, name, output, indices)
        tables = dict(cell_rise=table({key: value[0] for key, value in grids["rise"].items()}, job.slews, job.loads),
                      cell_fall=table({key: value[0] for key, value in grids["fall"].items()}, job.slews, job.loads),
                      rise_transition=table({key: value[1] for key, value in grids["rise"].items()}, job.slews, job.loads),
                      fall_transition=table({key: value[1] for key, value in grids["fall"].items()}, job.slews, job.loads))
        arcs.append(Arc(name, output, sense, when=condition, **tables))
        if name in job.paired:
            arcs.append(Arc(f"{name}_N", output, OPPOSITE[sense], when=condition, **tables))
    _, _, energy = worst(records, job, name, output, list(senses))
    return arcs, energy


def capacitances(records, job, rail):
    """Return (rise, fall) capacitance of one input rail (pF): the largest charge over swing."""
    name = rail[:-2] if rail.endswith("_N") else rail
    cases = [index for index, (case_input, _) in enumerate(job.cases) if case_input == name]
    point = (job.slews.index(SLEWS[CAPACITANCE_POINT[0]]), CAPACITANCE_POINT[1])
    rise, fall = 0.0, 0.0
    for index in cases:
        for record in records[(index, *point)]:
            charge = abs(record["charge"][rail]) / job.corner.vdd * 1e12
            rail_rises = (record["edge"] == "rise") != rail.endswith("_N")
            if rail_rises:
                rise = max(rise, charge)
            else:
                fall = max(fall, charge)
    return rise, fall


def assemble(job, records, leak, area):
    """Return the Liberty figures of one cell from its transients and leakage, as a model.Cell."""
    circuit = job.circuit

    # timing from both rails of every pair, and the internal energy of each event on the first output it moves
    arcs, powers = [], []
    for name in job.inputs:
        owner = None
        for output in job.outputs:
            found, energy = rail_arcs(records, job, name, output)
            arcs += found
            if found and owner is None:
                owner = output
                powers.append(Power(name, output, rise_power=table(energy["rise"], job.slews, job.loads),
                                    fall_power=table(energy["fall"], job.slews, job.loads)))

    # pins; an input on a pass device's source or drain also carries the charge of the nodes it feeds
    diffusion = {net for device in circuit.devices for net in (device.drain, device.source)}
    pins = []
    for port in circuit.ports:
        if port.use != "SIGNAL":
            continue
        if port.direction == "INPUT":
            rise, fall = capacitances(records, job, port.name) if job.cases else (0.0, 0.0)
            note = PASS_NOTE if port.name in diffusion else ""
            pins.append(Pin(port.name, "input", round((rise + fall) / 2, 6), round(rise, 6), round(fall, 6),
                            max_transition=SLEWS[-1], note=note))
        elif port.direction == "OUTPUT":
            pins.append(Pin(port.name, "output", function=liberty_function(circuit.function[port.name]),
                            max_capacitance=LOADS[-1]))

    # leakage in every legal input state
    if job.inputs:
        leakage = [(when(state, job.inputs, job.paired), round(value, 6)) for state, value in zip(job.states(), leak)]
    else:
        leakage = [("", round(leak[0], 6))]

    pg = ["VDD", "VSS"]
    if any(device.body == "VBN" for device in circuit.devices) or "VBN" in circuit.port_names:
        pg.append("VBN")
    return Cell(circuit.name, area, pg, pins, arcs, powers, leakage, circuit.about)


def characterise_all(items, jobs=1, log=None):
    """Return a model.Cell for each (circuit, netlist, corner, folder, area), with every run in one pool.

    Each case of each cell and each leakage run is its own ngspice process, so cells, corners and
    bias ends share the cores. The largest cells go first, so that no long run starts last.
    """
    prepared = [Job(circuit, netlist, corner, folder) for circuit, netlist, corner, folder, _ in items]
    units = [(job, index) for job in sorted(prepared, key=lambda job: -len(job.cases)) for index in range(len(job.cases))]
    units += [(job, "leakage") for job in prepared]

    def one(unit):
        job, index = unit
        if log and (index == 0 or (index == "leakage" and not job.cases)):
            log(f"lib: {job.circuit.name} at {label(job.corner)}")
        return job.leakage() if index == "leakage" else job.simulate(index)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, units))

    # gather each job's records and leakage
    records = {id(job): {} for job in prepared}
    leaks = {}
    for (job, index), result in zip(units, results):
        if index == "leakage":
            leaks[id(job)] = result
        else:
            records[id(job)].update(result)
    return [assemble(job, records[id(job)], leaks[id(job)], area) for job, (*_, area) in zip(prepared, items)]


def characterise(circuit, netlist, corner, folder, area, jobs=1):
    """Return the Liberty figures of one cell at one corner and body bias as a model.Cell."""
    return characterise_all([(circuit, netlist, corner, folder, area)], jobs)[0]


def liberty_function(verilog):
    """Return a Liberty function from a Verilog expression of the circuit."""
    text = verilog.replace("1'b1", "1").replace("1'b0", "0").replace("~", "!")
    return " ".join(text.split())

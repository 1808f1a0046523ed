"""Kit-cell baseline block"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

from icdualrail import block, netcompare
from icdualrail.commandline import Parser

DESIGN = "icdr_adder_kit"

# place density of the library's block, so that both blocks spread alike
PLACE_DENSITY = 0.55

# kit Liberty in the flow's platform, which the flow itself times with
KIT_LIBERTY = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_{corner}.lib"
KIT_CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}


class BaselineError(Exception):
    """A netlist or a routed block that the baseline cannot use."""


def bus(net):
    """Return a net name as (base, index), with index None for a scalar."""
    found = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    return (found.group(1), int(found.group(2))) if found else (net, None)


def parse(text):
    """Return the module name, its ports as (direction, name, nets) and its instances as (cell, name, pins)."""
    try:
        found = netcompare.parse(text)
    except netcompare.NetcompareError as error:
        raise BaselineError(str(error)) from None

    # gather the port bits of each bus again
    ports = {}
    for bit, direction in found.ports.items():
        base, _ = bus(bit)
        ports.setdefault(base, (direction, base, []))[2].append(bit)
    instances = [(instance.cell, name, dict(instance.connections)) for name, instance in found.instances.items()]
    return found.name, list(ports.values()), instances


# Each dual-rail cell becomes kit gates on its true rails, and an inverter for each complement output.
# The complement inputs are dropped, and so is every inverter whose output nothing reads.
def buffer(name, pins):
    return [("sg13g2_buf_1", name, {"A": pins["A"], "X": pins["Y"]})]


def xor2(name, pins):
    return [("sg13g2_xor2_1", name, {"A": pins["A"], "B": pins["B"], "X": pins["Y"]})]


def and2(name, pins):
    return [("sg13g2_and2_1", name, {"A": pins["A"], "B": pins["B"], "X": pins["Y"]})]


def carry(name, a, b, carry_in, half, out):
    """Return CO = carry_in & half | a & b as an and2 and an a21o."""
    generate = f"{name}_generate"
    return [("sg13g2_and2_1", f"{name}_and", {"A": a, "B": b, "X": generate}),
            ("sg13g2_a21o_1", name, {"A1": carry_in, "A2": half, "B1": generate, "X": out})]


def maj3(name, pins, halves):
    # share the half sum of the same bit when an XOR of A and B exists, else make one
    half = halves.get(frozenset((pins["A"], pins["B"])))
    gates = []
    if half is None:
        half = f"{name}_half_sum"
        gates.append(("sg13g2_xor2_1", f"{name}_half", {"A": pins["A"], "B": pins["B"], "X": half}))
    return gates + carry(name, pins["A"], pins["B"], pins["C"], half, pins["Y"])


def full_adder(name, pins):
    half = f"{name}_half_sum"
    return [("sg13g2_xor2_1", f"{name}_half", {"A": pins["A"], "B": pins["B"], "X": half}),
            ("sg13g2_xor2_1", f"{name}_sum", {"A": half, "B": pins["CI"], "X": pins["S"]}),
            *carry(name, pins["A"], pins["B"], pins["CI"], half, pins["CO"])]


def tie(name, pins):
    # give each constant its own kit tie; the one that nothing reads is dropped below
    return [("sg13g2_tiehi", f"{name}_high", {"L_HI": pins["HI"]}), ("sg13g2_tielo", f"{name}_low", {"L_LO": pins["LO"]})]


def single_buffer(name, pins):
    return [("sg13g2_buf_2", name, {"A": pins["A"], "X": pins["Y"]})]


def inverter(name, pins):
    return [("sg13g2_inv_1", name, {"A": pins["A"], "Y": pins["Y"]})]


# kit gates of each dual-rail cell, and its complement outputs with their true rails
CELLS = {
    "dcvsl_buf_x1": (buffer, {"Y_N": "Y"}),
    "dcvsl_buf_x2": (buffer, {"Y_N": "Y"}),
    "dcvsl_xor2_x1": (xor2, {"Y_N": "Y"}),
    "dcvsl_maj3_x1": (maj3, {"Y_N": "Y"}),
    "dcvsl_and2_x1": (and2, {"Y_N": "Y"}),
    "dcvsl_fa_x1": (full_adder, {"S_N": "S", "CO_N": "CO"}),
    "cpl_fa_x1": (full_adder, {"S_N": "S", "CO_N": "CO"}),
    "cpl_fa_nokeeper_x1": (full_adder, {"S_N": "S", "CO_N": "CO"}),
    "tie": (tie, {}),
    "buf_x2": (single_buffer, {}),
    "inv_x1": (inverter, {}),
}

# output pins of the kit gates above
KIT_OUTPUTS = {"X", "Y", "L_LO", "L_HI"}


def translate(text, name=DESIGN):
    """Return the kit-cell version of a dual-rail netlist, single-rail on its true rails.

    A complement input port (A_N beside A) is dropped, and a complement output port (S_N beside S)
    is driven by an inverter.
    """
    _, ports, instances = parse(text)
    unknown = [(cell, instance) for cell, instance, _ in instances if cell not in CELLS]
    if unknown:
        raise BaselineError(f"cell {unknown[0][0]} of instance {unknown[0][1]} has no kit version")

    # keep the single-rail ports
    names = {port for _, port, _ in ports}
    kept = [(direction, port, nets) for direction, port, nets in ports
            if not (direction == "input" and port.endswith("_N") and port[:-2] in names)]
    dropped = {net for port in ports if port not in kept for net in port[2]}

    # kit gates, with the half sums first so that a carry can share them
    halves = {frozenset((pins["A"], pins["B"])): pins["Y"] for cell, _, pins in instances if cell == "dcvsl_xor2_x1"}
    gates = []
    for cell, instance, pins in instances:
        make, complements = CELLS[cell]
        gates += maj3(instance, pins, halves) if make is maj3 else make(instance, pins)
        for complement, true in complements.items():
            if pins.get(complement):
                label = re.sub(r"\W+", "_", pins[complement]).strip("_")
                gates.append(("sg13g2_inv_1", f"invert_{label}", {"A": pins[true], "Y": pins[complement]}))

    # drop what nothing reads, over and over, since an inverter may feed only another one
    outputs = {net for direction, _, nets in kept if direction == "output" for net in nets}
    while True:
        read = outputs | {net for _, _, pins in gates for pin, net in pins.items() if pin not in KIT_OUTPUTS}
        alive = [gate for gate in gates if any(net in read for pin, net in gate[2].items() if pin in KIT_OUTPUTS)]
        if len(alive) == len(gates):
            break
        gates = alive
    used = {net for _, _, pins in gates for net in pins.values()}
    if used & dropped:
        raise BaselineError(f"complement input {sorted(used & dropped)[0]} feeds a true rail")

    # wires as buses where the dual-rail netlist had buses
    port_nets = {net for _, _, nets in kept for net in nets}
    buses = {}
    for net in sorted(used - port_nets):
        base, index = bus(net)
        buses.setdefault(base, []).append(index)
    wires = []
    for base, indices in buses.items():
        if indices == [None]:
            wires.append(f"  wire {base};")
        else:
            wires.append(f"  wire [{max(indices)}:{min(indices)}] {base};")

    lines = [
        f"// {name}: kit-cell version of the dual-rail adder, single-rail on its true rails",
        "// Written by icdualrail from its block generator.",
        f"module {name} ({', '.join(port for _, port, _ in kept)});",
    ]
    for direction, port, nets in kept:
        indices = [bus(net)[1] for net in nets]
        width = "" if indices == [None] else f" [{max(indices)}:{min(indices)}]"
        lines.append(f"  {direction}{width} {port};")
    lines += wires
    for cell, instance, pins in gates:
        lines.append(f"  {cell} {instance} ({', '.join(f'.{pin}({net})' for pin, net in pins.items())});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def netlist(bits=block.BITS, name=DESIGN):
    """Return the kit-cell version of the library's adder of the given bits."""
    return translate(block.netlist(bits), name)


def write(folder, bits=block.BITS, name=DESIGN):
    """Write the kit netlist, the constraints and the flow configuration for the kit's own platform."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"{name}.v"
    verilog.write_text(netlist(bits, name))
    (folder / "constraint.sdc").write_text(block.constraints(name))
    config = folder / "config.mk"
    config.write_text("\n".join([
        f"# Flow configuration of {name} on the kit's ihp-sg13g2 platform, written by icdualrail",
        f"export DESIGN_NAME = {name}",
        "export PLATFORM = ihp-sg13g2",
        f"export WORK_HOME = {folder}",
        f"export VERILOG_FILES = {verilog}",
        f"export SYNTH_NETLIST_FILES = {verilog}",
        f"export SDC_FILE = {folder / 'constraint.sdc'}",
        f"export CORE_UTILIZATION = {block.UTILISATION * 100:g}",
        f"export PLACE_DENSITY = {PLACE_DENSITY:g}",
        "",
    ]))
    return config


def worst_path(report):
    """Return the worst path of an OpenSTA report as (arrival in ns, startpoint, endpoint)."""
    start = re.search(r"^Startpoint: (\S+)", report, re.M)
    end = re.search(r"^Endpoint: (\S+)", report, re.M)
    arrival = re.search(r"^\s*(-?[0-9.]+)\s+data arrival time", report, re.M)
    if not (start and end and arrival):
        raise BaselineError("the timing report holds no path")
    return float(arrival.group(1)), start.group(1), end.group(1)


def time_block(final, design, liberty):
    """Return the worst path of a routed block in OpenSTA, from its final netlist, SPEF and SDC."""
    for path in (liberty, f"{final}.v", f"{final}.spef", f"{final}.sdc"):
        if not Path(path).is_file():
            raise BaselineError(f"{path} is missing")
    script = "\n".join([
        f"read_liberty {{{liberty}}}",
        f"read_verilog {{{final}.v}}",
        f"link_design {design}",
        f"read_spef {{{final}.spef}}",
        f"read_sdc {{{final}.sdc}}",
        "report_checks -path_delay max -digits 3",
        "",
    ])
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit"], input=script, capture_output=True, text=True)
    if result.returncode != 0:
        raise BaselineError(f"sta failed on {final}.v: {(result.stderr or result.stdout).strip().splitlines()[-1:]}")
    return worst_path(result.stdout)


def metrics(logs):
    """Return the flow's metrics of a block, all steps in one dictionary."""
    found = {}
    for path in sorted(Path(logs).glob("*.json")):
        try:
            found.update(json.loads(path.read_text()))
        except ValueError:
            continue
    return found


def core_box(def_path):
    """Return the core's width and height (um) and its row count, from the rows of a DEF."""
    rows, _ = block.read_rows(def_path)
    heights = sorted({y for _, _, y, _ in rows})
    pitch = heights[1] - heights[0] if len(heights) > 1 else 0.0
    width = max(x1 for *_, x1 in rows) - min(x0 for _, x0, _, _ in rows)
    return round(width, 3), round(heights[-1] - heights[0] + pitch, 3), len(rows)


def summary(work, design, liberties, label):
    """Return the summary lines of one routed block: worst path at each corner, core area and wire length."""
    base = Path(work)
    final = base / "results" / "ihp-sg13g2" / design / "base" / "6_final"
    found = metrics(base / "logs" / "ihp-sg13g2" / design / "base")
    lines = [f"{label} ({design}, {base})"]
    for corner, liberty in liberties:
        arrival, start, end = time_block(final, design, liberty)
        lines.append(f"  worst path {corner:<5} {arrival:.3f} ns, {start} to {end}")
    width, height, rows = core_box(f"{final}.def")
    area = found.get("finish__design__core__area", width * height)
    lines.append(f"  core            {area:.1f} um2, {width:g} x {height:g} um ({rows} rows)")
    cells = re.findall(r"^\s*(\w+)\s+\S+\s*\(", Path(f"{final}.v").read_text(), re.M)
    lines.append(f"  logic cells     {sum(cell != 'module' for cell in cells)} in the final netlist")
    wire = found.get("detailedroute__route__wirelength")
    errors = found.get("detailedroute__route__drc_errors")
    lines.append(f"  wire length     {'not found' if wire is None else f'{wire} um'}, "
                 f"{'unknown' if errors is None else errors} route DRC errors")
    return lines


def write_netlist(args):
    config = write(args.out, args.bits)
    print(f"baseline: wrote {config} and the {args.bits}-bit kit netlist")


def report(args):
    flow = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    kit = [(corner, str(Path(flow) / KIT_LIBERTY.format(corner=suffix))) for corner, suffix in KIT_CORNERS.items()]
    lines = summary(args.work, DESIGN, kit, "kit cells, kit platform")

    # the library's block beside it, when one was routed
    if args.library_block and (Path(args.library_block) / "results").is_dir():
        own = [(corner, f"{args.liberty}/icdr_{args.body}_{corner}.lib") for corner in KIT_CORNERS]
        lines += summary(args.library_block, block.DESIGN, own, f"icdr_{args.body} cells, own platform")
    elif args.library_block:
        lines.append(f"library block: none routed in {args.library_block}")
    text = "\n".join(lines) + "\n"
    Path(args.out).write_text(text)
    print(text, end="")


def parser():
    top = Parser(prog="baseline", description="Kit-cell baseline of the routed adder.")
    commands = top.add_subparsers(dest="command", required=True)

    writing = commands.add_parser("write", help="write the kit netlist and its flow configuration")
    writing.add_argument("--out", default="build/baseline")
    writing.add_argument("--bits", type=int, default=block.BITS)
    writing.set_defaults(run=write_netlist)

    summing = commands.add_parser("summary", help="time the routed baseline and the library's block")
    summing.add_argument("--work", default="build/baseline")
    summing.add_argument("--library-block", help="the library's routed block folder, such as build/block/vbn")
    summing.add_argument("--liberty", default="lib/vbn", help="folder of the library's Liberty files")
    summing.add_argument("--body", default="vbn")
    summing.add_argument("--out", default="build/baseline/summary.txt")
    summing.set_defaults(run=report)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (BaselineError, block.BlockError, OSError) as error:
        print(f"baseline: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

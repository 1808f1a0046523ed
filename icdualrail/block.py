"""Routed block"""

import math
import os
import re
import shutil
from pathlib import Path

from icdualrail import netcompare
from icdualrail import template as templates

# kit platform files that the copy keeps: the technology, its KLayout set-up and the router's rules
PLATFORM_FILES = ["lef/sg13g2_tech.lef", "sg13g2.lyt", "sg13g2.lyp", "sg13g2.map", "setRC.tcl",
                  "fastroute.tcl", "rcx_patterns.rules", "IHP_rcx_patterns.rules", "drc", "lvs"]

DESIGN = "icdr_adder"

# bits of the adder: 20 bits (100 cells) keep the routed blocks and their checks within CI's time,
# where 40 bits (200 cells) were routed before the full adder and its characterisation came in
BITS = 20

# core aspect and utilisation, and the margin from die to core (um)
UTILISATION = 0.45
CORE_MARGIN = 10.0

# stated clock of the block (ns), held at the slow corner and at both ends of the body bias: the
# unrepaired slow path at VBN -0.4 V was 10.68 ns in the 20-bit vbn block
PERIOD = 12.0

# single-rail buffer that the flow's repair and clock-tree steps insert
BUFFER = "buf_x2"

# Liberty corner that the flow times and repairs at
FLOW_CORNER = "slow"

# vertical supply stripes on Metal4 that join the rails and the body stripes of all rows (um)
STRIPE_WIDTH = 0.8
STRIPE_PITCH = 24.0

# body stripes on Metal3, as wide as a Metal3 track allows
STRIPE_BODY = 0.2


class BlockError(Exception):
    """A block that cannot be set up."""


def netlist(bits=BITS, name=DESIGN, body="vbn"):
    """Return a structural dual-rail ripple adder with a zero flag.

    Each bit buffers its A pair with a dcvsl_buf_x2 and its B pair with a dcvsl_buf_x1. The lower
    half of the bits adds with two XORs and a carry gate, the upper half with one full adder, so
    the carry ripples through both kinds of bit. The carry-in CI is a single rail, split into the
    carry pair by a buf_x2 and an inv_x1. Z is high when every sum bit is low, from a tree of AND
    gates over the S_N rails. The tie's constant one enters the tree beside bit 0, whose sum settles
    first, so that every row cell of the library appears off the carry path; the latest sums enter
    nearest the root. Internal nets never differ from a port only in case, because SPICE and
    netgen ignore case.
    """
    lines = [
        f"// {name}: dual-rail ripple-carry adder of {bits} bits with a zero flag, from icdr_{body} cells",
        "// Written by icdualrail from its block generator.",
        f"module {name} (A, A_N, B, B_N, CI, S, S_N, CO, CO_N, Z, Z_N);",
        f"  input [{bits - 1}:0] A, A_N, B, B_N;",
        "  input CI;",
        f"  output [{bits - 1}:0] S, S_N;",
        "  output CO, CO_N, Z, Z_N;",
        f"  wire [{bits - 1}:0] carry, carry_n;",
        f"  wire [{bits - 1}:0] buffered_a, buffered_a_n, buffered_b, buffered_b_n, half, half_n;",
        "  wire one, one_n;",
        "  buf_x2 carry_in (.A(CI), .Y(carry[0]));",
        "  inv_x1 carry_in_n (.A(CI), .Y(carry_n[0]));",
        "  tie constant (.HI(one), .LO(one_n));",
    ]
    for bit in range(bits):
        i = f"[{bit}]"
        a, a_n, b, b_n = (f"buffered_{rail}{i}" for rail in ("a", "a_n", "b", "b_n"))
        c, c_n, h, h_n = f"carry{i}", f"carry_n{i}", f"half{i}", f"half_n{i}"
        out, out_n = ("CO", "CO_N") if bit == bits - 1 else (f"carry[{bit + 1}]", f"carry_n[{bit + 1}]")
        lines += [
            f"  dcvsl_buf_x2 buffer_a{bit} (.A(A{i}), .A_N(A_N{i}), .Y({a}), .Y_N({a_n}));",
            f"  dcvsl_buf_x1 buffer_b{bit} (.A(B{i}), .A_N(B_N{i}), .Y({b}), .Y_N({b_n}));",
        ]
        if bit < bits // 2:
            lines += [
                f"  dcvsl_xor2_x1 half{bit} (.A({a}), .A_N({a_n}), .B({b}), .B_N({b_n}), .Y({h}), .Y_N({h_n}));",
                f"  dcvsl_xor2_x1 sum{bit} (.A({h}), .A_N({h_n}), .B({c}), .B_N({c_n}), .Y(S{i}), .Y_N(S_N{i}));",
                f"  dcvsl_maj3_x1 carry{bit} (.A({a}), .A_N({a_n}), .B({b}), .B_N({b_n}), .C({c}), .C_N({c_n}), "
                f".Y({out}), .Y_N({out_n}));",
            ]
        else:
            lines.append(
                f"  dcvsl_fa_x1 adder{bit} (.A({a}), .A_N({a_n}), .B({b}), .B_N({b_n}), .CI({c}), .CI_N({c_n}), "
                f".S(S{i}), .S_N(S_N{i}), .CO({out}), .CO_N({out_n}));")

    # zero flag: a tree of AND gates over the S_N rails, the S rails as their complements, with bit 0
    # gated by the constant one
    level = [("zero_first", "zero_first_n")] + [(f"S_N[{bit}]", f"S[{bit}]") for bit in range(1, bits)]
    wires = ["zero_first, zero_first_n"]
    gates = ["  dcvsl_and2_x1 flag_first (.A(S_N[0]), .A_N(S[0]), .B(one), .B_N(one_n), "
             ".Y(zero_first), .Y_N(zero_first_n));"]
    while len(level) > 1:
        upper = []
        for index in range(0, len(level) - 1, 2):
            (a, a_n), (b, b_n) = level[index], level[index + 1]
            if len(level) == 2:
                y, y_n = "Z", "Z_N"
            else:
                y, y_n = f"zero{len(wires)}", f"zero{len(wires)}_n"
                wires.append(f"{y}, {y_n}")
            gates.append(f"  dcvsl_and2_x1 flag{len(gates) - 1} (.A({a}), .A_N({a_n}), .B({b}), .B_N({b_n}), "
                         f".Y({y}), .Y_N({y_n}));")
            upper.append((y, y_n))
        if len(level) % 2:
            upper.append(level[-1])
        level = upper
    lines += [f"  wire {pair};" for pair in wires] + gates
    lines += ["endmodule", ""]
    return "\n".join(lines)


def cells_netlist(circuits, name):
    """Return a block with one instance of each cell, every signal pin on a port of its own.

    Ports are named after the instance number and the pin, so no two differ only in case.
    """
    ports, declarations, instances = [], [], []
    for number, circuit in enumerate(circuits):
        connections = []
        for port in circuit.ports:
            if port.use != "SIGNAL":
                continue
            net = f"u{number}_{port.name}"
            ports.append(net)
            declarations.append(f"  {'input' if port.direction == 'INPUT' else 'output'} {net};")
            connections.append(f".{port.name}({net})")
        instances.append(f"  {circuit.name} u{number} ({', '.join(connections)});")
    return "\n".join([
        f"// {name}: one instance of each cell of a build",
        "// Written by icdualrail from its block generator.",
        f"module {name} ({', '.join(ports)});",
        *declarations,
        *instances,
        "endmodule",
        "",
    ])


def liberty_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None


def liberty_cells(path):
    """Return the names of the cells in a Liberty file."""
    names = re.findall(r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", liberty_text(path), re.M)
    if not names:
        raise BlockError(f"{path} holds no cell")
    return names


def liberty_voltage(path):
    """Return the nominal supply of a Liberty file (V)."""
    text = liberty_text(path)
    found = re.findall(r"^\s*nom_voltage\s*:\s*([0-9.eE+-]+)\s*;", text, re.M)
    if len(found) != 1:
        raise BlockError(f"{path} gives no single nom_voltage")
    try:
        return float(found[0])
    except ValueError:
        raise BlockError(f"{path} gives nom_voltage '{found[0]}', not a number") from None


def cell_area(lef_folder, names):
    """Return the total area of the named cells from their LEF sizes (um2)."""
    total = 0.0
    for name in names:
        text = (Path(lef_folder) / f"{name}.lef").read_text()
        for line in text.splitlines():
            words = line.split()
            if words[:1] == ["SIZE"]:
                total += float(words[1]) * float(words[3])
    return total


def floorplan(t, area):
    """Return (die, core) boxes in um: a square core on whole sites and pairs of rows.

    A small core is widened to the least width that holds one group of Metal4 straps past its
    offset, which also leaves room in each row for the endcaps and a bias tap.
    """
    core_area = area / UTILISATION
    rows = 2 * math.ceil(math.sqrt(core_area) / (2 * t.height))
    height = rows * t.height
    least = STRIPE_PITCH + STRIPE_PITCH / 4
    width = math.ceil(max(core_area / height, least) / t.site_width) * t.site_width

    # put the core on whole Metal2 and Metal1 tracks, measured from the die origin
    x0 = math.ceil(CORE_MARGIN / t.site_width) * t.site_width
    y0 = math.ceil(CORE_MARGIN / (2 * t.height)) * 2 * t.height
    core = (x0, y0, round(x0 + width, 3), round(y0 + height, 3))
    die = (0.0, 0.0, round(core[2] + x0, 3), round(core[3] + y0, 3))
    return die, core


def tracks(t):
    """Return make_tracks.tcl: Metal1 and Metal3 on the cell tracks, Metal2 and Metal4 on site centres."""
    lines = [
        "# Routing tracks of the icdr library, written by icdualrail from its row template",
        f"make_tracks Metal1 -x_offset {t.site_width / 2:g} -x_pitch {t.site_width:g} -y_offset 0 -y_pitch {t.track_pitch:g}",
        f"make_tracks Metal2 -x_offset {t.site_width / 2:g} -x_pitch {t.site_width:g} -y_offset 0 -y_pitch {t.track_pitch:g}",
        f"make_tracks Metal3 -x_offset {t.site_width / 2:g} -x_pitch {t.site_width:g} -y_offset 0 -y_pitch {t.track_pitch:g}",
        f"make_tracks Metal4 -x_offset {t.site_width / 2:g} -x_pitch {t.site_width:g} -y_offset 0 -y_pitch {t.track_pitch:g}",
        f"make_tracks Metal5 -x_offset {t.site_width / 2:g} -x_pitch {t.site_width:g} -y_offset 0 -y_pitch {t.track_pitch:g}",
        "",
    ]
    return "\n".join(lines)


def stripes(t, core):
    """Return the heights (um, from the die origin) of the body stripes of each net, and their pitch."""
    pitch = 2 * t.height
    y0 = core[1]
    found = {}
    for net in t.stripe_nets:
        found[net] = sorted(round(y0 + row * t.height + t.stripe_y(net, "R0" if row == 0 else "MX"), 3)
                            for row in (0, 1))
    return found, pitch


def pdn(t, core):
    """Return pdn.tcl: rails on Metal1, body stripes on Metal3 at a two-row pitch, straps on Metal4."""
    heights, pitch = stripes(t, core)
    body_nets = " ".join(t.stripe_nets)
    lines = [
        f"# Power and body grid of the icdr_{t.body} library, written by icdualrail from its row template",
        "add_global_connection -net {VDD} -pin_pattern {^VDD$} -power",
        "add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground",
    ]
    if "VBN" in t.stripe_nets:
        lines.append("add_global_connection -net {VBN} -pin_pattern {^VBN$} -ground")
    lines += [
        "add_global_connection -net {VREF} -pin_pattern {^VREF$} -power",
        "global_connect",
        f"set_voltage_domain -name {{CORE}} -power {{VDD}} -ground {{VSS}} -secondary_power {{{body_nets}}}",
        "define_pdn_grid -name {grid} -voltage_domains {CORE}",
        f"add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{{t.rail_width:g}}} -followpins",
        f"add_pdn_stripe -grid {{grid}} -layer {{Metal4}} -width {{{STRIPE_WIDTH:g}}} -pitch {{{STRIPE_PITCH:g}}} "
        f"-offset {{{STRIPE_PITCH / 4:g}}} -nets {{VDD VSS {body_nets}}} -extend_to_boundary",
    ]

    # each body net has a stripe in both rows of a pair, mirrored in the flipped row; the offset is
    # measured from the core's lower edge to the stripe's centre
    for net, ys in heights.items():
        for y in ys:
            offset = round(y - core[1], 3)
            lines.append(f"add_pdn_stripe -grid {{grid}} -layer {{Metal3}} -width {{{STRIPE_BODY:g}}} -pitch {{{pitch:g}}} "
                         f"-offset {{{offset:g}}} -nets {{{net}}} -extend_to_boundary")
    lines += [
        "add_pdn_connect -grid {grid} -layers {Metal1 Metal4}",
        "add_pdn_connect -grid {grid} -layers {Metal3 Metal4}",
        "",
    ]
    return "\n".join(lines)


def tapcell(t):
    """Return tapcell.tcl: bias taps within the LU.b distance in each row, and in vbn endcaps at both row ends.

    tapcell places taps in a checkerboard, with the taps of one row twice its distance apart, so it
    is given half the largest gap.
    """
    endcap = " -endcap_master endcap" if t.body == "vbn" else ""
    return "\n".join([
        f"# {'Endcaps and bias' if endcap else 'Bias'} taps of the icdr_{t.body} library, written by icdualrail",
        f"tapcell -distance {t.bias_tap_pitch / 2:g} -tapcell_master bias_tap{endcap}",
        "",
    ])


def platform_config(t, liberty_name, vdd):
    """Return the platform's config.mk for the library of the template's body and one Liberty file."""
    return "\n".join([
        f"# ihp-sg13g2 platform with the icdr_{t.body} library, written by icdualrail",
        "export PROCESS = ihp-sg13g2",
        "export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef",
        f"export SC_LEF = $(PLATFORM_DIR)/lef/icdr_{t.body}.lef",
        f"export LIB_FILES = $(PLATFORM_DIR)/lib/{liberty_name}",
        "export TYP_LIB_FILES = $(LIB_FILES)",
        "export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds)",
        f"export PLACE_SITE = {t.site}",
        "export FILL_CELLS = fill_1 fill_2",
        "export TIEHI_CELL_AND_PORT = tie HI",
        "export TIELO_CELL_AND_PORT = tie LO",
        "export DONT_USE_CELLS = ",
        "export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl",
        "export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl",
        "export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl",
        "export IO_PLACER_V = Metal2",
        "export IO_PLACER_H = Metal3",
        "export MIN_ROUTING_LAYER = Metal2",
        "export MAX_ROUTING_LAYER = Metal5",
        "export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl",
        "export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt",
        "export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules",
        f"export PWR_NETS_VOLTAGES = VDD {vdd:g}",
        "export GND_NETS_VOLTAGES = VSS 0.0",
        "export IR_DROP_LAYER = Metal1",
        "export PLACE_DENSITY ?= 0.55",
        "",
    ])


def write_platform(folder, views, body, liberty):
    """Copy the kit's platform and add the cells of a Liberty file, their site, tracks, grid and taps."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise BlockError("FLOW_HOME is not set")
    kit = Path(flow) / "platforms" / "ihp-sg13g2"
    if not (kit / "lef" / "sg13g2_tech.lef").is_file():
        raise BlockError(f"no ihp-sg13g2 platform under {kit}")
    t = templates.build(body)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    for item in PLATFORM_FILES:
        source = kit / item
        if source.is_dir():
            shutil.copytree(source, folder / item)
        elif source.is_file():
            (folder / item).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, folder / item)

    # the cells of the Liberty only, so that other cells built beside them stay out: one LEF with
    # the site first, the Liberty and each cell's GDS
    views = Path(views)
    names = sorted(liberty_cells(liberty))
    if BUFFER not in names:
        raise BlockError(f"{liberty} has no {BUFFER}, which the flow's repair and clock-tree steps insert")
    site = views / "lef" / f"{t.site}.lef"
    missing = [path for path in [site] + [views / kind / f"{name}.{kind}" for name in names for kind in ("lef", "gds")]
               if not path.is_file()]
    if missing:
        raise BlockError(f"{missing[0]} is missing")

    # refuse a cell of the other library, whose wells do not fit this row
    macros = {name: (views / "lef" / f"{name}.lef").read_text() for name in names}
    for name, text in macros.items():
        found = re.findall(r"^\s*SITE\s+(\S+)\s*;", text, re.M)
        if found != [t.site]:
            raise BlockError(f"cell {name} is drawn on site {' '.join(found) or 'none'}, "
                             f"not on {t.site} of the {body} rows")
    parts = [site.read_text().replace("END LIBRARY\n", "")]
    parts += [text.split("\n", 3)[3].replace("END LIBRARY\n", "") for text in macros.values()]
    (folder / "lef" / f"icdr_{body}.lef").write_text("".join(parts) + "END LIBRARY\n")
    (folder / "lib").mkdir()
    shutil.copy(liberty, folder / "lib" / Path(liberty).name)
    (folder / "gds").mkdir()
    for name in names:
        shutil.copy(views / "gds" / f"{name}.gds", folder / "gds" / f"{name}.gds")
    return t, names


def constraints(name=DESIGN, period=PERIOD):
    """Return the block's SDC: a virtual clock for the paths from the inputs to the outputs."""
    return "\n".join([
        f"# Constraints of {name}, written by icdualrail",
        f"create_clock -name virtual_clock -period {period:g}",
        "set_input_delay 0 -clock virtual_clock [all_inputs]",
        "set_output_delay 0 -clock virtual_clock [all_outputs]",
        "set_load 0.004 [all_outputs]",
        "",
    ])


def pair_nets(text):
    """Return the nets of a structural netlist that carry a rail of a dual-rail pair.

    A pin P of an instance belongs to a pair when the same instance also connects P_N.
    """
    try:
        found = netcompare.parse(text, "the block netlist")
    except netcompare.NetcompareError as error:
        raise BlockError(str(error)) from None
    nets = set()
    for instance in found.instances.values():
        connections = instance.connections
        for pin, net in connections.items():
            partner = connections.get(f"{pin}_N")
            if isinstance(net, str) and isinstance(partner, str):
                nets |= {net, partner}
    return sorted(nets)


def pairs_hook(nets, design=DESIGN):
    """Return the flow hook that marks every rail of a pair dont_touch before the floorplan's repair."""
    lines = [
        f"# Dual-rail nets of {design}, written by icdualrail",
        "# Keep the resizer off both rails of every pair, because a buffer on one rail skews the pair and",
        "# leaves both trees of a DCVSL gate conducting until the late rail arrives.",
        "foreach name {",
        *[f"  {{{net}}}" for net in nets],
        "} {",
        "  set found [get_nets -quiet $name]",
        "  if { [llength $found] != 1 || [get_full_name $found] != $name } {",
        '    error "icdualrail: no single net $name to keep"',
        "  }",
        "  set_dont_touch $found",
        "}",
        f'puts "icdualrail: {len(nets)} rails of dual-rail pairs kept from the resizer"',
        "",
    ]
    return "\n".join(lines)


def write_block(folder, views, body="vbn", bits=BITS, text=None, design=DESIGN, liberty=None):
    """Write the platform copy, the netlist, the constraints and the flow's design configuration.

    The netlist is the adder of the given bits unless text gives another, and the cells are those
    of the Liberty file, the build's slow one unless liberty names another. The flow times and
    repairs the block with that Liberty.
    """
    # paths stay relative to the project's root, where the flow runs, so that a copy of the project
    # writes into its own build folder
    folder = Path(folder)
    platform = folder / "platform"
    liberty = Path(liberty) if liberty else Path(views) / "lib" / f"icdr_{body}_{FLOW_CORNER}.lib"
    t, cells = write_platform(platform, views, body, liberty)

    # size the core from the cells of the netlist
    text = text if text is not None else netlist(bits, design, body)
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("  ") and "(" in line]
    used = [name for name in instances if name in cells]
    unknown = sorted(set(instances) - set(cells))
    if unknown:
        raise BlockError(f"cell {unknown[0]} of the netlist is not in {liberty}")
    die, core = floorplan(t, cell_area(Path(views) / "lef", used))
    (platform / "make_tracks.tcl").write_text(tracks(t))
    (platform / "pdn.tcl").write_text(pdn(t, core))
    (platform / "tapcell.tcl").write_text(tapcell(t))
    (platform / "config.mk").write_text(platform_config(t, Path(liberty).name, liberty_voltage(liberty)))

    # design
    (folder / f"{design}.v").write_text(text)
    (folder / "constraint.sdc").write_text(constraints(design))
    (folder / "pairs.tcl").write_text(pairs_hook(pair_nets(text), design))

    # Repairs may resize and buffer, never swap pins, clone gates or remove the netlist's own
    # buffers (SKIP_PIN_SWAP and the others reach every repair_timing of floorplan, CTS and global
    # route). Timing-driven placement and tie fan-out repair would remove buffers or copy the tie,
    # so both stay off, and the flow's separate place_repair_timing target must not be used,
    # because it runs repair_timing without these settings.
    (folder / "config.mk").write_text("\n".join([
        f"# Flow configuration of {design}, written by icdualrail",
        f"export DESIGN_NAME = {design}",
        "export PLATFORM = ihp-sg13g2",
        f"export PLATFORM_DIR = {platform}",
        f"export WORK_HOME = {folder}",
        f"export VERILOG_FILES = {folder / (design + '.v')}",
        f"export SYNTH_NETLIST_FILES = {folder / (design + '.v')}",
        f"export SDC_FILE = {folder / 'constraint.sdc'}",
        f"export DIE_AREA = {' '.join(f'{value:g}' for value in die)}",
        f"export CORE_AREA = {' '.join(f'{value:g}' for value in core)}",
        "export USE_FILL = 0",
        "export SKIP_PIN_SWAP = 1",
        "export SKIP_GATE_CLONING = 1",
        "export SKIP_BUFFER_REMOVAL = 1",
        "export SKIP_REPAIR_TIE_FANOUT = 1",
        "export REMOVE_ABC_BUFFERS = 0",
        "export DONT_BUFFER_PORTS = 1",
        "export SKIP_CTS_REPAIR_TIMING = 0",
        "export SKIP_INCREMENTAL_REPAIR = 0",
        "export GPL_TIMING_DRIVEN = 0",
        "export GPL_ROUTABILITY_DRIVEN = 1",
        "export OR_SEED = 1",
        f"export PRE_FLOORPLAN_TCL = {folder / 'pairs.tcl'}",
        "",
    ]))
    return folder / "config.mk", die, core


class RingError(Exception):
    """A block layout that the ring check cannot read."""


def ring_problems(gds_path, grow=0.005):
    """Return where an isolated p-well of a block meets the substrate.

    Every piece of nBuLay not under NWell that holds Activ is an isolated p-well; it must be ringed
    by NWell, so grown by one grid step it may only reach NWell or nBuLay, never bare substrate.
    """
    import gdstk

    from icdualrail.layers import LAYERS

    try:
        library = gdstk.read_gds(str(gds_path))
    except (OSError, RuntimeError, ValueError) as error:
        raise RingError(f"cannot read {gds_path}: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise RingError(f"{gds_path} has {len(tops)} top cells, not one")
    top = tops[0].copy("flat").flatten()
    shapes = {}
    for name in ("NWell", "nBuLay", "Activ"):
        layer, datatype = LAYERS[name]
        shapes[name] = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
    if not shapes["nBuLay"] or not shapes["NWell"]:
        raise RingError(f"{gds_path} has no nBuLay or no NWell")

    wells = gdstk.boolean(shapes["nBuLay"], shapes["NWell"], "or")
    isolated = gdstk.boolean(shapes["nBuLay"], shapes["NWell"], "not")
    problems = []
    for piece in isolated:
        if not gdstk.boolean(piece, shapes["Activ"], "and"):
            continue
        leak = gdstk.boolean(gdstk.offset(piece, grow), wells, "not")
        for polygon in leak:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            problems.append(f"isolated p-well meets the substrate at ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    return problems


def read_components(def_path):
    """Return the text of a DEF, its scale (DEF units per um) and its bias taps (x, y, orientation, in um)."""
    try:
        text = Path(def_path).read_text()
    except OSError as error:
        raise BlockError(f"cannot read {def_path}: {error.strerror}") from None
    units = re.search(r"UNITS DISTANCE MICRONS (\d+) ;", text)
    if not units or "\nEND COMPONENTS" not in text:
        raise BlockError(f"{def_path} has no units or components")
    scale = float(units.group(1))
    taps = [(int(x) / scale, int(y) / scale, orientation) for x, y, orientation in
            re.findall(r"^\s+- \S+ bias_tap .*?\( (-?\d+) (-?\d+) \) (\w+) ;", text, re.M)]
    return text, scale, taps


def read_def(def_path, nets=("VBN", "VREF")):
    """Return the bias taps (x, y, orientation, in um) and the Metal3 stripes of the body nets of a DEF."""
    text, scale, taps = read_components(def_path)
    if "\nEND SPECIALNETS" not in text:
        raise BlockError(f"{def_path} has no special nets")
    special = text.split("\nSPECIALNETS", 1)[1].split("\nEND SPECIALNETS", 1)[0]
    found = {}
    for net in nets:
        block = re.search(rf"^\s+- {net} .*?;\s*$", special, re.M | re.S)
        if not block:
            raise BlockError(f"{def_path} has no special net {net}")
        found[net] = [(int(x0) / scale, int(y) / scale, int(x1) / scale, int(width) / scale)
                      for width, x0, y, x1 in re.findall(
                          r"Metal3 (\d+) \+ SHAPE STRIPE \( (-?\d+) (-?\d+) \) \( (-?\d+) (?:\*|-?\d+) \)", block.group(0))]
    return taps, found


def stripe_problems(def_path, body="vbn"):
    """Return every bias-tap Via2 that does not land on a stripe of its own net, or lands on the other's."""
    from icdualrail.library import make_cell

    _, drawing, t = make_cell("bias_tap", body)
    taps, stripes_of = read_def(def_path, t.stripe_nets)
    if not taps:
        return ["the block has no bias tap"]
    vias = {}
    for box, _ in drawing.shapes["Via2"]:
        y = (box[1] + box[3]) / 2000
        net = next((name for name in t.stripe_nets if abs(y - t.stripe_y(name)) < 1e-6), None)
        vias[net] = ((box[0] + box[2]) / 2000, y, (box[2] - box[0]) / 1000)
    problems = []
    for x0, y0, orientation in taps:
        for net, (x, y, size) in vias.items():
            y_row = y0 + (t.height - y if orientation in ("FS", "S") else y)
            x_row = x0 + (drawing.width - x if orientation in ("FN", "S") else x)
            for stripe_net, stripes in stripes_of.items():
                covers = [stripe for stripe in stripes if stripe[0] <= x_row - size / 2 and x_row + size / 2 <= stripe[2]
                          and abs(stripe[1] - y_row) <= (stripe[3] - size) / 2 + 1e-9]
                touches = [stripe for stripe in stripes if stripe[0] <= x_row + size / 2 and x_row - size / 2 <= stripe[2]
                           and abs(stripe[1] - y_row) < (stripe[3] + size) / 2]
                if stripe_net == net and not covers:
                    problems.append(f"the {net} Via2 of the bias tap at ({x0:g}, {y0:g}) {orientation} lies on no {net} stripe")
                if stripe_net != net and touches:
                    problems.append(f"the {net} Via2 of the bias tap at ({x0:g}, {y0:g}) {orientation} touches a {stripe_net} stripe")
    return problems


def read_rows(def_path):
    """Return the rows of a DEF as (name, x0, y, x1) in um, and the positions (x, y) of its bias taps."""
    text, scale, taps = read_components(def_path)
    rows = []
    for line in re.findall(r"^ROW .*$", text, re.M):
        found = re.fullmatch(r"ROW (\S+) \S+ (-?\d+) (-?\d+) \w+ DO (\d+) BY 1 STEP (\d+) 0 ;", line.strip())
        if not found:
            raise BlockError(f"{def_path}: cannot read the row line '{line.strip()}'")
        name, x, y, count, step = found.groups()
        rows.append((name, int(x) / scale, int(y) / scale, (int(x) + int(count) * int(step)) / scale))
    if not rows:
        raise BlockError(f"{def_path} has no rows")
    return rows, [(x, y) for x, y, _ in taps]


def tap_gap_problems(def_path, body="vbn"):
    """Return every row whose bias taps lie further apart than the LU.b distance, row ends included."""
    from icdualrail.library import make_cell

    _, drawing, t = make_cell("bias_tap", body)
    rows, taps = read_rows(def_path)
    problems = []
    for name, x0, y, x1 in rows:
        lefts = sorted(x for x, tap_y in taps if abs(tap_y - y) < 1e-6 and x0 - 1e-6 <= x < x1)
        edges = [x0] + [edge for x in lefts for edge in (x, x + drawing.width)] + [x1]
        gaps = [round(edges[i + 1] - edges[i], 3) for i in range(0, len(edges), 2)]
        if not lefts:
            problems.append(f"row {name} has no bias tap")
        elif max(gaps) > t.bias_tap_pitch + 1e-6:
            problems.append(f"row {name} has {max(gaps):g} um without a bias tap, more than {t.bias_tap_pitch:g} um")
    return problems


def block_problems(gds_path, def_path, body="vbn"):
    """Return the problems of a routed block: its isolation rings (vbn only), bias stripes and tap gaps."""
    problems = ring_problems(gds_path) if body == "vbn" else []
    return problems + stripe_problems(def_path, body) + tap_gap_problems(def_path, body)

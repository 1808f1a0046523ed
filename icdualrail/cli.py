"""icdualrail command"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from icdualrail import check as own_checks
from icdualrail import library
from icdualrail import template as templates
from icdualrail.circuits import cpl
from icdualrail.circuits.dcvsl import Dcvsl, DcvslError
from icdualrail.commandline import Parser
from icdualrail.logic import LogicError
from icdualrail.rules import RuleError

STYLES = ("dcvsl", "cpl-fa")

# name prefix of the kit's standard cells
KIT_PREFIX = "sg13g2_"


class CommandError(Exception):
    """Bad input to a command."""


def show_template(args):
    """Print the template of a body for both row orientations."""
    try:
        template = templates.build(args.body)
    except templates.TemplateError as error:
        raise CommandError(str(error)) from None
    orientations = ["R0", "MX"] if args.orientation == "both" else [args.orientation]
    print(f"template {args.body}: site {template.site}, "
          f"{template.site_width:.2f} x {template.height:.2f} um")
    for orientation in orientations:
        print(f"\n{orientation} row (heights above the row's lower edge)")
        print(f"{'item':<18} {'um':>8}  {'rule':<16} about")
        for name, value, rule, about in template.table(orientation):
            print(f"{name:<18} {value:>8.3f}  {rule:<16} {about}")


def build_cells(args):
    """Build the named cells, or the whole library, into the build folder."""
    try:
        cells = library.make_cells(args.cells or library.names(args.body), args.body)
        written = library.write_views(cells, args.out)
    except library.BuildError as error:
        raise CommandError(str(error)) from None
    for path in written:
        print(f"wrote {path}")


def taken_names(body):
    """Return the names that a new cell must not take: the library's cells, its site and its blocks."""
    from icdualrail import block, buildconfig

    return [*library.CELLS, f"icdr_{body}_site", block.DESIGN, buildconfig.BLOCK_DESIGN]


def build_one(args):
    """Build one cell of the library by name, or a new cell of a style."""
    dcvsl_options = {"--pdn": args.pdn, "--drive": args.drive, "--trees": args.trees,
                     "--complement": args.complement, "--name": args.name}
    if args.style == "cpl-fa":
        given = [option for option, value in dcvsl_options.items() if value is not None]
        if given:
            raise CommandError(f"style cpl-fa builds the library's CPL full adder and takes no {given[0]}")
        args.cells = [cpl.NAMES[args.keeper or "weak"]]
        return build_cells(args)
    if args.keeper is not None:
        raise CommandError(f"--keeper is an option of style cpl-fa, not of {args.style}")
    if args.style not in STYLES:
        if any(value is not None for value in dcvsl_options.values()):
            if args.style in library.CELLS:
                raise CommandError(f"{args.style} is a cell of the library and takes no style options")
            raise CommandError(f"unknown style '{args.style}' (known: {', '.join(STYLES)})")
        args.cells = [args.style]
        return build_cells(args)
    if args.pdn is None:
        raise CommandError(f"style {args.style} needs --pdn")
    try:
        cell = Dcvsl(args.pdn, drive=1 if args.drive is None else args.drive, body=args.body,
                     trees=args.trees or "dual", complement=args.complement, name=args.name)
    except (LogicError, DcvslError) as error:
        raise CommandError(str(error)) from None

    # a new cell never takes the name of a library cell, site or block, in any case, because SPICE
    # and netgen ignore case
    taken = [name for name in taken_names(args.body) if name.lower() == cell.name.lower()]
    if taken:
        raise CommandError(f"cell name {cell.name} is taken by the library's {taken[0]}; give the new cell another --name")
    if cell.name.lower().startswith(KIT_PREFIX):
        raise CommandError(f"cell name {cell.name} starts like the kit's cells ({KIT_PREFIX}); give another --name")
    try:
        built = cell.build()
        template = templates.build(args.body)
        written = library.write_views([(built.circuit, built.drawing, template)], args.out)
    except (LogicError, DcvslError, templates.TemplateError, library.BuildError) as error:
        raise CommandError(str(error)) from None
    for path in written:
        print(f"wrote {path}")


def characterised(build, body, corners, cells, jobs, prefix=None):
    """Characterise the cells of a build at every corner and return {label: Liberty text}."""
    from icdualrail.char import liberty
    from icdualrail.char.library import characterise_library
    from icdualrail.char.run import CharError, label

    labels = [label(item) for item in corners]
    if len(set(labels)) != len(labels):
        raise CommandError(f"a corner or body bias is named twice: {', '.join(labels)}")
    try:
        found = characterise_library(build, body, corners, cells, jobs,
                                     log=lambda line: print(line, file=sys.stderr, flush=True))
        prefix = prefix or f"icdr_{body}"
        return {name: liberty.write(f"{prefix}_{name}", item, found[name]) for name, item in zip(labels, corners)}
    except (CharError, liberty.LibertyError) as error:
        raise CommandError(str(error)) from None


def write_liberty(folder, prefix, texts):
    """Write one Liberty file per corner, each beside its target first, so that a failure leaves the old ones whole."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / f"{prefix}_{name}.lib.new").write_text(text)
    written = []
    for name in texts:
        path = folder / f"{prefix}_{name}.lib"
        os.replace(folder / f"{prefix}_{name}.lib.new", path)
        written.append(path)
    return written


def corners_of(names, biases="0"):
    """Return the characterisation corners of comma-separated corner names and body biases."""
    from icdualrail.char.run import CharError, corner

    try:
        return [corner(name, vbn) for name in names.split(",") for vbn in biases.split(",")]
    except CharError as error:
        raise CommandError(str(error)) from None


def lib(args):
    """Characterise every cell of a build at each corner and body bias, and print or write its Liberty."""
    corners = corners_of(args.corner, args.vbn)
    if len(corners) > 1 and not args.out:
        raise CommandError("more than one corner or body bias needs --out FOLDER")
    cells = library.names(args.body) if args.library else None
    texts = characterised(args.build, args.body, corners, cells, args.jobs)
    if not args.out:
        sys.stdout.write(next(iter(texts.values())))
        return
    for path in write_liberty(args.out, f"icdr_{args.body}", texts):
        print(f"wrote {path}")


def specify(args):
    """Rewrite the Verilog models of a build with specify delays from the typical Liberty."""
    for path in add_delays(args.build, args.body, args.lib, library.names(args.body) if args.library else None):
        print(f"wrote {path}")


def add_delays(build, body, lib_path, cells=None):
    """Rewrite the Verilog models of the named cells of a build, or of all, with delays from a Liberty file."""
    from icdualrail.char import liberty
    from icdualrail.char.run import CharError
    from icdualrail.char.views import read_cell
    from icdualrail.views import verilog

    try:
        text = Path(lib_path).read_text()
    except OSError as error:
        raise CommandError(f"cannot read {lib_path}: {error.strerror}") from None
    try:
        found = liberty.read(text).cells
        folder = Path(build) / body / "verilog"
        models = {}
        for path in sorted(folder.glob("*.v")):
            if cells is not None and path.stem not in cells:
                continue
            circuit, _ = read_cell(build, body, path.stem)
            if path.stem not in found:
                raise CommandError(f"{path.stem} is not in {lib_path}")
            models[path] = verilog.model(circuit, found[path.stem])
    except (liberty.LibertyError, CharError, verilog.VerilogError) as error:
        raise CommandError(str(error)) from None
    if not models:
        raise CommandError(f"no Verilog model in {folder}")
    for path, text in models.items():
        path.write_text(text)
    return list(models)


def make_block(args):
    """Write the routed block's netlist, platform copy and flow configuration."""
    from icdualrail import block

    try:
        out = args.out or Path(args.build) / "block" / args.body
        bits = block.BITS if args.bits is None else args.bits
        config, die, core = block.write_block(out, Path(args.build) / args.body, args.body, bits)
    except (block.BlockError, OSError) as error:
        raise CommandError(str(error)) from None
    print(f"wrote {config}: die {die[2]:g} x {die[3]:g} um, core from ({core[0]:g}, {core[1]:g})")


def ring(args):
    """Run the isolation-ring, bias-stripe and tap-gap checks on a routed block; a tied block has no ring."""
    from icdualrail import block

    try:
        problems = block.block_problems(args.gds, args.def_file, args.body)
    except (block.RingError, block.BlockError) as error:
        raise CommandError(str(error)) from None
    for problem in problems:
        print(f"ring: {problem}")
    print(f"ring: {len(problems)} problems in {args.gds}; {'FAIL' if problems else 'PASS'}")
    if problems:
        raise SystemExit(1)


def check(args):
    """Run the own checks on a build, then signoff, whose verdict line comes last.

    With --config the configuration is taken as it is, with its own folders. Without it the build's
    cells are characterised, routed in a small block and judged through a configuration written for them.
    """
    if args.config:
        if args.corner:
            raise CommandError("--corner picks the corners of a build's own configuration, not of --config")
        if not Path(args.config).is_file():
            raise CommandError(f"configuration {args.config} is missing")
        build = args.build or "build"
        if not Path(build).is_dir():
            raise CommandError(f"build folder {build} is missing")
        final = args.block or Path(build) / "block" / args.body / "results" / "ihp-sg13g2" / "icdr_adder" / "base" / "6_final"
        raise SystemExit(own_checks.run(build, args.body, args.config, args.pending, final))
    raise SystemExit(check_build(args.build or "build", args.body, args.corner or "typ,slow", args.pending, args.jobs))


def check_build(build, body, corner_names, pending, jobs):
    """Characterise, route and judge the cells of a build; return the exit code."""
    from icdualrail import block, buildconfig
    from icdualrail.char.views import read_cell
    from icdualrail.char.run import CharError

    if not Path(build).is_dir():
        raise CommandError(f"build folder {build} is missing")
    corners = corners_of(corner_names)
    try:
        cells = buildconfig.found_cells(build, body)
        missing = buildconfig.missing_helpers(cells, body)
        settings = buildconfig.library_config(buildconfig.LIBRARY_CONFIG[body])["library"]
    except (buildconfig.ConfigError, KeyError) as error:
        raise CommandError(str(error)) from None
    folder = Path(build) / body

    # build the tap, ends and fill that a routed row needs where the build lacks them
    if missing:
        try:
            written = library.write_views(library.make_cells(missing, body), build)
        except library.BuildError as error:
            raise CommandError(str(error)) from None
        for path in written:
            print(f"check: wrote {path}", flush=True)
        cells = sorted(cells + missing)

    # characterise every cell at the chosen corners, under names of their own so that the library's
    # Liberty in the same folder is left alone
    print(f"check: characterising {len(cells)} cells of {folder} at {corner_names}", flush=True)
    prefix = buildconfig.liberty_prefix(body)
    texts = characterised(build, body, corners, None, jobs, prefix)
    for path in write_liberty(folder / "lib", prefix, texts):
        print(f"check: wrote {path}", flush=True)

    # give the models their delays, from the typical Liberty when it was made
    timing = "typ" if "typ" in texts else next(iter(texts))
    for path in add_delays(build, body, folder / "lib" / f"{prefix}_{timing}.lib"):
        print(f"check: wrote {path}", flush=True)

    # route a small block that holds each row cell once, from scratch; the tapcell step places taps and ends
    shutil.rmtree(folder / "block", ignore_errors=True)
    placed = [name for name in cells if name not in (settings.get("tap"), settings.get("endcap"))]
    try:
        circuits = [read_cell(build, body, name)[0] for name in placed]
        text = block.cells_netlist(circuits, buildconfig.BLOCK_DESIGN)
        config, die, _ = block.write_block(folder / "block", folder, body, text=text, design=buildconfig.BLOCK_DESIGN,
                                           liberty=folder / "lib" / f"{prefix}_{timing}.lib")
    except (CharError, block.BlockError, OSError) as error:
        raise CommandError(str(error)) from None
    print(f"check: routing {buildconfig.BLOCK_DESIGN} ({len(placed)} cells, die {die[2]:g} x {die[3]:g} um) "
          f"with the flow scripts, log in {folder / 'block' / 'flow.log'}", flush=True)
    if not route_block(config, folder / "block" / "flow.log"):
        print(f"check: the flow did not finish; see {folder / 'block' / 'flow.log'}")
        print("check: own checks: not run, because the block was not routed")
        return 1

    # judge the build through its own configuration
    try:
        path = buildconfig.write(build, body, cells, list(texts))
    except buildconfig.ConfigError as error:
        raise CommandError(str(error)) from None
    print(f"check: wrote {path}", flush=True)
    return own_checks.run(build, body, path, pending, buildconfig.block_final(build, body), cells=cells,
                          out=folder / "signoff")


def route_block(config, log):
    """Run the flow scripts to the finished block, with their output in a log; return whether they passed."""
    command = ["make", "--no-print-directory", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={config}",
               "finish"]
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
        except OSError as error:
            print(f"check: the flow could not start: {error.strerror}")
            return False
    return result.returncode == 0


def parser():
    top = Parser(prog="icdualrail", description="Dual-rail cell library generator for IHP SG13G2.")
    commands = top.add_subparsers(dest="command", required=True)

    template = commands.add_parser("template", help="row template")
    template_commands = template.add_subparsers(dest="action", required=True)
    show = template_commands.add_parser("show", help="print the template of a body")
    show.add_argument("--body", default="vbn")
    show.add_argument("--orientation", choices=["R0", "MX", "both"], default="both")
    show.set_defaults(run=show_template)

    build = commands.add_parser("build", help="build the library or some of its cells")
    build.add_argument("cells", nargs="*", metavar="CELL")
    build.add_argument("--body", default="vbn")
    build.add_argument("--out", default="build")
    build.set_defaults(run=build_cells)

    cell = commands.add_parser("cell", help="build one cell of the library, or a new cell of a style")
    cell.add_argument("style", metavar="CELL_OR_STYLE")
    cell.add_argument("--pdn", help="pull-down expression, such as 'A&B|C'")
    cell.add_argument("--drive", type=int)
    cell.add_argument("--trees", choices=["dual", "shared"])
    cell.add_argument("--complement", help="complement tree expression, instead of the dual")
    cell.add_argument("--name")
    cell.add_argument("--keeper", choices=cpl.KEEPERS, help="cpl-fa: weak cross-coupled pMOS keepers, or none")
    cell.add_argument("--body", default="vbn")
    cell.add_argument("--out", default="build")
    cell.set_defaults(run=build_one)

    characterise = commands.add_parser("lib", help="characterise a build and print or write its Liberty")
    characterise.add_argument("build", nargs="?", default="build")
    characterise.add_argument("--corner", required=True, help="typ, slow or both, comma-separated")
    characterise.add_argument("--vbn", default="0", help="body bias in volts, from -0.4 to 0, comma-separated")
    characterise.add_argument("--out", help="folder for one Liberty file per corner and body bias")
    characterise.add_argument("--body", default="vbn")
    characterise.add_argument("--library", action="store_true", help="only the library's own cells")
    characterise.add_argument("--jobs", type=int)
    characterise.set_defaults(run=lib)

    delays = commands.add_parser("specify", help="add specify delays from the typical Liberty to a build's models")
    delays.add_argument("build", nargs="?", default="build")
    delays.add_argument("--lib", required=True)
    delays.add_argument("--library", action="store_true", help="only the library's own cells")
    delays.add_argument("--body", default="vbn")
    delays.set_defaults(run=specify)

    blocks = commands.add_parser("block", help="write the routed block's netlist and flow set-up")
    blocks.add_argument("build", nargs="?", default="build")
    blocks.add_argument("--out", help="default BUILD/block/BODY")
    blocks.add_argument("--body", default="vbn")
    blocks.add_argument("--bits", type=int)
    blocks.set_defaults(run=make_block)

    rings = commands.add_parser("ring", help="check the isolation rings and bias stripes of a routed block")
    rings.add_argument("gds")
    rings.add_argument("def_file", metavar="DEF")
    rings.add_argument("--body", default="vbn")
    rings.set_defaults(run=ring)

    checks = commands.add_parser("check", help="run the own checks on a build, then signoff")
    checks.add_argument("build", nargs="?")
    checks.add_argument("--corner", help="typ, slow or both, comma-separated (default both)")
    checks.add_argument("--body", default="vbn")
    checks.add_argument("--config", help="a configuration to run as it is, instead of the build's own")
    checks.add_argument("--pending", default="signoff/pending")
    checks.add_argument("--block", help="the routed block of --config, without a suffix "
                        "(default BUILD/block/BODY/results/ihp-sg13g2/icdr_adder/base/6_final)")
    checks.add_argument("--jobs", type=int)
    checks.set_defaults(run=check)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if getattr(args, "body", templates.BODIES[0]) not in templates.BODIES:
            raise CommandError(f"unknown body '{args.body}' (known: {', '.join(templates.BODIES)})")
        args.run(args)
    except (CommandError, RuleError) as error:
        print(f"icdualrail: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

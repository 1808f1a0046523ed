"""icdualrail command"""

import argparse
import os
import sys
from pathlib import Path

from icdualrail import check as own_checks
from icdualrail import library
from icdualrail import template as templates
from icdualrail.circuits.dcvsl import Dcvsl, DcvslError
from icdualrail.logic import LogicError
from icdualrail.rules import RuleError

STYLES = ("dcvsl",)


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
        cells = library.make_cells(args.cells or list(library.CELLS), args.body)
        written = library.write_views(cells, args.out)
    except library.BuildError as error:
        raise CommandError(str(error)) from None
    for path in written:
        print(f"wrote {path}")


def build_one(args):
    """Build one cell of the library by name, or a new cell of a style."""
    if args.style not in STYLES:
        if any(value is not None for value in (args.pdn, args.drive, args.trees, args.complement, args.name)):
            if args.style in library.CELLS:
                raise CommandError(f"{args.style} is a cell of the library and takes no style options")
            raise CommandError(f"unknown style '{args.style}' (known: {', '.join(STYLES)})")
        args.cells = [args.style]
        return build_cells(args)
    if args.pdn is None:
        raise CommandError(f"style {args.style} needs --pdn")
    try:
        built = Dcvsl(args.pdn, drive=args.drive or 1, body=args.body, trees=args.trees or "dual",
                      complement=args.complement, name=args.name).build()
        template = templates.build(args.body)
        written = library.write_views([(built.circuit, built.drawing, template)], args.out)
    except (LogicError, DcvslError, templates.TemplateError, library.BuildError) as error:
        raise CommandError(str(error)) from None
    for path in written:
        print(f"wrote {path}")


def lib(args):
    """Characterise every cell of a build at each corner and body bias, and print or write its Liberty."""
    from icdualrail.char import liberty
    from icdualrail.char.library import characterise_library
    from icdualrail.char.run import CharError, corner, label

    try:
        corners = [corner(name, vbn) for name in args.corner.split(",") for vbn in args.vbn.split(",")]
    except CharError as error:
        raise CommandError(str(error)) from None
    labels = [label(item) for item in corners]
    if len(set(labels)) != len(labels):
        raise CommandError(f"a corner or body bias is named twice in --corner {args.corner} --vbn {args.vbn}")
    if len(corners) > 1 and not args.out:
        raise CommandError("more than one corner or body bias needs --out FOLDER")
    try:
        found = characterise_library(args.build, args.body, corners, args.config, args.jobs,
                                     log=lambda line: print(line, file=sys.stderr, flush=True))
        texts = {name: liberty.write(f"icdr_{args.body}_{name}", item, found[name])
                 for name, item in zip(labels, corners)}
    except (CharError, liberty.LibertyError) as error:
        raise CommandError(str(error)) from None
    if not args.out:
        sys.stdout.write(texts[labels[0]])
        return

    # write every file beside its target first, so that a failure leaves the old ones whole
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / f"icdr_{args.body}_{name}.lib.new").write_text(text)
    for name in texts:
        path = folder / f"icdr_{args.body}_{name}.lib"
        os.replace(folder / f"icdr_{args.body}_{name}.lib.new", path)
        print(f"wrote {path}")


def specify(args):
    """Rewrite the Verilog models of a build with specify delays from the typical Liberty."""
    from icdualrail.char import liberty
    from icdualrail.char.run import CharError
    from icdualrail.char.views import read_cell
    from icdualrail.views import verilog

    try:
        text = Path(args.lib).read_text()
    except OSError as error:
        raise CommandError(f"cannot read {args.lib}: {error.strerror}") from None
    try:
        cells = liberty.read(text).cells
        folder = Path(args.build) / args.body / "verilog"
        models = {}
        for path in sorted(folder.glob("*.v")):
            circuit, _ = read_cell(args.build, args.body, path.stem)
            if path.stem not in cells:
                raise CommandError(f"{path.stem} is not in {args.lib}")
            models[path] = verilog.model(circuit, cells[path.stem])
    except (liberty.LibertyError, CharError, verilog.VerilogError) as error:
        raise CommandError(str(error)) from None
    if not models:
        raise CommandError(f"no Verilog model in {folder}")
    for path, text in models.items():
        path.write_text(text)
        print(f"wrote {path}")


def make_block(args):
    """Write the routed block's netlist, platform copy and flow configuration."""
    from icdualrail import block

    try:
        config, die, core = block.write_block(args.out, Path(args.build) / args.body, args.body, args.bits)
    except (block.BlockError, OSError) as error:
        raise CommandError(str(error)) from None
    print(f"wrote {config}: die {die[2]:g} x {die[3]:g} um, core from ({core[0]:g}, {core[1]:g})")


def ring(args):
    """Run the isolation-ring and bias-stripe checks on a routed block."""
    from icdualrail import block

    try:
        problems = block.ring_problems(args.gds) + block.stripe_problems(args.def_file, args.body)
    except (block.RingError, block.BlockError) as error:
        raise CommandError(str(error)) from None
    for problem in problems:
        print(f"ring: {problem}")
    print(f"ring: {len(problems)} problems in {args.gds}; {'FAIL' if problems else 'PASS'}")
    if problems:
        raise SystemExit(1)


def check(args):
    """Run the own checks on a build, then signoff, whose verdict line comes last."""
    if not Path(args.build).is_dir():
        raise CommandError(f"build folder {args.build} is missing")
    if not Path(args.config).is_file():
        raise CommandError(f"configuration {args.config} is missing")
    raise SystemExit(own_checks.run(args.build, args.body, args.config, args.pending, args.block))


class Parser(argparse.ArgumentParser):
    """Argument parser whose errors are one line."""

    def error(self, message):
        print(f"icdualrail: {message}", file=sys.stderr)
        sys.exit(2)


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
    cell.add_argument("--body", default="vbn")
    cell.add_argument("--out", default="build")
    cell.set_defaults(run=build_one)

    characterise = commands.add_parser("lib", help="characterise a build and print or write its Liberty")
    characterise.add_argument("build", nargs="?", default="build")
    characterise.add_argument("--corner", required=True, help="typ, slow or both, comma-separated")
    characterise.add_argument("--vbn", default="0", help="body bias in volts, from -0.4 to 0, comma-separated")
    characterise.add_argument("--out", help="folder for one Liberty file per corner and body bias")
    characterise.add_argument("--body", default="vbn")
    characterise.add_argument("--config", default="signoff/icdualrail.toml")
    characterise.add_argument("--jobs", type=int)
    characterise.set_defaults(run=lib)

    delays = commands.add_parser("specify", help="add specify delays from the typical Liberty to a build's models")
    delays.add_argument("build", nargs="?", default="build")
    delays.add_argument("--lib", required=True)
    delays.add_argument("--body", default="vbn")
    delays.set_defaults(run=specify)

    blocks = commands.add_parser("block", help="write the routed block's netlist and flow set-up")
    blocks.add_argument("build", nargs="?", default="build")
    blocks.add_argument("--out", default="build/block")
    blocks.add_argument("--body", default="vbn")
    blocks.add_argument("--bits", type=int, default=40)
    blocks.set_defaults(run=make_block)

    rings = commands.add_parser("ring", help="check the isolation rings and bias stripes of a routed block")
    rings.add_argument("gds")
    rings.add_argument("def_file", metavar="DEF")
    rings.add_argument("--body", default="vbn")
    rings.set_defaults(run=ring)

    checks = commands.add_parser("check", help="run the own checks on a build, then signoff")
    checks.add_argument("build", nargs="?", default="build")
    checks.add_argument("--body", default="vbn")
    checks.add_argument("--config", default="signoff/icdualrail.toml")
    checks.add_argument("--pending", default="signoff/pending")
    checks.add_argument("--block", default="build/block/results/ihp-sg13g2/icdr_adder/base/6_final")
    checks.set_defaults(run=check)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (CommandError, RuleError) as error:
        print(f"icdualrail: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

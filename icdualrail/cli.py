"""icdualrail command"""

import argparse
import sys

from icdualrail import library
from icdualrail import template as templates
from icdualrail.rules import RuleError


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
    names = args.cells or list(library.CELLS)
    unknown = [name for name in names if name not in library.CELLS]
    if unknown:
        raise CommandError(f"unknown cell '{unknown[0]}' (known: {', '.join(library.CELLS)})")
    try:
        written = library.write_views(names, args.body, args.out)
    except (library.BuildError, templates.TemplateError) as error:
        raise CommandError(str(error)) from None
    for path in written:
        print(f"wrote {path}")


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

    for name, about in (("build", "build the library or some of its cells"), ("cell", "build one cell")):
        command = commands.add_parser(name, help=about)
        command.add_argument("cells", nargs="*" if name == "build" else 1, metavar="CELL")
        command.add_argument("--body", default="vbn")
        command.add_argument("--out", default="build")
        command.set_defaults(run=build_cells)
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

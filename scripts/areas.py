#!/usr/bin/env python3
"""Cell areas against the kit"""

import argparse
import os
import re
import sys
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

KIT_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"

# The carry row pairs a22oi (B2 on the or2 output) for CO_N with an inverter for CO. The full adder
# row takes h = A ^ B from one xor2, S and S_N from h and CI through an xor2 and an xnor2, CO_N from
# an a22oi (A with B, h with CI) and CO from an inverter.
COMPARISONS = [
    ("dcvsl_buf_x1", ["sg13g2_buf_1", "sg13g2_inv_1"]),
    ("dcvsl_xor2_x1", ["sg13g2_xor2_1", "sg13g2_xnor2_1"]),
    ("dcvsl_maj3_x1", ["sg13g2_or2_1", "sg13g2_a22oi_1", "sg13g2_inv_1"]),
    ("dcvsl_and2_x1", ["sg13g2_and2_1", "sg13g2_nand2_1"]),
    ("dcvsl_buf_x2", ["sg13g2_buf_2", "sg13g2_inv_2"]),
    ("dcvsl_fa_x1", ["sg13g2_xor2_1", "sg13g2_xor2_1", "sg13g2_xnor2_1", "sg13g2_a22oi_1", "sg13g2_inv_1"]),
    ("cpl_fa_x1", ["sg13g2_xor2_1", "sg13g2_xor2_1", "sg13g2_xnor2_1", "sg13g2_a22oi_1", "sg13g2_inv_1"]),
    ("cpl_fa_nokeeper_x1", ["sg13g2_xor2_1", "sg13g2_xor2_1", "sg13g2_xnor2_1", "sg13g2_a22oi_1", "sg13g2_inv_1"]),
    ("inv_x1", ["sg13g2_inv_1"]),
    ("buf_x2", ["sg13g2_buf_2"]),
]

SIZE = re.compile(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$")
NUMBER = re.compile(r"[0-9]*\.?[0-9]+")


class AreaError(Exception):
    pass


def size_lines(path):
    """Return each MACRO's name mapped to its SIZE lines, as (line number, text) pairs."""
    macros, current = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) > 1:
            current = words[1]
            macros.setdefault(current, [])
        elif current and words[0] == "END" and words[1:] == [current]:
            current = None
        elif current and words[0] == "SIZE":
            macros[current].append((number, line.strip()))
    return macros


def macro_area(path, name, macros):
    """Return the area of one MACRO in um2 from its SIZE line."""
    if name not in macros:
        raise AreaError(f"{path}: no MACRO {name}")
    lines = macros[name]
    if not lines:
        raise AreaError(f"{path}: MACRO {name} has no SIZE line")
    if len(lines) > 1:
        raise AreaError(f"{path}:{lines[1][0]}: MACRO {name} has a second SIZE line")

    # check both numbers before trusting them
    number, text = lines[0]
    match = SIZE.fullmatch(text)
    if not match:
        raise AreaError(f"{path}:{number}: garbled SIZE line, expected 'SIZE w BY h ;': {text}")
    width, height = match.groups()
    for value in (width, height):
        if not NUMBER.fullmatch(value) or Decimal(value) == 0:
            raise AreaError(f"{path}:{number}: SIZE value {value!r} is not a positive number: {text}")
    return Decimal(width) * Decimal(height)


def left_out(folder):
    """Return the cells that the folder's library leaves out, named by its site LEF (icdr_tied_site.lef)."""
    sites = sorted(folder.glob("icdr_*_site.lef"))
    if not sites:
        return ()
    from icdualrail.library import NOT_IN

    body = sites[0].name[len("icdr_"):-len("_site.lef")]
    if len(sites) > 1 or body not in NOT_IN:
        raise AreaError(f"{folder}: the site LEF names no single library of icdualrail")
    return NOT_IN[body]


def cell_area(folder, cell, absent=()):
    """Return the area of one cell from its own LEF file in a library folder, or None for a cell that the library
    leaves out."""
    path = folder / f"{cell}.lef"
    if cell in absent and not path.exists():
        print(f"areas: {folder} leaves out {cell}")
        return None
    if not path.is_file():
        raise AreaError(f"{path}: cell LEF is missing")
    print(f"areas: reading {path}")
    return macro_area(path, cell, size_lines(path))


def kit_path(given):
    """Return the kit's standard-cell LEF, from --kit or else from $PDK_ROOT."""
    if given:
        path = Path(given)
    else:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise AreaError("PDK_ROOT is not set and no --kit was given")
        path = Path(root) / KIT_LEF
    if not path.is_file():
        raise AreaError(f"{path}: kit LEF is missing")
    return path


def rounded(value, places):
    return str(value.quantize(Decimal(1).scaleb(-places), rounding=ROUND_HALF_UP))


def table(header, rows):
    """Return rows as a reStructuredText simple table."""
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def compare(folders, kit):
    """Read every area and return the comparison table."""
    for folder in folders:
        if not folder.is_dir():
            raise AreaError(f"{folder}: library folder is missing")

    print(f"areas: reading {kit}")
    kit_macros = size_lines(kit)
    labels = [folder.name for folder in folders]

    # collect one row per cell, then the total of the cells that every library holds
    absent = [left_out(folder) for folder in folders]
    rows, totals, kit_total, partial = [], [Decimal(0)] * len(folders), Decimal(0), False
    for cell, kit_cells in COMPARISONS:
        ours = [cell_area(folder, cell, left) for folder, left in zip(folders, absent)]
        theirs = sum(macro_area(kit, name, kit_macros) for name in kit_cells)
        rows.append((cell, ours, " + ".join(kit_cells), theirs))
        if None in ours:
            partial = True
            continue
        totals = [total + area for total, area in zip(totals, ours)]
        kit_total += theirs
    rows.append(("total", totals, "cells in every library" if partial else "all of the above", kit_total))

    header = ["cell", *(f"{label} (um2)" for label in labels), "kit cells", "kit (um2)",
              *(f"{label} / kit" for label in labels)]
    printed = []
    for cell, ours, kit_cells, theirs in rows:
        printed.append([cell, *("-" if area is None else rounded(area, 3) for area in ours), kit_cells,
                        rounded(theirs, 3), *("-" if area is None else rounded(area / theirs, 2) for area in ours)])
    return table(header, printed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare cell areas with the nearest kit cells.")
    parser.add_argument("--lef", action="append", required=True, metavar="FOLDER",
                        help="library LEF folder, one CELL.lef per cell (repeat for each library)")
    parser.add_argument("--kit", metavar="PATH", help="kit standard-cell LEF (default under $PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        kit = kit_path(arguments.kit)
        text = compare([Path(folder) for folder in arguments.lef], kit)
    except (AreaError, OSError, UnicodeDecodeError) as error:
        print(f"areas: {error}", file=sys.stderr)
        return 2

    print()
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

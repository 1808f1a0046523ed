"""Rule table generator"""

import argparse
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

DECK_SUBDIR = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
VALUES_FILE = "sg13g2_tech_default.json"
MAXIMAL_FILE = "sg13g2_maximal.drc"
TABLE = Path(__file__).resolve().parent / "sg13g2.toml"

# rules the primitives, the template and the router draw to, with the layer they bind
RULES = [
    ("Act.a", "Activ width"),
    ("Act.b", "Activ space"),
    ("Act.c", "Activ extension past GatPoly (source and drain)"),
    ("Act.d", "Activ area"),
    ("Gat.a", "GatPoly width (channel length of a 1.2 V device)"),
    ("Gat.b", "GatPoly space"),
    ("Gat.c", "GatPoly extension past Activ (end cap)"),
    ("Gat.d", "GatPoly space to Activ"),
    ("Gat.e", "GatPoly area"),
    ("Cnt.a", "Cont width (exact)"),
    ("Cnt.b", "Cont space"),
    ("Cnt.c", "Activ enclosure of Cont"),
    ("Cnt.d", "GatPoly enclosure of Cont"),
    ("Cnt.e", "Cont on GatPoly space to Activ"),
    ("Cnt.f", "Cont on Activ space to GatPoly"),
    ("Cnt.g1", "pSD space to Cont on N+Activ"),
    ("Cnt.g2", "pSD overlap of Cont on P+Activ"),
    ("M1.a", "Metal1 width"),
    ("M1.b", "Metal1 space"),
    ("M1.c", "Metal1 enclosure of Cont"),
    ("M1.c1", "Metal1 end-of-line enclosure of Cont"),
    ("M1.d", "Metal1 area"),
    ("V1.a", "Via1 width (exact)"),
    ("V1.b", "Via1 space"),
    ("V1.c", "Metal1 enclosure of Via1"),
    ("V1.c1", "Metal1 end-of-line enclosure of Via1"),
    ("M2.a", "Metal2 width"),
    ("M2.b", "Metal2 space"),
    ("M2.c", "Metal2 enclosure of Via1"),
    ("M2.c1", "Metal2 end-of-line enclosure of Via1"),
    ("M2.d", "Metal2 area"),
    ("V2.a", "Via2 width (exact)"),
    ("V2.b", "Via2 space"),
    ("V2.c", "Metal2 enclosure of Via2"),
    ("V2.c1", "Metal2 end-of-line enclosure of Via2"),
    ("M3.a", "Metal3 width"),
    ("M3.b", "Metal3 space"),
    ("M3.c", "Metal3 enclosure of Via2"),
    ("M3.c1", "Metal3 end-of-line enclosure of Via2"),
    ("M3.d", "Metal3 area"),
    ("NW.a", "NWell width"),
    ("NW.b", "NWell space (same net)"),
    ("NW.c", "NWell enclosure of P+Activ"),
    ("NW.d", "NWell space to N+Activ outside it"),
    ("NW.e", "NWell enclosure of an NWell tie"),
    ("NW.f", "NWell space to a substrate tie"),
    ("pSD.a", "pSD width"),
    ("pSD.b", "pSD space"),
    ("pSD.c", "pSD enclosure of P+Activ in NWell"),
    ("pSD.c1", "pSD enclosure of P+Activ in PWell"),
    ("pSD.d", "pSD space to N+Activ in PWell"),
    ("pSD.d1", "pSD space to N+Activ in NWell"),
    ("pSD.i", "pSD enclosure of a PFET gate"),
    ("pSD.j", "pSD space to an NFET gate"),
    ("pSD.k", "pSD area"),
    ("NBL.a", "nBuLay width"),
    ("NBL.b", "nBuLay space or notch (same net)"),
    ("NBL.f", "nBuLay space to unrelated P+Activ"),
    ("nmosi.b", "nBuLay enclosure of Activ in the isolated PWell"),
    ("nmosi.c", "NWell space to Activ in the isolated PWell"),
    ("nmosi.d", "NWell over nBuLay width in the ring"),
    ("LU.b", "distance from N+Activ in PWell to a PWell tie"),
]


def deck_dir():
    """Return the kit's rule deck folder, or stop with a one-line error."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("rules: PDK_ROOT is not set")
    path = Path(root) / DECK_SUBDIR
    if not (path / VALUES_FILE).is_file() or not (path / MAXIMAL_FILE).is_file():
        sys.exit(f"rules: no IHP SG13G2 DRC deck under {path}")
    return path


def values_key(name):
    """Return the key of the values file that a rule of the main deck reads."""
    prefix, suffix = name.split(".", 1)
    match = re.fullmatch(r"([MV])([2-5])", prefix)
    if match:
        prefix = match.group(1) + "n"
    return f"{prefix}_{suffix}"


def main_deck_output(deck, name):
    """Return the main deck file that reports a rule and reads its value, or None."""
    prefix, suffix = name.split(".", 1)
    key = values_key(name)
    level = re.fullmatch(r"([MV])[2-5]", prefix)
    reported = f'output("{level.group(1)}#{{' if level else None
    for folder in ("feol", "beol"):
        for path in sorted((deck / folder).glob("*.drc")):
            text = path.read_text()
            if level:
                found = reported in text and f'.{suffix}"' in text
            else:
                found = f"output('{name}'" in text or f'output("{name}"' in text
            if found and f"drc_rules['{key}']" in text:
                return path
    return None


def maximal_constant(deck, name):
    """Return (value, line) of a rule written as a constant in the maximal deck."""
    lines = (deck / MAXIMAL_FILE).read_text().splitlines()
    pattern = re.compile(r'output\("' + re.escape(name) + r'",\s*"[^"]*=\s*([0-9.]+)\)?"\)')
    for number, line in enumerate(lines, start=1):
        found = pattern.search(line)
        if found:
            return float(found.group(1)), number
    return None, None


def read_rule(deck, values, name):
    """Return (value, source) of one rule as the deck holds it."""
    key = values_key(name)
    if main_deck_output(deck, name) is not None:
        if key not in values:
            raise ValueError(f"{name}: the main deck reads {key}, which {VALUES_FILE} lacks")
        return float(values[key]), f"{VALUES_FILE}:{key}"
    value, line = maximal_constant(deck, name)
    if value is None:
        raise ValueError(f"{name}: not reported by the main deck or {MAXIMAL_FILE}")
    return value, f"{MAXIMAL_FILE}:{line}"


def read_deck(deck):
    """Return {name: (value, source)} for every rule of the table, read from the deck."""
    values = json.loads((deck / VALUES_FILE).read_text())["drc_rules"]
    table = {"grid": (float(values["grid"]), f"{VALUES_FILE}:grid")}
    for name, _ in RULES:
        table[name] = read_rule(deck, values, name)
    return table


def render(table):
    """Return the TOML text of the table."""
    out = [
        "# IHP SG13G2 rule table",
        "# Generated by rules/generate.py from the kit's KLayout DRC deck; rebuild it with `make rules`.",
        "",
        f"grid = {table['grid'][0]}",
        "",
    ]
    for name, about in RULES:
        value, source = table[name]
        out += [
            f'[rule."{name}"]',
            f"value = {value}",
            f'source = "{source}"',
            f'about = "{about}"',
            "",
        ]
    return "\n".join(out)


def load_table(path):
    """Return the parsed rule table, or raise ValueError with a one-line reason."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"rule table {path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"rule table {path} is garbled: {error}") from None
    if not isinstance(data.get("rule"), dict):
        raise ValueError(f"rule table {path} has no [rule] entries")
    return data


def same_value(table_value, deck_value):
    """Tell whether a table value matches the deck to well below one grid step."""
    if isinstance(table_value, bool) or not isinstance(table_value, (int, float)):
        return False
    return math.isclose(table_value, deck_value, rel_tol=0.0, abs_tol=1e-9)


def compare(table_path, deck):
    """Return one line per difference between the rule table and the deck."""
    data = load_table(table_path)
    expected = read_deck(deck)
    about = dict(RULES)
    mismatches = []

    # compare the grid
    grid = data.get("grid")
    if not same_value(grid, expected["grid"][0]):
        mismatches.append(f"grid: table has {grid!r}, deck has {expected['grid'][0]} ({expected['grid'][1]})")

    # compare every rule of the deck
    rules = data["rule"]
    for name, _ in RULES:
        value, source = expected[name]
        entry = rules.get(name)
        if entry is None:
            mismatches.append(f"{name}: missing from the table, deck has {value} ({source})")
            continue
        if not isinstance(entry, dict):
            mismatches.append(f"{name}: table entry is not a table")
            continue
        if not same_value(entry.get("value"), value):
            mismatches.append(f"{name}: table value {entry.get('value')!r}, deck has {value} ({source})")
        if entry.get("source") != source:
            mismatches.append(f"{name}: table source {entry.get('source')!r}, deck rule is at {source}")
        if entry.get("about") != about[name]:
            mismatches.append(f"{name}: table description {entry.get('about')!r}, generator has {about[name]!r}")

    # flag rules the deck does not have
    for name in rules:
        if name not in about:
            mismatches.append(f"{name}: in the table but not among the rules read from the deck")
    return mismatches


def check(table_path):
    """Print the differences of the table against the deck and return the exit status."""
    deck = deck_dir()
    print(f"rules: checking {table_path} against the IHP SG13G2 deck")
    try:
        mismatches = compare(table_path, deck)
    except ValueError as error:
        sys.exit(f"rules: {error}")
    for line in mismatches:
        print(f"rules: mismatch {line}")
    if mismatches:
        print(f"rules: the table differs from the deck in {len(mismatches)} places, rebuild it with rules/generate.py")
        return 1
    print(f"rules: all {len(RULES)} rules and the grid match the deck")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Write the rule table from the kit's DRC deck, or check it.")
    parser.add_argument("-o", "--output", default=str(TABLE))
    parser.add_argument("--check", action="store_true", help="compare a table with the deck instead of writing it")
    parser.add_argument("--table", default=str(TABLE), help="table to check")
    args = parser.parse_args()

    # check the table
    if args.check:
        sys.exit(check(args.table))

    # write the table
    try:
        table = read_deck(deck_dir())
    except ValueError as error:
        sys.exit(f"rules: {error}")
    Path(args.output).write_text(render(table))
    print(f"rules: wrote {len(RULES)} rules to {args.output}")


if __name__ == "__main__":
    main()

"""Sign-off configuration of a build"""

import json
import re
import tomllib
from pathlib import Path

# the library's configuration, whose limits, helper entries and benches a build's configuration takes
LIBRARY_CONFIG = {"vbn": Path("signoff/icdualrail.toml"), "tied": Path("signoff/icdualrail_tied.toml")}

# cells that a routed row of each body needs besides its logic: tap, ends, fill, and the buffer that
# the flow's repair and clock-tree steps insert
HELPERS = {"vbn": ("bias_tap", "endcap", "fill_1", "fill_2", "buf_x2"),
           "tied": ("bias_tap", "fill_1", "fill_2", "buf_x2")}

# the small routed block of a build
BLOCK_DESIGN = "icdr_cells"


class ConfigError(Exception):
    """A build whose configuration cannot be written."""


def liberty_prefix(body):
    """Return the name of a build's own Liberty files, less the corner."""
    return f"icdr_{body}_cells"


def found_cells(build, body):
    """Return the cells of a build, by their layouts."""
    folder = Path(build) / body / "gds"
    names = sorted(path.stem for path in folder.glob("*.gds")) if folder.is_dir() else []
    if not names:
        raise ConfigError(f"no built cell in {folder}")
    return names


def missing_helpers(cells, body):
    """Return the helper cells that a routed row needs and a list of cells lacks."""
    return [name for name in HELPERS.get(body, ()) if name not in cells]


def library_config(path=LIBRARY_CONFIG["vbn"]):
    """Return the library's configuration as a dict."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ConfigError(f"{path} is missing; run icdualrail from the project's root") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"cannot read {path}: {error}") from None


def input_pairs(build, body, name):
    """Return the input rails of a cell that come in pairs (A with A_N), from its CDL."""
    path = Path(build) / body / "cdl" / f"{name}.cdl"
    try:
        text = path.read_text()
    except OSError as error:
        raise ConfigError(f"cannot read {path}: {error.strerror}") from None
    info = re.search(r"^\*\.PININFO (.+)$", text, re.M)
    if not info:
        raise ConfigError(f"{path} has no *.PININFO line")
    inputs = [item.split(":")[0] for item in info.group(1).split() if item.endswith(":I")]
    return [item for item in inputs if f"{item}_N" in inputs]


def value(item):
    """Return a TOML value for a string, number, list or table of them."""
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, list):
        return "[" + ", ".join(value(part) for part in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(part)}" for key, part in item.items()) + "}"
    raise ConfigError(f"cannot write {item!r} as TOML")


def table(header, entries):
    """Return the lines of one TOML table."""
    return [header] + [f"{key} = {value(item)}" for key, item in entries.items()] + [""]


def block_final(build, body):
    """Return the path of the small block's final results, without a suffix."""
    return Path(build) / body / "block" / "results" / "ihp-sg13g2" / BLOCK_DESIGN / "base" / "6_final"


def text(build, body, cells, corners, routed=True, library=None):
    """Return the configuration of the named cells of a build, with Liberty for the named corners."""
    library = library if library is not None else library_config(LIBRARY_CONFIG[body])
    folder = Path(build) / body
    settings = library.get("library", {})
    # name the build's configuration apart from the library's, because the library's open items in
    # signoff/pending (such as cells that its own block leaves out) are no items of a build
    lines = [
        f"# Sign-off configuration of the cells in {folder}",
        "# Written by icdualrail from the build and signoff/icdualrail.toml; every run rewrites it.",
        f"include = {value(library.get('include', 'signoff/icdualrail.limits.toml'))}",
        f"name = {value(library.get('name', 'icdualrail') + '_cells')}",
        "",
    ]

    # Liberty of each corner that was characterised
    for corner in corners:
        lines += table("[[corner]]", {"name": corner, "lib": [str(folder / "lib" / f"{liberty_prefix(body)}_{corner}.lib")]})

    # cells and their views in the build
    entries = {
        "cells": list(cells),
        "layout": str(folder / "gds" / "{cell}.gds"),
        "schematic": str(folder / "cdl" / "{cell}.cdl"),
        "lef": [str(folder / "lef" / "{cell}.lef"), str(folder / "lef" / f"icdr_{body}_site.lef")],
        "verilog": str(folder / "verilog" / "{cell}.v"),
    }
    for key in ("tap", "endcap"):
        if settings.get(key) in cells:
            entries[key] = settings[key]
    if "bias" in settings:
        entries["bias"] = settings["bias"]
    lines += table("[library]", entries)

    # the library's own entries for its cells, and input pairs for new ones
    known = {entry["name"]: entry for entry in library.get("cell", [])}
    benches = set()
    for name in cells:
        if name in known:
            lines += table("[[cell]]", known[name])
            benches.add(known[name].get("bench"))
            continue
        pairs = input_pairs(build, body, name)
        if pairs:
            legal = " & ".join(f"({item} ^ {item}_N)" for item in pairs)
            lines += table("[[cell]]", {"name": name, "legal": legal if len(pairs) > 1 else legal[1:-1]})
    for bench in library.get("bench", []):
        if bench["name"] in benches:
            lines += table("[[bench]]", bench)
    for spec in library.get("spec", []):
        if spec.get("cell") in cells:
            lines += table("[[spec]]", spec)

    # the small block that holds each row cell once
    if routed:
        final = block_final(build, body)
        lines += table("[routed]", {"odb": f"{final}.odb", "gds": f"{final}.gds"})
    return "\n".join(lines)


def write(build, body, cells, corners, routed=True, name="signoff.toml"):
    """Write the configuration into BUILD/BODY and return its path."""
    path = Path(build) / body / name
    path.write_text(text(build, body, cells, corners, routed))
    return path

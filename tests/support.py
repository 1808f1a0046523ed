"""Shared test helpers"""

import re
import subprocess
from pathlib import Path

from icdualrail import library
from icdualrail.views.cdl import cdl

CASE = Path(__file__).resolve().parent / "cases" / "body_array.toml"


def extracted(folder, name):
    """Build one cell into a scratch project and return its circuit and its netlist from signoff extract."""
    folder.mkdir(parents=True, exist_ok=True)
    circuit, drawing, _ = library.make_cell(name)
    drawing.write(folder / f"{name}.gds")
    (folder / f"{name}.cdl").write_text(cdl(circuit))
    config = CASE.read_text().split("[[cell]]")[0]
    config += f'[[cell]]\nname = "{name}"\nlayout = "{name}.gds"\nschematic = "{name}.cdl"\nrow = false\n'
    (folder / "config.toml").write_text(config)
    print(f"support: signoff extract {name}")
    result = subprocess.run(["signoff", "extract", "config.toml", name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return circuit, folder / "build" / "extracted" / f"{name}.spice"


def true_rail_only(text):
    """Return Liberty text without the timing groups whose related pin is a complement rail."""
    pieces, position, removed = [], 0, 0
    for match in re.finditer(r"^[ \t]*timing \(\) \{$", text, re.M):
        if match.start() < position:
            continue

        # find the closing brace of the group
        depth = 0
        for end in range(match.end() - 1, len(text)):
            if text[end] == "{":
                depth += 1
            elif text[end] == "}":
                depth -= 1
                if depth == 0:
                    break
        related = re.search(r'related_pin : "(\w+)";', text[match.start():end])
        assert related, f"a timing group at offset {match.start()} has no related_pin"
        if related.group(1).endswith("_N"):
            pieces.append(text[position:match.start()])
            position = end + 2 if text[end + 1:end + 2] == "\n" else end + 1
            removed += 1
    pieces.append(text[position:])
    return "".join(pieces), removed

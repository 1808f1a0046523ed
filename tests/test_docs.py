"""User guide against the code"""

import re
from pathlib import Path

from icdualrail.template import build

DOC = Path(__file__).resolve().parent.parent / "doc"


def test_template_values():
    print("docs: every value in doc/template.rst equals the template's")
    rows = re.findall(r"\* - ``(\w+)``\n\s+- (-?[0-9.]+)\n\s+- (.+)\n", (DOC / "template.rst").read_text())
    documented = {name: (float(value), rule.strip()) for name, value, rule in rows}
    derived = {name: (value, rule) for name, value, rule, _ in build("vbn").table("R0")}
    assert documented == derived

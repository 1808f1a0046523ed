"""Library builder"""

import os
import tempfile
from pathlib import Path

from icdualrail import template as templates
from icdualrail.circuits import cpl
from icdualrail.circuits.bias import bias_tap, endcap, tie
from icdualrail.circuits.dcvsl import Dcvsl, DcvslError, DcvslGates, build_views
from icdualrail.circuits.fill import fill
from icdualrail.circuits.static import StaticError, helper
from icdualrail.devices import Primitives
from icdualrail.drawing import DrawingError
from icdualrail.views import cdl, lef, verilog


class BuildError(Exception):
    """A cell or body that cannot be built."""


# DCVSL cells of the library: name and the arguments of Dcvsl
DCVSL = {
    "dcvsl_buf_x1": dict(pdn="A"),
    "dcvsl_xor2_x1": dict(pdn="A&!B|!A&B", trees="shared"),
    "dcvsl_maj3_x1": dict(pdn="C&(A|B)|A&B", complement="!C&(!A|!B)|!A&!B", inputs=("A", "B", "C")),
    "dcvsl_and2_x1": dict(pdn="A&B"),
    "dcvsl_buf_x2": dict(pdn="A", drive=2),
}

# DCVSL cells of several gates: name and the arguments of DcvslGates. The carry-in sits next to
# the outputs in both gates, because it arrives last in a ripple adder.
DCVSL_GATES = {
    "dcvsl_fa_x1": dict(
        inputs=("A", "B", "CI"),
        outputs={
            "S": dict(pdn="CI&(A&B|!A&!B)|!CI&(A&!B|!A&B)", trees="shared"),
            "CO": dict(pdn="CI&(A|B)|A&B", complement="!CI&(!A|!B)|!A&!B"),
        },
        about="static DCVSL full adder, S = A ^ B ^ CI, CO = AB + A CI + B CI, drive 1",
        drawn=("CO", "S"),
    ),
}

# layout search values at which a cell first routes, by library, where the generator's own search
# takes longer than a cell build may: the full adder's second part routes only with empty sites at
# its left, after 30 s of search in vbn, and the CPL adder's search takes up to 5 minutes. Spare and
# lead sites are given per part.
HINTS = {
    ("dcvsl_fa_x1", "vbn"): dict(spare_sites=(0, 0), lead_sites=2),
    ("dcvsl_fa_x1", "tied"): dict(spare_sites=(0, 0), lead_sites=1),
    ("cpl_fa_x1", "vbn"): dict(spare_sites=(2, 1, 0, 0), lead_sites=(0, 0, 2, 0)),
    ("cpl_fa_nokeeper_x1", "vbn"): dict(spare_sites=(0, 1, 3, 0), lead_sites=(0, 0, 1, 0)),
}


def dcvsl_cell(name):
    """Return the drawing function of a DCVSL cell of the library."""

    def draw(template, primitives):
        if name in DCVSL_GATES:
            cell = DcvslGates(name, body=template.body, **DCVSL_GATES[name])
        else:
            cell = Dcvsl(name=name, body=template.body, **DCVSL[name])
        built = cell.build(primitives.rules, **HINTS.get((name, template.body), {}))
        return built.circuit, built.drawing

    return draw


def cpl_cell(keeper):
    """Return the drawing function of the CPL full adder with one keeper option."""

    def draw(template, primitives):
        circuit = cpl.circuit(template.body, keeper)
        built = build_views(circuit, template.body, primitives.rules, **HINTS.get((circuit.name, template.body), {}))
        return built.circuit, built.drawing

    return draw


# cells of each library, by name, with the function that draws them
CELLS = {
    "tie": tie,
    "bias_tap": bias_tap,
    "endcap": endcap,
    "fill_1": lambda t, p: fill(t, p, 1),
    "fill_2": lambda t, p: fill(t, p, 2),
    **{name: dcvsl_cell(name) for name in [*DCVSL, *DCVSL_GATES]},
    "inv_x1": helper("inv_x1"),
    "buf_x2": helper("buf_x2"),
    **{name: cpl_cell(keeper) for keeper, name in cpl.NAMES.items()},
}

# a tied row has no isolation ring to close, and every tied cell ties its own substrate, so the
# tied library has no endcap. The CPL adders are wider than the run between two bias taps of a
# block, and the tied configuration's routed check can hold no pending row, so they wait for a
# narrower drawing before they join the tied library.
NOT_IN = {"vbn": (), "tied": ("endcap", *cpl.NAMES.values())}

# cells that the Liberty at the reverse-bias end leaves out: between the grid's input slews, signoff's
# arcs check of that end found the CPL adders' output slews up to 46 % off ngspice, where the
# 0 V files pass, and more slews would add to a characterisation already past its share of CI
REVERSE_BIAS_OUT = tuple(cpl.NAMES.values())

VIEWS = {"gds": "gds", "cdl": "cdl", "lef": "lef", "verilog": "v"}


def names(body="vbn"):
    """Return the cells of one library."""
    return [name for name in CELLS if name not in NOT_IN.get(body, ())]


def make_cell(name, body="vbn", rules=None):
    """Return (circuit, drawing, template) of one cell."""
    if name not in CELLS:
        raise BuildError(f"unknown cell '{name}' (known: {', '.join(CELLS)})")
    if name in NOT_IN.get(body, ()):
        raise BuildError(f"{name} is not a cell of the {body} library (its cells: {', '.join(names(body))})")
    try:
        template = templates.build(body, rules)
    except templates.TemplateError as error:
        raise BuildError(str(error)) from None
    try:
        circuit, drawing = CELLS[name](template, Primitives(rules))
    except (ValueError, DrawingError, DcvslError, StaticError, cpl.CplError) as error:
        raise BuildError(f"{name}: {error}") from None
    return circuit, drawing, template


def make_cells(cells, body="vbn"):
    """Return (circuit, drawing, template) of every named cell of the library."""
    unknown = [name for name in cells if name not in CELLS]
    if unknown:
        raise BuildError(f"unknown cell '{unknown[0]}' (known: {', '.join(CELLS)})")
    return [make_cell(name, body) for name in cells]


def write_views(cells, out):
    """Write every view of drawn cells into out/BODY, replacing old files only once all are written."""
    template = cells[0][2]
    target = Path(out) / template.body
    target.mkdir(parents=True, exist_ok=True)

    # write into a scratch folder beside the target so that a failure leaves the old views
    with tempfile.TemporaryDirectory(dir=target, prefix=".new-") as scratch:
        scratch = Path(scratch)
        for kind in VIEWS:
            (scratch / kind).mkdir()
        for circuit, drawing, _ in cells:
            drawing.write(scratch / "gds" / f"{circuit.name}.gds")
            (scratch / "cdl" / f"{circuit.name}.cdl").write_text(cdl.cdl(circuit))
            (scratch / "lef" / f"{circuit.name}.lef").write_text(lef.macro(circuit, drawing, template))
            (scratch / "verilog" / f"{circuit.name}.v").write_text(verilog.model(circuit))
        (scratch / "lef" / f"{template.site}.lef").write_text(lef.site(template))

        # move the finished files into place
        written = []
        for kind in VIEWS:
            (target / kind).mkdir(exist_ok=True)
            for path in sorted((scratch / kind).iterdir()):
                os.replace(path, target / kind / path.name)
                written.append(target / kind / path.name)
    return written

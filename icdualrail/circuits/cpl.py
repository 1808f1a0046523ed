"""CPL full adder"""

from dataclasses import dataclass

from icdualrail.circuit import Circuit, Port
from icdualrail.circuits.bias import POWER, body_ports, nmos_body
from icdualrail.circuits.dcvsl import DcvslError, fingers, zone_limits
from icdualrail.devices import GATE_LENGTH, Device

KEEPERS = ("weak", "none")

# library cell of each keeper option
NAMES = {"weak": "cpl_fa_x1", "none": "cpl_fa_nokeeper_x1"}

INPUTS = ("A", "B", "CI")

# the same functions as dcvsl_fa_x1, so that both full adders share one model
SUM = "CI & (A & B | ~A & ~B) | ~CI & (A & ~B | ~A & B)"
CARRY = "CI & (A | B) | A & B"


@dataclass(frozen=True)
class Sizing:
    """Device widths of the CPL full adder (um).

    The output inverters switch low, with an NMOS twice their PMOS, because their input high is a
    threshold below VDD without a keeper and must still pull the output within a tenth of VDD of
    VSS at slow with VBN = -0.4 V. There a keeperless output is still about 0.13 V above VSS 3 ns
    after an edge and 6 mV after 10 ns, while its input high creeps up, so its edges are
    characterised after a rest. The keeper takes the least width that holds a diffusion contact.
    """

    passing: float = 0.80
    inverter_nmos: float = 1.00
    inverter_pmos: float = 0.50
    keeper: float = 0.35


SIZES = Sizing()

# pass devices as (drain, gate, source), every gate on an input rail: each inner node is a two-way
# switch, and where a select moves without moving the node both ways carry the same level, so no
# node glitches
SUM_FIRST = [
    ("x", "B_N", "A"), ("x", "B", "A_N"),
    ("xn", "B_N", "A_N"), ("xn", "B", "A"),
]
SUM_SECOND = [
    ("ps", "CI_N", "x"), ("ps", "CI", "xn"),
    ("psn", "CI_N", "xn"), ("psn", "CI", "x"),
]

# the carry's first level passes its high from B itself and its low from VSS, so that no VDD
# reaches the pass diffusion
CARRY_FIRST = [
    ("and", "B", "A"), ("and", "B_N", "VSS"),
    ("or", "B", "B"), ("or", "B_N", "A"),
    ("nand", "B", "A_N"), ("nand", "B_N", "B_N"),
    ("nor", "B", "VSS"), ("nor", "B_N", "A_N"),
]
CARRY_SECOND = [
    ("pco", "CI", "or"), ("pco", "CI_N", "and"),
    ("pcon", "CI", "nor"), ("pcon", "CI_N", "nand"),
]

# output inverters as (output, inner node)
SUM_OUTPUTS = [("S", "psn"), ("S_N", "ps")]
CARRY_OUTPUTS = [("CO", "pcon"), ("CO_N", "pco")]

# parts from left to right, each as its switches, output inverters and keeper pairs: the sum's
# second level with its outputs, both first levels, the carry's second level, then the carry's
# outputs. The cell router finds no room for a whole carry, nor for the carry's second level with
# its outputs, with the nets that cross into them.
PARTS = [
    (SUM_SECOND, SUM_OUTPUTS, [("ps", "psn")]),
    (SUM_FIRST + CARRY_FIRST, [], []),
    (CARRY_SECOND, [], []),
    ([], CARRY_OUTPUTS, [("pco", "pcon")]),
]

# the value of every inner node, for the switch-level check
NODES = {
    "x": lambda a, b, c: a != b, "xn": lambda a, b, c: a == b,
    "and": lambda a, b, c: a and b, "or": lambda a, b, c: a or b,
    "nand": lambda a, b, c: not (a and b), "nor": lambda a, b, c: not (a or b),
    "ps": lambda a, b, c: (a + b + c) % 2 == 1, "psn": lambda a, b, c: (a + b + c) % 2 == 0,
    "pco": lambda a, b, c: (a + b + c) >= 2, "pcon": lambda a, b, c: (a + b + c) < 2,
}


class CplError(Exception):
    """A CPL cell that cannot be built as asked."""


def check_keeper(keeper):
    if keeper not in KEEPERS:
        raise CplError(f"unknown keeper '{keeper}' (known: {', '.join(KEEPERS)})")
    return keeper


def circuit(body, keeper="weak", sizing=SIZES, name=None):
    """Return the CPL full adder, with the part of the drawing that each device belongs to as its group."""
    check_keeper(keeper)
    name = NAMES[keeper] if name is None else name
    nmos_limit, pmos_limit = zone_limits(body)
    body_net = nmos_body(body)
    nmos, pmos = [], []

    def add(devices, model, drain, gate, source, width, group, bulk):
        try:
            count, finger = fingers(width, nmos_limit if model.endswith("nmos") else pmos_limit)
        except DcvslError as error:
            raise CplError(f"{name}: {error}") from None
        prefix = "MN" if model.endswith("nmos") else "MP"
        for _ in range(count):
            devices.append(Device(f"{prefix}{len(devices)}", model, drain, gate, source, bulk, finger, GATE_LENGTH,
                                  group=group))

    # pass networks, then the output inverters and keepers of each part
    for group, (switches, outputs, pairs) in enumerate(PARTS):
        for drain, gate, source in switches:
            add(nmos, "sg13_lv_nmos", drain, gate, source, sizing.passing, group, body_net)
        for output, node in outputs:
            add(nmos, "sg13_lv_nmos", output, node, "VSS", sizing.inverter_nmos, group, body_net)
            add(pmos, "sg13_lv_pmos", output, node, "VDD", sizing.inverter_pmos, group, "VDD")
        if keeper == "weak":
            for first, second in pairs:
                add(pmos, "sg13_lv_pmos", first, second, "VDD", sizing.keeper, group, "VDD")
                add(pmos, "sg13_lv_pmos", second, first, "VDD", sizing.keeper, group, "VDD")

    ports = [Port(rail, "INPUT") for item in INPUTS for rail in (item, f"{item}_N")]
    ports += [Port(output, "OUTPUT") for output in ("S", "S_N", "CO", "CO_N")]
    ports += body_ports(body) + list(POWER)
    function = {"S": SUM, "S_N": f"~({SUM})", "CO": CARRY, "CO_N": f"~({CARRY})"}
    kept = "weak cross-coupled pMOS keepers" if keeper == "weak" else "no keeper"
    about = f"CPL full adder, S = A ^ B ^ CI, CO = AB + A CI + B CI, output inverters, {kept}, drive 1"
    built = Circuit(name, ports, nmos + pmos, function, about=about)
    check_switches(built)
    return built


def check_switches(built):
    """Check that every inner node has exactly one conducting pass device, to the right value, for each input."""
    passing = [device for device in built.devices if device.model.endswith("nmos") and device.drain in NODES]
    for a in (False, True):
        for b in (False, True):
            for c in (False, True):
                levels = {"A": a, "A_N": not a, "B": b, "B_N": not b, "CI": c, "CI_N": not c, "VSS": False}
                pending = dict(NODES)
                while pending:
                    ready = [node for node in pending if all(
                        device.gate in levels and (device.source in levels or not levels[device.gate])
                        for device in passing if device.drain == node)]
                    if not ready:
                        raise CplError(f"{built.name}: for A={a:d} B={b:d} CI={c:d} nodes {sorted(pending)} "
                                       f"are not driven")
                    for node in ready:
                        conducting = [device for device in passing if device.drain == node and levels[device.gate]]
                        if len(conducting) != 1:
                            raise CplError(f"{built.name}: for A={a:d} B={b:d} CI={c:d} node {node} has "
                                           f"{len(conducting)} conducting pass devices, not one")
                        levels[node] = levels[conducting[0].source]
                        want = pending.pop(node)(a, b, c)
                        if levels[node] != want:
                            raise CplError(f"{built.name}: for A={a:d} B={b:d} CI={c:d} node {node} holds "
                                           f"{levels[node]:d}, not {want:d}")

"""Static CMOS helpers"""

from dataclasses import dataclass

from icdualrail.circuit import Circuit, Port
from icdualrail.circuits.bias import POWER, body_ports, nmos_body
from icdualrail.circuits.dcvsl import DcvslError, fingers, zone_limits
from icdualrail.devices import GATE_LENGTH, Device
from icdualrail.layout import GenerateError, generate_widening

# sites a helper may add when it does not route at its least width
SPARE_SITES = 4


@dataclass(frozen=True)
class Stage:
    """One inverter of a helper: NMOS and PMOS width (um), split into fingers where the zone is shorter."""

    nmos: float
    pmos: float


# inverter stages of each helper, input first; a PMOS 1.5 times its NMOS gives about equal edges
CELLS = {
    "inv_x1": dict(stages=(Stage(0.80, 1.20),), about="static CMOS inverter, drive 1"),
    "buf_x2": dict(stages=(Stage(0.60, 0.90), Stage(1.60, 2.40)), about="static CMOS buffer, drive 2"),
}


class StaticError(Exception):
    """A helper that cannot be described."""


def circuit(name, body, stages, about=""):
    """Return a chain of inverters from A to Y: inverting for an odd count of stages."""
    if not stages:
        raise StaticError(f"{name}: a helper needs at least one stage")
    nmos_limit, pmos_limit = zone_limits(body)
    nmos, pmos = [], []

    # inner nodes between the stages
    nets = ["A"] + [f"n{index}" for index in range(1, len(stages))] + ["Y"]
    for index, stage in enumerate(stages):
        if stage.nmos <= 0 or stage.pmos <= 0:
            raise StaticError(f"{name}: stage {index + 1} needs both widths above zero")
        gate, drain = nets[index], nets[index + 1]
        try:
            n_count, n_width = fingers(stage.nmos, nmos_limit)
            p_count, p_width = fingers(stage.pmos, pmos_limit)
        except DcvslError as error:
            raise StaticError(f"{name}: {error}") from None
        nmos += [Device(f"MN{len(nmos) + finger}", "sg13_lv_nmos", drain, gate, "VSS", nmos_body(body), n_width,
                        GATE_LENGTH) for finger in range(n_count)]
        pmos += [Device(f"MP{len(pmos) + finger}", "sg13_lv_pmos", drain, gate, "VDD", "VDD", p_width, GATE_LENGTH)
                 for finger in range(p_count)]

    function = "~A" if len(stages) % 2 else "A"
    ports = [Port("A", "INPUT"), Port("Y", "OUTPUT")] + body_ports(body) + POWER
    return Circuit(name, ports, nmos + pmos, {"Y": function}, about=about)


def helper(name):
    """Return the drawing function of a static helper of the library."""

    def draw(template, primitives):
        built = circuit(name, template.body, **CELLS[name])
        try:
            drawing, _, _ = generate_widening(built, template, primitives, range(SPARE_SITES + 1))
        except GenerateError as error:
            raise ValueError(str(error)) from None
        return built, drawing

    return draw

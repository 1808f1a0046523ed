"""Static DCVSL"""

import math
import re
from dataclasses import dataclass

from icdualrail import logic
from icdualrail import template as templates
from icdualrail.circuit import Circuit, Port
from icdualrail.circuits.bias import POWER, body_ports, nmos_body
from icdualrail.devices import GATE_LENGTH, Device, Primitives
from icdualrail.layout import LEAD_SITES, GenerateError, generate_parts, generate_widening
from icdualrail.route import MORE_ROUNDS, ROUNDS
from icdualrail.views import cdl, lef, verilog

TREES = ("dual", "shared")

# drawing grid of device widths (um)
WIDTH_GRID = 0.005


@dataclass(frozen=True)
class Sizing:
    """Device widths of a DCVSL cell (um).

    tree is each tree NMOS and load each cross-coupled PMOS; a width taller than its device zone
    is drawn as equal parallel fingers. Output inverters are left out while their widths are 0.
    """

    tree: float
    load: float
    inverter_nmos: float = 0.0
    inverter_pmos: float = 0.0

    @property
    def inverters(self):
        return self.inverter_nmos > 0 and self.inverter_pmos > 0


# device widths of each drive
SIZES = {
    1: Sizing(tree=1.20, load=0.60),
    2: Sizing(tree=2.40, load=1.20),
}
DRIVES = tuple(SIZES)

# nets that an input must not be named after: the cell's outputs and supplies, the library's
# reference, and the inner nodes of drive 2
RESERVED = ("Y", "Y_N", "VDD", "VSS", "VBN", "VREF", "Q", "QN")

# a cell name that every view and tool takes as it is
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# spare sites the generator may add when a cell does not route at its least width
SPARE_SITES = 4


class DcvslError(Exception):
    """A DCVSL cell that cannot be built as asked."""


@dataclass
class Built:
    """Every view of a built cell."""

    name: str
    circuit: object
    drawing: object
    template: object
    cdl: str
    lef: str
    verilog: str
    verilog_delays: str

    @property
    def layout(self):
        return self.drawing.cell()


def slug(expression):
    """Return a cell-name fragment for an expression: A&!B -> a_and_nb."""
    text = logic.format(expression)
    for symbol, word in (("&", "_and_"), ("|", "_or_"), ("!", "n"), ("(", "p_"), (")", "_q")):
        text = text.replace(symbol, word)
    return re.sub(r"_+", "_", text).strip("_").lower()


class Dcvsl:
    """A static DCVSL cell from a PDN expression.

    The true tree pulls Y_N low when the expression holds and the complement tree pulls Y low
    otherwise. With trees="dual" the complement tree is the De Morgan dual of the expression, or
    the given complement expression; with trees="shared" both trees come from one decision
    network rooted at VSS, which shares the devices near VSS.
    """

    def __init__(self, pdn, drive=1, body="vbn", trees="dual", complement=None, name=None, sizing=None,
                 inputs=None):
        self.gate = Gate(pdn, trees, complement)
        self.expression, self.complement, self.trees = self.gate.expression, self.gate.complement, trees
        self.drive, self.body, self.sizing = check_options(drive, body, sizing)
        self.inputs = port_order(self.expression, inputs)
        refuse_reserved(self.inputs, RESERVED)
        self.name = f"dcvsl_{slug(self.expression)}_x{drive}" if name is None else name
        check_name(self.name)

    def circuit(self):
        circuit = assemble(self.name, self.body, self.sizing, self.inputs, [("Y", "Y_N", self.gate)],
                           about=f"static DCVSL, Y = {logic.format(self.expression)}, drive {self.drive}")
        return circuit

    def build(self, rules=None, spare_sites=None):
        """Return every view of the cell; Verilog delays come only after characterisation."""
        return build_views(self.circuit(), self.body, rules, spare_sites)


class DcvslGates:
    """Several static DCVSL gates on one set of input pairs, drawn as one cell.

    outputs maps each true output name to the gate's arguments (pdn, trees, complement), in port
    order; its complement output takes the name with _N. Each gate has its own trees and its own
    cross-coupled loads, and the gates share only the input rails and the supplies. drawn gives the
    order of the gates from left to right (default: port order); the leftmost is routed first.
    """

    def __init__(self, name, inputs, outputs, drive=1, body="vbn", sizing=None, about="", drawn=None):
        self.gates = {output: Gate(**arguments) for output, arguments in outputs.items()}
        self.drawn = list(outputs) if drawn is None else list(drawn)
        if sorted(self.drawn) != sorted(outputs):
            raise DcvslError(f"the drawing order {self.drawn} does not name the outputs {list(outputs)} once each")
        self.drive, self.body, self.sizing = check_options(drive, body, sizing)
        self.inputs = list(inputs)
        names = {item for gate in self.gates.values() for item in logic.inputs(gate.expression)}
        if names != set(self.inputs):
            raise DcvslError(f"the gates' inputs {sorted(names)} differ from the cell's {sorted(self.inputs)}")
        reserved = {"VDD", "VSS", "VBN", "VREF"}
        for output in self.gates:
            reserved |= {output, f"{output}_N", *inner_nodes(output, f"{output}_N")}
        refuse_reserved(self.inputs, reserved)
        self.name, self.about = name, about
        check_name(self.name)

    def circuit(self):
        gates = [(output, f"{output}_N", self.gates[output]) for output in self.drawn]
        circuit = assemble(self.name, self.body, self.sizing, self.inputs, gates, about=self.about)

        # give the outputs in port order, whatever the drawing order
        order = [name for output in self.gates for name in (output, f"{output}_N")]
        outputs = sorted((port for port in circuit.ports if port.direction == "OUTPUT"),
                         key=lambda port: order.index(port.name))
        inputs = [port for port in circuit.ports if port.direction == "INPUT"]
        others = [port for port in circuit.ports if port.direction not in ("INPUT", "OUTPUT")]
        circuit.ports = inputs + outputs + others
        circuit.function = {name: circuit.function[name] for name in order}
        return circuit

    def build(self, rules=None, spare_sites=None, lead_sites=None):
        """Return every view of the cell; Verilog delays come only after characterisation.

        spare_sites (a pair, one count per part) and lead_sites pin the layout search to the
        values at which the cell is known to route.
        """
        return build_views(self.circuit(), self.body, rules, spare_sites, lead_sites)


class Gate:
    """The two trees of one DCVSL gate."""

    def __init__(self, pdn, trees="dual", complement=None):
        self.expression = logic.parse(pdn)
        if trees not in TREES:
            raise DcvslError(f"unknown trees '{trees}' (known: {', '.join(TREES)})")
        self.trees = trees
        self.complement = logic.parse(complement) if complement else None
        if self.complement is not None:
            names = logic.inputs(self.expression)
            stray = [item for item in logic.inputs(self.complement) if item not in names]
            if stray:
                raise DcvslError(f"the complement expression names {stray[0]}, which the PDN does not")
            for values, result in logic.truth_table(self.expression):
                if logic.evaluate(self.complement, dict(zip(names, values))) == result:
                    raise DcvslError("the complement expression is not the complement of the PDN")

    def devices(self, true_top, complement_top, add, node):
        """Add the NMOS devices of both trees between the two top nodes and VSS."""

        def tree(expression, top, bottom):
            if isinstance(expression, logic.And):
                above = top
                for index, item in enumerate(expression.items):
                    below = bottom if index == len(expression.items) - 1 else node()
                    tree(item, above, below)
                    above = below
            elif isinstance(expression, logic.Or):
                for item in expression.items:
                    tree(item, top, bottom)
            else:
                add(logic.gate_net(expression), top, bottom)

        if self.trees == "dual":
            tree(logic.literals(self.expression), true_top, "VSS")
            tree(logic.literals(self.complement or logic.dual(self.expression)), complement_top, "VSS")
        else:
            self.decision_network(true_top, complement_top, add, node)

    def decision_network(self, true_top, complement_top, add, node):
        """Build both trees as one decision network: VSS splits on the last input, the outputs sit on top."""
        order = logic.inputs(self.expression)
        rows = logic.truth_table(self.expression)

        def cofactor(fixed):
            return tuple(result for values, result in rows
                         if all(values[order.index(name)] == level for name, level in fixed.items()))

        names = {}

        def name_of(function):
            if all(function):
                return true_top
            if not any(function):
                return complement_top
            if function not in names:
                names[function] = node()
            return names[function]

        # walk up from VSS, one input per level, merging equal cofactors
        level = [((), "VSS")]
        names[cofactor({})] = "VSS"
        for depth, variable in enumerate(reversed(order)):
            upper = []
            seen = set()
            for fixed, bottom in level:
                if bottom in (true_top, complement_top):
                    continue
                assignment = dict(fixed)
                for value, gate in ((True, variable), (False, f"{variable}_N")):
                    branch = dict(assignment, **{variable: value})
                    top = name_of(cofactor(branch))
                    add(gate, top, bottom)
                    key = tuple(sorted(branch.items()))
                    if top not in seen and top not in (true_top, complement_top):
                        seen.add(top)
                        upper.append((key, top))
            level = upper


def check_options(drive, body, sizing):
    """Return drive, body and sizing, refusing any that the generator cannot build."""
    if isinstance(drive, bool) or not isinstance(drive, int) or drive not in DRIVES:
        raise DcvslError(f"drive {drive!r} is not one of {', '.join(map(str, DRIVES))}")
    if body not in templates.BODIES:
        raise DcvslError(f"unknown body '{body}' (known: {', '.join(templates.BODIES)})")
    sizing = SIZES[drive] if sizing is None else sizing
    if not isinstance(sizing, Sizing):
        raise DcvslError(f"sizing {sizing!r} is not a Sizing")
    for field, value in vars(sizing).items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise DcvslError(f"sizing {field} = {value!r} is not a width in um")
    if sizing.tree <= 0 or sizing.load <= 0:
        raise DcvslError("sizing needs a tree and a load width above 0 um")
    if (sizing.inverter_nmos > 0) != (sizing.inverter_pmos > 0):
        raise DcvslError("sizing gives an output inverter only one of its two widths")
    return drive, body, sizing


def port_order(expression, inputs=None):
    """Return the input order of the ports: as given, or as the expression first names them."""
    names = logic.inputs(expression)
    if inputs is None:
        return names
    inputs = list(inputs)
    if sorted(inputs) != sorted(names):
        raise DcvslError(f"the port order {inputs} does not name the expression's inputs {names} once each")
    return inputs


def refuse_reserved(inputs, reserved):
    for item in inputs:
        if item in reserved:
            raise DcvslError(f"input {item} is named like a port, supply or inner node of the cell; "
                             f"name it otherwise")


def check_name(name):
    if not isinstance(name, str) or not CELL_NAME.fullmatch(name):
        raise DcvslError(f"cell name {name!r} is not a plain identifier (a letter, then letters, digits or _)")


def inner_nodes(true, complement):
    """Return the nodes that the trees pull down when a gate has output inverters."""
    if (true, complement) == ("Y", "Y_N"):
        return "Q", "QN"
    return f"{true}Q", f"{true}QN"


def fingers(width, limit):
    """Return (count, finger width) of equal fingers on the width grid, none taller than limit (um)."""
    count = max(1, math.ceil(round(width / limit, 6)))
    finger = round(width / count, 6)
    steps = round(finger / WIDTH_GRID)
    if abs(steps * WIDTH_GRID - finger) > 1e-9:
        raise DcvslError(f"a {width} um device does not split into {count} equal fingers on the "
                         f"{WIDTH_GRID} um grid")
    return count, round(steps * WIDTH_GRID, 6)


def zone_limits(body):
    """Return the tallest NMOS and PMOS finger that the body's template holds (um)."""
    template = templates.build(body)
    return (round(template.y_nmos_high - template.y_nmos_low, 6),
            round(template.y_pmos_high - template.y_pmos_low, 6))


def assemble(name, body, sizing, inputs, gates, about):
    """Return the circuit of one or more DCVSL gates: trees, cross-coupled loads and optional inverters.

    gates lists (true output, complement output, Gate). Devices wider than their zone of the
    body's template are split into parallel fingers.
    """
    nmos_limit, pmos_limit = zone_limits(body)
    nmos_body_net = nmos_body(body)
    nmos, pmos = [], []
    counter = {"node": 0}

    def node():
        counter["node"] += 1
        return f"n{counter['node']}"

    def add_nmos(gate, drain, source, width):
        count, finger = fingers(width, nmos_limit)
        for _ in range(count):
            nmos.append(Device(f"MN{len(nmos)}", "sg13_lv_nmos", drain, gate, source, nmos_body_net, finger,
                               group=group))

    def add_pmos(gate, drain, width):
        count, finger = fingers(width, pmos_limit)
        for _ in range(count):
            pmos.append(Device(f"MP{len(pmos)}", "sg13_lv_pmos", drain, gate, "VDD", "VDD", finger, group=group))

    function = {}
    tops = []
    for group, (true, complement, gate) in enumerate(gates):
        true_top, complement_top = inner_nodes(true, complement) if sizing.inverters else (complement, true)
        tops.append((gate, true_top, complement_top))
        gate.devices(true_top, complement_top, lambda g, d, s: add_nmos(g, d, s, sizing.tree), node)

        # cross-coupled loads, then the output inverters
        add_pmos(true_top, complement_top, sizing.load)
        add_pmos(complement_top, true_top, sizing.load)
        if sizing.inverters:
            for output, node_in in ((true, true_top), (complement, complement_top)):
                add_nmos(node_in, output, "VSS", sizing.inverter_nmos)
                add_pmos(node_in, output, sizing.inverter_pmos)

        true_line, complement_line = logic.verilog(gate.expression, true, complement)
        function[true] = true_line.split("=", 1)[1].strip().rstrip(";")
        function[complement] = complement_line.split("=", 1)[1].strip().rstrip(";")

    for device in nmos + pmos:
        device.length = GATE_LENGTH
    ports = [Port(item, "INPUT") for name_ in inputs for item in (name_, f"{name_}_N")]
    ports += [Port(output, "OUTPUT") for true, complement, _ in gates for output in (true, complement)]
    ports += body_ports(body) + list(POWER)
    circuit = Circuit(name, ports, nmos + pmos, function, about=about)
    for gate, true_top, complement_top in tops:
        check_switches(circuit, gate.expression, true_top, complement_top)
    return circuit


def build_views(circuit, body, rules=None, spare_sites=None, lead_sites=None):
    """Place, route and draw a DCVSL circuit and return every view."""
    template = templates.build(body, rules)
    primitives = Primitives(rules)

    # try each width with the usual rounds first, then again with more, so that a cell that
    # routes in the usual rounds keeps its layout
    several = len({device.group for device in circuit.devices}) > 1
    try:
        if several:
            spares = range(SPARE_SITES + 1) if spare_sites is None else tuple([count] for count in spare_sites)
            if lead_sites is None:
                leads = LEAD_SITES
            elif isinstance(lead_sites, tuple):
                leads = tuple([count] for count in lead_sites)
            else:
                leads = [lead_sites]
            drawing, _, _ = generate_parts(circuit, template, primitives, spares, (ROUNDS, MORE_ROUNDS), leads)
        else:
            spares = range(SPARE_SITES + 1) if spare_sites is None else [spare_sites]
            drawing, _, _ = generate_widening(circuit, template, primitives, spares, (ROUNDS, MORE_ROUNDS))
    except GenerateError as error:
        raise DcvslError(str(error)) from None
    return Built(
        circuit.name, circuit, drawing, template,
        cdl.cdl(circuit), lef.macro(circuit, drawing, template), verilog.model(circuit),
        verilog_delays="none: the cell is not characterised yet, so its model has no specify delays",
    )


def check_switches(circuit, expression, true_top, complement_top):
    """Check by switch-level connectivity that each tree pulls its node to VSS exactly when it should."""
    import networkx as nx

    names = logic.inputs(expression)
    for values, result in logic.truth_table(expression):
        levels = dict(zip(names, values))
        on = {name: level for name, level in levels.items()}
        on.update({f"{name}_N": not level for name, level in levels.items()})
        graph = nx.Graph()
        for device in circuit.devices:
            if device.model.endswith("nmos") and on.get(device.gate):
                graph.add_edge(device.drain, device.source)
        pulled = {node for node in (true_top, complement_top)
                  if node in graph and "VSS" in graph and nx.has_path(graph, node, "VSS")}
        expected = {true_top} if result else {complement_top}
        if true_top in graph and complement_top in graph and nx.has_path(graph, true_top, complement_top):
            raise DcvslError(f"{circuit.name}: for {levels} the trees join {true_top} and {complement_top}")
        if pulled != expected:
            raise DcvslError(f"{circuit.name}: for {levels} the trees pull {sorted(pulled)} low, "
                             f"not {sorted(expected)}")

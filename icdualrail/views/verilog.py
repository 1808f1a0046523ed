"""Verilog view"""

from icdualrail.char.liberty import number

# table entry of every specify delay: the kit's second input slew (ns, a row of every index that the
# characteriser writes) and the second-smallest load (column)
SLEW = 0.0966
LOAD_COLUMN = 1


class VerilogError(Exception):
    """A Liberty cell whose arcs do not fit the circuit's model."""


def delay(table, where):
    """Return the entry of a delay table that the specify block takes."""
    rows = [row for row, value in enumerate(table.index_1) if abs(value - SLEW) < 1e-9]
    if not rows or len(table.index_2) <= LOAD_COLUMN:
        raise VerilogError(f"{where}: the table has no slew of {SLEW:g} ns or no second load to take the delay from")
    return table.values[rows[0]][LOAD_COLUMN]


def specify(circuit, cell, ports):
    """Return the specify lines of a cell: one path per Liberty arc, in port order, conditional where the arc has `when`."""
    if cell.name != circuit.name:
        raise VerilogError(f"{circuit.name}: the Liberty cell is {cell.name}")
    inputs = [port.name for port in ports if port.direction != "OUTPUT"]
    outputs = [port.name for port in ports if port.direction != "INPUT"]
    paths = []
    for arc in cell.arcs:
        where = f"{circuit.name}: arc {arc.related} -> {arc.output}"
        if arc.related not in inputs or arc.output not in outputs:
            raise VerilogError(f"{where} does not join an input port to an output port")
        rise, fall = delay(arc.cell_rise, f"{where} cell_rise"), delay(arc.cell_fall, f"{where} cell_fall")
        order = (outputs.index(arc.output), inputs.index(arc.related), arc.when)
        condition = f"if ({condition_expression(arc.when, inputs, where)}) " if arc.when else ""
        paths.append((order, f"    {condition}({arc.related} => {arc.output}) = ({number(rise)}, {number(fall)});"))
    return ["  specify", *[line for _, line in sorted(paths)], "  endspecify"]


def condition_expression(when, inputs, where):
    """Return the Verilog condition of a Liberty `when` that ANDs input pins, each plain or negated."""
    terms = []
    for term in when.split("&"):
        name = term.strip().lstrip("!")
        if name not in inputs or term.strip().count("!") > 1:
            raise VerilogError(f"{where}: cannot write the condition '{when}' as a state-dependent path")
        terms.append(f"~{name}" if term.strip().startswith("!") else name)
    return " & ".join(terms)


def model(circuit, liberty=None):
    """Return the functional Verilog model of a cell, with its signal ports only as the kit's models have.

    Given the cell as read from the typical Liberty, the model also gets a specify path for each
    timing arc. A cell without arcs is written as without Liberty.
    """
    ports = [port for port in circuit.ports if port.use == "SIGNAL"]
    names = ", ".join(port.name for port in ports)
    timed = liberty is not None and bool(liberty.arcs)
    lines = [f"// {circuit.name}: {circuit.about}"]
    if timed:
        lines += [
            "// Written by icdualrail from the cell's circuit and the typical Liberty.",
            f"// Each delay is the Liberty entry at an input slew of {SLEW:g} ns and the second-smallest load.",
        ]
    else:
        lines.append("// Written by icdualrail from the cell's circuit.")
    lines += ["`timescale 1ns / 1ps", f"module {circuit.name} ({names});"]
    kinds = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
    for port in ports:
        lines.append(f"  {kinds[port.direction]} {port.name};")
    for output, expression in circuit.function.items():
        lines.append(f"  assign {output} = {expression};")
    if timed:
        lines += specify(circuit, liberty, ports)
    lines += ["endmodule", ""]
    return "\n".join(lines)

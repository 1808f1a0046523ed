"""Verilog view"""


def model(circuit):
    """Return the functional Verilog model of a cell, with its signal ports only as the kit's models have."""
    ports = [port for port in circuit.ports if port.use == "SIGNAL"]
    names = ", ".join(port.name for port in ports)
    lines = [
        f"// {circuit.name}: {circuit.about}",
        "// Written by icdualrail from the cell's circuit.",
        "`timescale 1ns / 1ps",
        f"module {circuit.name} ({names});",
    ]
    kinds = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
    for port in ports:
        lines.append(f"  {kinds[port.direction]} {port.name};")
    for output, expression in circuit.function.items():
        lines.append(f"  assign {output} = {expression};")
    lines += ["endmodule", ""]
    return "\n".join(lines)

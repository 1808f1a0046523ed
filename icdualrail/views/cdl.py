"""CDL view"""


def number(value):
    """Return a length in um as the kit's CDL writes it."""
    return f"{value:g}u"


def cdl(circuit):
    """Return the CDL subcircuit of a circuit."""
    names = " ".join(circuit.port_names)
    kinds = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}
    info = " ".join(f"{port.name}:{kinds[port.direction]}" for port in circuit.ports)
    lines = [
        f"* {circuit.name}: {circuit.about}",
        "* Written by icdualrail from the cell's circuit.",
        f".SUBCKT {circuit.name} {names}",
        f"*.PININFO {info}",
    ]
    for device in circuit.devices:
        lines.append(
            f"{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
            f"m=1 w={number(device.width)} l={number(device.length)} ng={device.fingers}"
        )
    lines += [".ENDS", ""]
    return "\n".join(lines)

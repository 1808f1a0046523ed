"""Cells read back from their views"""

import re
from pathlib import Path

from icdualrail.circuit import Circuit, Port
from icdualrail.char.run import CharError
from icdualrail.devices import Device

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def read_text(path, cell):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CharError(f"{cell}: cannot read {path}: {error.strerror}") from None


def read_cell(build, body, name):
    """Return (circuit, area in um2) of a built cell from its CDL, LEF and Verilog."""
    folder = Path(build) / body
    cdl = read_text(folder / "cdl" / f"{name}.cdl", name)
    lef = read_text(folder / "lef" / f"{name}.lef", name)
    verilog = read_text(folder / "verilog" / f"{name}.v", name)

    # ports and directions from the subcircuit line and its pin information
    subckt = re.search(rf"^\.SUBCKT {re.escape(name)} (.+)$", cdl, re.M)
    pininfo = re.search(r"^\*\.PININFO (.+)$", cdl, re.M)
    if not subckt or not pininfo:
        raise CharError(f"{name}: its CDL has no .SUBCKT line or no *.PININFO line")
    kinds = dict(item.split(":") for item in pininfo.group(1).split())
    uses = dict(re.findall(r"PIN (\S+)\n(?:.*\n)*?\s+USE (\w+) ;", lef))
    ports = []
    for port in subckt.group(1).split():
        if port not in kinds or port not in uses:
            raise CharError(f"{name}: port {port} has no direction in the CDL or no use in the LEF")
        ports.append(Port(port, DIRECTIONS[kinds[port]], uses[port]))

    # devices
    devices = []
    for line in cdl.splitlines():
        words = line.split()
        if words and words[0][0] in "Mm" and len(words) >= 6:
            sizes = dict(word.split("=") for word in words[6:] if "=" in word)
            width = float(sizes.get("w", "0").rstrip("u"))
            devices.append(Device(words[0], words[5], words[1], words[2], words[3], words[4], width))

    # function from the model's assign lines, and area from the LEF size
    function = dict(re.findall(r"^\s*assign (\w+) = (.+);$", verilog, re.M))
    size = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", lef)
    if not size:
        raise CharError(f"{name}: its LEF has no SIZE")
    area = round(float(size.group(1)) * float(size.group(2)), 6)
    outputs = [port.name for port in ports if port.direction == "OUTPUT"]
    missing = [output for output in outputs if output not in function]
    if missing:
        raise CharError(f"{name}: its Verilog model assigns no {missing[0]}")
    about = re.search(rf"^\* {re.escape(name)}: (.*)$", cdl, re.M)
    return Circuit(name, ports, devices, function, about=about.group(1) if about else ""), area

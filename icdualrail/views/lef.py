"""LEF view"""

from icdualrail.layers import METALS

HEADER = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '']


def um(value_nm):
    return f"{value_nm / 1000:.3f}"


def rect(box):
    return f"RECT {um(box[0])} {um(box[1])} {um(box[2])} {um(box[3])} ;"


def site(template):
    """Return the LEF of the library's site."""
    lines = HEADER + [
        f"SITE {template.site}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {template.site_width:.3f} BY {template.height:.3f} ;",
        f"END {template.site}",
        "",
        "END LIBRARY",
        "",
    ]
    return "\n".join(lines)


def macro(circuit, drawing, template):
    """Return the LEF abstract of a cell: every port's metal as its pin, all other metal as OBS."""
    lines = HEADER + [
        f"MACRO {circuit.name}",
        f"  CLASS {circuit.lef_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {circuit.name} 0 0 ;",
        f"  SIZE {drawing.width:.3f} BY {drawing.height:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.site} ;",
    ]
    ports = set(circuit.port_names)
    for port in circuit.ports:
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction} ;", f"    USE {port.use} ;"]
        if port.name in ("VDD", "VSS"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in METALS:
            boxes = [box for box, net in drawing.metal(layer) if net == port.name]
            if boxes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {rect(box)}" for box in boxes]
        lines += ["    END", f"  END {port.name}"]
    obstructions = []
    for layer in METALS:
        boxes = [box for box, net in drawing.metal(layer) if net not in ports]
        if boxes:
            obstructions.append(f"    LAYER {layer} ;")
            obstructions += [f"      {rect(box)}" for box in boxes]
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]
    lines += [f"END {circuit.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)

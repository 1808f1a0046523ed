"""Liberty files"""

import math
import re
from dataclasses import dataclass, field

from icdualrail.char.model import Arc, Cell, Pin, Power, Table
from icdualrail.char.run import OPPOSITE, label


class LibertyError(Exception):
    """Liberty text that cannot be written or read."""


# pg_type of each supply pin
PG_TYPES = {"VDD": "primary_power", "VSS": "primary_ground", "VBN": "pwell"}

DIRECTIONS = ("input", "output", "inout")
SENSES = ("positive_unate", "negative_unate", "non_unate")

# delay and slew thresholds, percent of the swing
THRESHOLDS = [
    ("input_threshold_pct", 50),
    ("output_threshold_pct", 50),
    ("slew_lower_threshold_pct", 20),
    ("slew_upper_threshold_pct", 80),
]

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")

# pin figures written only when set, since 0 stands for "not given" in the model
OPTIONAL_PIN_FIGURES = ("rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition")


@dataclass
class Library:
    """A Liberty file as read back: its name, conditions and cells by name."""

    name: str
    voltage: float
    temperature: float
    cells: dict = field(default_factory=dict)


def number(value):
    """Return a number as Liberty text with 6 significant digits."""
    try:
        figure = math.nan if isinstance(value, (str, bytes)) else float(value)
    except (TypeError, ValueError):
        figure = math.nan
    if not math.isfinite(figure):
        raise LibertyError(f"{value!r} is not a finite number")
    text = f"{figure:.6g}"
    return "0" if text == "-0" else text


def numbers(values):
    return ", ".join(number(value) for value in values)


def check_table(table, where):
    """Refuse a table whose indices are not increasing or whose values do not fill them."""
    for axis in ("index_1", "index_2"):
        index = getattr(table, axis)
        if not index:
            raise LibertyError(f"{where}: {axis} is empty")
        if not all(math.isfinite(value) for value in index):
            raise LibertyError(f"{where}: {axis} holds a value that is not a finite number")
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{where}: {axis} does not increase")
    if len(table.values) != len(table.index_1):
        raise LibertyError(f"{where}: {len(table.values)} rows for {len(table.index_1)} entries of index_1")
    for row, values in enumerate(table.values, 1):
        if len(values) != len(table.index_2):
            raise LibertyError(f"{where}: row {row} has {len(values)} values for {len(table.index_2)} entries of index_2")
        if not all(math.isfinite(value) for value in values):
            raise LibertyError(f"{where}: row {row} holds a value that is not a finite number")


# writer

def cell_tables(cell):
    for arc in cell.arcs:
        yield from (getattr(arc, kind) for kind in DELAY_TABLES)
    for power in cell.powers:
        yield from (getattr(power, kind) for kind in POWER_TABLES)


def index_key(table):
    return numbers(table.index_1), numbers(table.index_2)


def template_names(cells):
    """Return a template name for each distinct pair of index lists, counted per size in order of use."""
    names, counts = {}, {}
    for cell in cells:
        for table in cell_tables(cell):
            key = index_key(table)
            if key not in names:
                size = f"{len(table.index_1)}x{len(table.index_2)}"
                counts[size] = counts.get(size, 0) + 1
                names[key] = f"{size}_{counts[size]}"
    return names


def check_cell(cell):
    """Refuse a cell whose pins, arcs or tables do not fit together."""
    pins = {}
    for pin in cell.pins:
        if pin.name in pins:
            raise LibertyError(f"{cell.name}: pin {pin.name} is listed twice")
        if pin.direction not in DIRECTIONS:
            raise LibertyError(f"{cell.name}: pin {pin.name} has direction '{pin.direction}'")
        pins[pin.name] = pin
    for name in cell.pg_pins:
        if name not in PG_TYPES:
            raise LibertyError(f"{cell.name}: unknown supply pin {name} (known: {', '.join(PG_TYPES)})")
    inputs = {name for name, pin in pins.items() if pin.direction != "output"}
    outputs = {name for name, pin in pins.items() if pin.direction != "input"}

    # check arcs and powers against the pins
    seen = set()
    for item in [*cell.arcs, *cell.powers]:
        condition = getattr(item, "when", "")
        where = f"{cell.name}: {type(item).__name__.lower()} {item.related} -> {item.output}"
        if condition:
            where += f" when {condition}"
        if item.related not in inputs or item.output not in outputs:
            raise LibertyError(f"{where} does not join an input to an output of the cell")
        if (type(item), item.related, item.output, condition) in seen:
            raise LibertyError(f"{where} is listed twice")
        seen.add((type(item), item.related, item.output, condition))
        if isinstance(item, Arc) and item.sense not in SENSES:
            raise LibertyError(f"{where} has timing sense '{item.sense}'")
        for kind in DELAY_TABLES if isinstance(item, Arc) else POWER_TABLES:
            check_table(getattr(item, kind), f"{where} {kind}")
    check_pairs(cell, inputs)


def check_pairs(cell, inputs):
    """Refuse a complement rail whose arcs do not mirror its true rail's.

    Both rails of a pair switch together, so each arc from X has one from X_N to the same output,
    under the same condition, with the same tables and the opposite sense.
    """
    arcs = {(arc.related, arc.output, arc.when): arc for arc in cell.arcs}
    for (related, output, condition), arc in arcs.items():
        if related.endswith("_N") and related[:-2] in inputs:
            true, complement = arcs.get((related[:-2], output, condition)), arc
        elif f"{related}_N" in inputs:
            true, complement = arc, arcs.get((f"{related}_N", output, condition))
        else:
            continue
        where = f"{cell.name}: arcs of {related} -> {output}" + (f" when {condition}" if condition else "")
        if true is None or complement is None:
            raise LibertyError(f"{where}: the pair's other rail has no arc to match")
        if complement.sense != OPPOSITE[true.sense]:
            raise LibertyError(f"{where}: {complement.related} is {complement.sense}, "
                               f"not the opposite of {true.related} ({true.sense})")
        if any(getattr(true, kind) != getattr(complement, kind) for kind in DELAY_TABLES):
            raise LibertyError(f"{where}: {true.related} and {complement.related} have different tables")


def table_lines(kind, template, table, pad):
    rows = [f'{pad}    "{numbers(row)}"' for row in table.values]
    return [
        f"{pad}{kind} ({template}) {{",
        f'{pad}  index_1 ("{numbers(table.index_1)}");',
        f'{pad}  index_2 ("{numbers(table.index_2)}");',
        f"{pad}  values ( \\",
        *[row + ", \\" for row in rows[:-1]],
        rows[-1] + " \\",
        f"{pad}  );",
        f"{pad}}}",
    ]


def pin_lines(cell, pin, names):
    lines = [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};"]
    if pin.note:
        lines.append(f"      /* {pin.note} */")
    if pin.direction != "output":
        lines.append(f"      capacitance : {number(pin.capacitance)};")
    if pin.function:
        lines.append(f'      function : "{pin.function}";')
    for figure in OPTIONAL_PIN_FIGURES:
        if getattr(pin, figure):
            lines.append(f"      {figure} : {number(getattr(pin, figure))};")

    # timing arcs
    for arc in cell.arcs:
        if arc.output != pin.name:
            continue
        lines += ["      timing () {", f'        related_pin : "{arc.related}";']
        if arc.when:
            lines.append(f'        when : "{arc.when}";')
        lines += [f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
        for kind in DELAY_TABLES:
            table = getattr(arc, kind)
            lines += table_lines(kind, "delay_" + names[index_key(table)], table, " " * 8)
        lines.append("      }")

    # internal energy
    for power in cell.powers:
        if power.output != pin.name:
            continue
        lines += ["      internal_power () {", f'        related_pin : "{power.related}";']
        for kind in POWER_TABLES:
            table = getattr(power, kind)
            lines += table_lines(kind, "power_" + names[index_key(table)], table, " " * 8)
        lines.append("      }")
    return lines + ["    }"]


def cell_lines(cell, names):
    lines = [
        f"  cell ({cell.name}) {{",
        f"    area : {number(cell.area)};",
        f"    cell_leakage_power : {number(cell.cell_leakage)};",
    ]
    for when, value in cell.leakage:
        lines.append("    leakage_power () {")
        if when:
            lines.append(f'      when : "{when}";')
        lines += [f"      value : {number(value)};", "    }"]
    for name in cell.pg_pins:
        lines += [
            f"    pg_pin ({name}) {{",
            f"      pg_type : {PG_TYPES[name]};",
            f"      voltage_name : {name};",
            "    }",
        ]
    for pin in cell.pins:
        lines += pin_lines(cell, pin, names)
    return lines + ["  }"]


def write(library, corner, cells, process_number=1):
    """Return the Liberty text of cells at one corner."""
    names = [cell.name for cell in cells]
    for name in names:
        if names.count(name) > 1:
            raise LibertyError(f"cell {name} is listed twice")
    for cell in cells:
        check_cell(cell)
    voltage, temperature, process = number(corner.vdd), number(corner.temp), number(process_number)
    used = [name for name in PG_TYPES if any(name in cell.pg_pins for cell in cells)]
    body = f", VBN {number(corner.vbn)} V" if "VBN" in used else ""

    # header
    lines = [
        "/* Generated by icdualrail's characteriser from ngspice runs on the netlists that signoff extract writes. */",
        f"/* Corner {corner.name}: process {corner.process}, {voltage} V, {temperature} C{body}. */",
        "/* Every input is driven by an ideal voltage ramp. A pin's rise and fall capacitance are the largest */",
        "/* charge that its source delivers over the swing on that edge, at 0.0966 ns and the least load, */",
        "/* and its capacitance is their mean. */",
        f"library ({library}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
    ]
    for name, percent in THRESHOLDS:
        lines += [f"  {name}_fall : {percent};", f"  {name}_rise : {percent};"]
    lines += [
        "  slew_derate_from_library : 1;",
        f"  nom_process : {process};",
        f"  nom_temperature : {temperature};",
        f"  nom_voltage : {voltage};",
        f"  operating_conditions ({label(corner)}) {{",
        f"    process : {process};",
        f"    temperature : {temperature};",
        f"    voltage : {voltage};",
        "  }",
        f"  default_operating_conditions : {label(corner)};",
    ]
    levels = {"VDD": corner.vdd, "VSS": 0.0, "VBN": corner.vbn}
    lines += [f"  voltage_map ({name}, {number(levels[name])});" for name in used]

    # templates
    templates = template_names(cells)
    for (index_1, index_2), name in templates.items():
        for group, prefix, slew in (("lu_table_template", "delay_", "input_net_transition"),
                                    ("power_lut_template", "power_", "input_transition_time")):
            lines += [
                f"  {group} ({prefix}{name}) {{",
                f"    variable_1 : {slew};",
                "    variable_2 : total_output_net_capacitance;",
                f'    index_1 ("{index_1}");',
                f'    index_2 ("{index_2}");',
                "  }",
            ]

    for cell in cells:
        try:
            lines += cell_lines(cell, templates)
        except LibertyError as error:
            raise LibertyError(f"{cell.name}: {error}") from None
    return "\n".join(lines + ["}", ""])


# reader

TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"[^"\n]*"|[{}():;,]|[^\s{}():;,"\\/]+', re.S)


@dataclass
class Group:
    """A parsed group: kind, arguments, simple and complex attributes, and nested groups."""

    kind: str
    args: list
    line: int
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def where(self):
        return f"line {self.line}: {self.kind} ({', '.join(self.args)})"

    def name(self):
        if len(self.args) != 1:
            raise LibertyError(f"{self.where()} must have exactly one name")
        return self.args[0]

    def attribute(self, name, required=True):
        if name not in self.simple:
            if required:
                raise LibertyError(f"{self.where()} has no {name}")
            return None
        return self.simple[name][0]

    def figure(self, name, required=True, default=0.0):
        text = self.attribute(name, required)
        if text is None:
            return default
        return to_number(text, f"{self.where()} {name}")

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: '{text}' is not a finite number")
    return value


def tokens(text):
    """Return (kind, text, line) of every token, with comments, blanks and continuations dropped."""
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text.startswith("/*", position):
                raise LibertyError(f"line {line}: unterminated comment")
            if text[position] == '"':
                raise LibertyError(f"line {line}: unterminated string")
            raise LibertyError(f"line {line}: stray character {text[position]!r}")
        piece = match.group()
        if not (piece.isspace() or piece.startswith("/*") or piece == "\\\n"):
            kind = piece if len(piece) == 1 and piece in "{}():;," else "string" if piece[0] == '"' else "word"
            found.append((kind, piece.strip('"') if kind == "string" else piece, line))
        line += piece.count("\n")
        position = match.end()
    return found


def check_braces(found):
    opened = []
    for kind, _, line in found:
        if kind == "{":
            opened.append(line)
        elif kind == "}":
            if not opened:
                raise LibertyError(f"unbalanced braces: line {line} closes a group that was never opened")
            opened.pop()
    if opened:
        raise LibertyError(f"unbalanced braces: the group opened at line {opened[-1]} is never closed")


def parse(found):
    """Return the top-level groups of a token list."""
    top = Group("", [], 0)
    stack = [top]
    position = 0

    def expect(kind):
        nonlocal position
        if position >= len(found) or found[position][0] != kind:
            line = found[min(position, len(found) - 1)][2]
            seen = found[position][1] if position < len(found) else "the end"
            raise LibertyError(f"line {line}: expected '{kind}' but found '{seen}'")
        position += 1
        return found[position - 1]

    while position < len(found):
        if found[position][0] == "}":
            stack.pop()
            position += 1
            continue
        _, name, line = expect("word")
        group = stack[-1]

        # simple attribute
        if position < len(found) and found[position][0] == ":":
            position += 1
            if position >= len(found) or found[position][0] not in ("word", "string"):
                raise LibertyError(f"line {line}: {name} has no value")
            group.simple[name] = (found[position][1], line)
            position += 1
            expect(";")
            continue

        # complex attribute or group
        expect("(")
        args = []
        while position < len(found) and found[position][0] != ")":
            args.append(found[position][1])
            position += 1
            if position < len(found) and found[position][0] == ",":
                position += 1
        expect(")")
        if position < len(found) and found[position][0] == "{":
            position += 1
            child = Group(name, args, line)
            group.groups.append(child)
            stack.append(child)
        else:
            expect(";")
            group.complex[name] = (args, line)
    return top.groups


def read_index(group, axis, templates, where):
    if axis in group.complex:
        args, line = group.complex[axis]
        if len(args) != 1:
            raise LibertyError(f"line {line}: {where} {axis} must be one quoted list")
        return [to_number(item.strip(), f"line {line}: {where} {axis}") for item in args[0].split(",")]
    template = templates.get(group.args[0] if group.args else "", {})
    if axis not in template:
        raise LibertyError(f"line {group.line}: {where} has no {axis} and no template that gives it")
    return list(template[axis])


def read_table(group, templates, where):
    """Return the Table of a table group, refusing values that do not fill its indices."""
    where = f"{where} {group.kind}"
    index_1 = read_index(group, "index_1", templates, where)
    index_2 = read_index(group, "index_2", templates, where)
    if "values" not in group.complex:
        raise LibertyError(f"line {group.line}: {where} has no values")
    args, line = group.complex["values"]
    values = [[to_number(item.strip(), f"line {line}: {where} values") for item in row.split(",")] for row in args]
    table = Table(index_1, index_2, values)
    check_table(table, f"line {group.line}: {where}")
    return table


def table_child(group, kind, templates, where):
    found = group.children(kind)
    if len(found) != 1:
        raise LibertyError(f"{group.where()} of {where} has {len(found)} {kind} tables, not 1")
    return read_table(found[0], templates, where)


def read_cell(group, templates):
    name = group.name()
    cell = Cell(name, group.figure("area"), [], [])
    for state in group.children("leakage_power"):
        cell.leakage.append((state.attribute("when", required=False) or "", state.figure("value")))
    for supply in group.children("pg_pin"):
        supply.attribute("pg_type")
        cell.pg_pins.append(supply.name())

    for pin_group in group.children("pin"):
        pin = Pin(pin_group.name(), pin_group.attribute("direction"))
        if pin.direction not in DIRECTIONS:
            raise LibertyError(f"{pin_group.where()} has direction '{pin.direction}'")
        pin.function = pin_group.attribute("function", required=False) or ""
        pin.capacitance = pin_group.figure("capacitance", required=pin.direction != "output")
        for figure in OPTIONAL_PIN_FIGURES:
            setattr(pin, figure, pin_group.figure(figure, required=False))
        cell.pins.append(pin)

        # arcs and energy into this pin
        for timing in pin_group.children("timing"):
            related = timing.attribute("related_pin")
            where = f"{name}/{pin.name} from {related}"
            sense = timing.attribute("timing_sense")
            if sense not in SENSES:
                raise LibertyError(f"{timing.where()} of {where} has timing sense '{sense}'")
            tables = {kind: table_child(timing, kind, templates, where) for kind in DELAY_TABLES}
            cell.arcs.append(Arc(related, pin.name, sense, when=timing.attribute("when", required=False) or "", **tables))
        for energy in pin_group.children("internal_power"):
            related = energy.attribute("related_pin")
            where = f"{name}/{pin.name} from {related}"
            tables = {kind: table_child(energy, kind, templates, where) for kind in POWER_TABLES}
            cell.powers.append(Power(related, pin.name, **tables))
    return cell


def read(text):
    """Return the Library of Liberty text in the form that write() gives."""
    found = tokens(text)
    check_braces(found)
    groups = parse(found)
    if len(groups) != 1 or groups[0].kind != "library":
        raise LibertyError("the text is not one library group")
    top = groups[0]
    library = Library(top.name(), top.figure("nom_voltage"), top.figure("nom_temperature"))

    # templates by name
    templates = {}
    for template in top.children("lu_table_template") + top.children("power_lut_template"):
        indices = {}
        for axis in ("index_1", "index_2"):
            if axis in template.complex:
                args, line = template.complex[axis]
                indices[axis] = [to_number(item.strip(), f"line {line}: {axis}") for item in ",".join(args).split(",")]
        templates[template.name()] = indices

    for group in top.children("cell"):
        cell = read_cell(group, templates)
        if cell.name in library.cells:
            raise LibertyError(f"{group.where()} repeats cell {cell.name}")
        library.cells[cell.name] = cell
    return library

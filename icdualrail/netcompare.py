"""Block netlist comparison"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from icdualrail.char import liberty
from icdualrail.commandline import Parser


class NetcompareError(Exception):
    """A netlist or Liberty file that cannot be compared."""


# Drives that may replace each other. The Liberty functions name only the true rails, so a cell with
# crossed complement rails would match its neighbour on pins and functions, and only listed cells count.
DRIVE_FAMILIES = [("dcvsl_buf_x1", "dcvsl_buf_x2")]

DRIVE = re.compile(r"(?P<stem>.+)_x(?P<drive>\d+)")


# library

@dataclass
class CellView:
    """Signal pins, output functions and supply pins of one Liberty cell."""

    name: str
    pins: dict
    functions: dict
    supplies: set

    @property
    def physical(self):
        return not self.pins

    def inputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "input"]

    def outputs(self):
        return [pin for pin, direction in self.pins.items() if direction != "input"]

    def buffer(self):
        """Return True for a one-input, one-output cell whose output function is its input."""
        inputs, outputs = self.inputs(), self.outputs()
        if len(inputs) != 1 or len(outputs) != 1 or self.pins[outputs[0]] != "output":
            return False
        function = self.functions[outputs[0]]
        while function.startswith("(") and function.endswith(")"):
            function = function[1:-1]
        return function == inputs[0]

    def same_function(self, other):
        """Return True when another cell has the same pin names, directions and output functions."""
        return self.pins == other.pins and self.functions == other.functions

    def rails(self):
        """Return the pins that belong to a dual-rail pair, P together with P_N."""
        return {pin for pin in self.pins
                if f"{pin}_N" in self.pins or (pin.endswith("_N") and pin[:-2] in self.pins)}


def resize_problem(cells, old, new):
    """Return why cell new cannot replace cell old as another drive, or None when it can."""
    stems = [DRIVE.fullmatch(name) for name in (old, new)]
    if not all(stems) or stems[0]["stem"] != stems[1]["stem"]:
        return "which is not another drive of it"
    if not any(old in family and new in family for family in DRIVE_FAMILIES):
        return "which is not in the table of drive families"
    if not cells[old].same_function(cells[new]):
        return "which differs in pins or function"
    return None


def read_cells(paths):
    """Return the CellView of every cell in the Liberty files, by name."""
    cells = {}
    for path in paths:
        try:
            text = Path(path).read_text()
            library = liberty.read(text)
        except OSError as error:
            raise NetcompareError(f"cannot read {path}: {error.strerror}") from None
        except (liberty.LibertyError, UnicodeDecodeError) as error:
            raise NetcompareError(f"{path}: {error}") from None
        if not library.cells:
            raise NetcompareError(f"{path} holds no cell")
        for cell in library.cells.values():
            pins = {pin.name: pin.direction for pin in cell.pins}
            functions = {pin.name: "".join(pin.function.split()) for pin in cell.pins if pin.direction != "input"}
            view = CellView(cell.name, pins, functions, set(cell.pg_pins))

            # merge a cell that several libraries hold, as the vbn and tied bodies do
            known = cells.get(cell.name)
            if known is None:
                cells[cell.name] = view
            elif known.same_function(view):
                known.supplies |= view.supplies
            else:
                raise NetcompareError(f"{path}: cell {cell.name} differs in pins or function from an earlier library")
    return cells


def buffer_cells(cells, names=None):
    """Return the names of the cells that may be inserted, from the library unless named."""
    if names is None:
        return {name for name, cell in cells.items() if cell.buffer()}
    for name in names:
        if name not in cells:
            raise NetcompareError(f"buffer cell {name} is not in the Liberty")
        if len(cells[name].inputs()) != 1 or len(cells[name].outputs()) != 1:
            raise NetcompareError(f"buffer cell {name} does not have exactly one input and one output")
    return set(names)


# structural Verilog

TOKEN = re.compile(r"""
    (?P<blank>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<constant>\d*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<symbol>[()\[\]{},;.:=\#])
""", re.S | re.X)

DIRECTIONS = ("input", "output", "inout")

# keywords that may not name a cell, so that a behavioural file is refused rather than misread
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg", "tri", "wand", "wor",
            "supply0", "supply1", "parameter", "localparam", "defparam", "always", "initial", "generate",
            "function", "task", "specify", "primitive", "integer", "logic", "begin", "end", "if", "case"}


@dataclass(frozen=True)
class Constant:
    value: str


@dataclass
class Instance:
    cell: str
    connections: dict
    line: int


@dataclass
class Netlist:
    """One flat module: port bits with their directions, instances and assigned aliases."""

    source: str
    name: str
    ports: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)
    assigns: list = field(default_factory=list)


def tokens(text, source):
    """Return (kind, text, line) of every token, with blanks, comments and attributes dropped."""
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            what = "unterminated comment" if text.startswith("/*", position) else f"stray character {text[position]!r}"
            raise NetcompareError(f"{source}:{line}: {what}")
        kind, piece = match.lastgroup, match.group()
        if kind == "escaped":
            found.append(("name", piece[1:], line))
        elif kind not in ("blank", "comment"):
            found.append((kind, piece, line))
        line += piece.count("\n")
        position = match.end()
    return found


class Reader:
    """Recursive reader of the structural subset that the generator and OpenROAD write."""

    def __init__(self, found, source):
        self.found = found
        self.source = source
        self.position = 0

    def peek(self):
        return self.found[self.position] if self.position < len(self.found) else ("end", "the end of the file", None)

    def fail(self, message):
        line = self.peek()[2] or (self.found[-1][2] if self.found else 1)
        raise NetcompareError(f"{self.source}:{line}: {message}")

    def take(self, kind=None, text=None):
        token = self.peek()
        if token[0] == "end" or (kind and token[0] != kind) or (text and token[1] != text):
            self.fail(f"expected {text or kind} but found '{token[1]}'")
        self.position += 1
        return token

    def at(self, text):
        return self.peek()[1] == text and self.peek()[0] in ("symbol", "name")

    def modules(self):
        found = []
        while self.peek()[0] != "end":
            if not self.at("module"):
                self.fail(f"expected module but found '{self.peek()[1]}'")
            found.append(self.module())
        return found

    def module(self):
        self.take("name", "module")
        netlist = Netlist(self.source, self.take("name")[1])
        header, vectors, scalars, directions = [], {}, set(), {}

        # port list of the header
        if self.at("("):
            self.take("symbol", "(")
            while not self.at(")"):
                if self.peek()[1] in DIRECTIONS:
                    self.fail("ANSI port declarations are not read")
                header.append(self.take("name")[1])
                if not self.at(")"):
                    self.take("symbol", ",")
            self.take("symbol", ")")
        self.take("symbol", ";")

        # body
        while not self.at("endmodule"):
            token = self.peek()
            if token[0] != "name":
                self.fail(f"expected a declaration or an instance but found '{token[1]}'")
            if token[1] in DIRECTIONS or token[1] == "wire":
                self.declaration(vectors, scalars, directions)
            elif token[1] == "assign":
                self.assign(netlist)
            elif token[1] in KEYWORDS:
                self.fail(f"'{token[1]}' is not part of a structural netlist")
            else:
                self.instance(netlist)
        self.take("name", "endmodule")

        # port bits
        for name in header:
            if name not in directions:
                self.fail(f"port {name} of module {netlist.name} has no direction")
            bits = [f"{name}[{index}]" for index in range(vectors[name][0], vectors[name][1] + 1)] \
                if name in vectors else [name]
            for bit in bits:
                netlist.ports[bit] = directions[name]
        for name in directions:
            if name not in header:
                self.fail(f"{name} has a direction but is not a port of module {netlist.name}")

        # Name a bit "name[index]", the same as an escaped \name[index]. Verilog keeps the two apart,
        # but a writer that drops a bus declares its bits as escaped scalars of the same name.
        def resolve(reference, line):
            if reference is None or isinstance(reference, Constant):
                return reference
            name, index = reference
            if index is None:
                if name in vectors:
                    raise NetcompareError(f"{self.source}:{line}: vector {name} is connected whole to one bit")
                return name
            if name not in vectors:
                raise NetcompareError(f"{self.source}:{line}: {name} is not a vector")
            low, high = vectors[name]
            if not low <= index <= high:
                raise NetcompareError(f"{self.source}:{line}: {name}[{index}] is outside [{high}:{low}]")
            return f"{name}[{index}]"

        for instance in netlist.instances.values():
            instance.connections = {pin: resolve(net, instance.line) for pin, net in instance.connections.items()}
        netlist.assigns = [(resolve(left, line), resolve(right, line)) for left, right, line in netlist.assigns]
        return netlist

    def range(self):
        """Return (low, high) of a [msb:lsb] range, or None."""
        if not self.at("["):
            return None
        self.take("symbol", "[")
        first = int(self.take("number")[1])
        self.take("symbol", ":")
        second = int(self.take("number")[1])
        self.take("symbol", "]")
        return min(first, second), max(first, second)

    def declaration(self, vectors, scalars, directions):
        keyword = self.take("name")[1]
        if keyword in DIRECTIONS and self.at("wire"):
            self.take("name", "wire")
        bounds = self.range()
        while True:
            name = self.take("name")[1]
            known = vectors.get(name) if name in vectors else ("scalar" if name in scalars else None)
            if known is not None and known != (bounds or "scalar"):
                self.fail(f"{name} is declared again with another width")
            if bounds:
                vectors[name] = bounds
            else:
                scalars.add(name)
            if keyword in DIRECTIONS:
                if name in directions:
                    self.fail(f"{name} has two directions")
                directions[name] = keyword
            if self.at(";"):
                break
            self.take("symbol", ",")
        self.take("symbol", ";")

    def reference(self):
        """Return (name, bit or None), a Constant, or None for an open connection."""
        token = self.peek()
        if token[0] == "constant":
            self.take()
            bit = re.fullmatch(r"1?'[bBoOdDhH]0*([01])", re.sub(r"[\s_]", "", token[1]))
            if not bit:
                self.fail(f"constant {token[1]} is not a single 0 or 1 bit")
            return Constant(f"1'b{bit.group(1)}")
        if token[0] == "symbol" and token[1] == "{":
            self.fail("concatenations are not read")
        name = self.take("name")[1]
        if not self.at("["):
            return name, None
        self.take("symbol", "[")
        index = int(self.take("number")[1])
        if self.at(":"):
            self.fail(f"part select of {name} is not read")
        self.take("symbol", "]")
        return name, index

    def assign(self, netlist):
        self.take("name", "assign")
        while True:
            line = self.peek()[2]
            left = self.reference()
            if isinstance(left, Constant):
                self.fail("an assign drives a constant")
            self.take("symbol", "=")
            netlist.assigns.append((left, self.reference(), line))
            if self.at(";"):
                break
            self.take("symbol", ",")
        self.take("symbol", ";")

    def instance(self, netlist):
        cell = self.take("name")[1]
        if self.at("#"):
            self.fail(f"parameters of {cell} are not read")
        name, line = self.take("name")[1:]
        if name in netlist.instances:
            self.fail(f"instance {name} appears twice")
        connections = {}
        self.take("symbol", "(")
        while not self.at(")"):
            if not self.at("."):
                self.fail(f"instance {name} connects by position, not by name")
            self.take("symbol", ".")
            pin = self.take("name")[1]
            if pin in connections:
                self.fail(f"instance {name} connects pin {pin} twice")
            self.take("symbol", "(")
            connections[pin] = None if self.at(")") else self.reference()
            self.take("symbol", ")")
            if not self.at(")"):
                self.take("symbol", ",")
        self.take("symbol", ")")
        self.take("symbol", ";")
        netlist.instances[name] = Instance(cell, connections, line)


def parse(text, source="netlist"):
    """Return the one module of structural Verilog text as a Netlist."""
    found = Reader(tokens(text, source), source).modules()
    if not found:
        raise NetcompareError(f"{source} holds no module")
    if len(found) > 1:
        raise NetcompareError(f"{source} holds {len(found)} modules, where a flat netlist has one")
    return found[0]


def read(path):
    """Return the Netlist of a Verilog file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetcompareError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetcompareError(f"{path} is not text") from None
    return parse(text, str(path))


# connectivity

def describe(driver):
    if driver is None:
        return "nothing"
    kind, *names = driver
    if kind == "pin":
        return f"{names[0]}/{names[1]}"
    return f"{kind} {names[0]}"


class Drivers:
    """The driver of every net of a netlist, with nets joined by their assigns."""

    def __init__(self, netlist, cells, problems, label):
        self.netlist = netlist
        self.parent = {}
        self.drivers = {}

        # join assigned nets
        for left, right in netlist.assigns:
            if not isinstance(right, Constant) and self.root(left) != self.root(right):
                self.parent[self.root(left)] = self.root(right)

        # collect the drivers
        for left, right in netlist.assigns:
            if isinstance(right, Constant):
                self.add(left, ("constant", right.value))
        for bit, direction in netlist.ports.items():
            if direction == "input":
                self.add(bit, ("port", bit))
        for name, instance in netlist.instances.items():
            cell = cells.get(instance.cell)
            if cell is None or cell.physical:
                continue
            for pin, net in instance.connections.items():
                if pin in cell.supplies:
                    continue
                if pin not in cell.pins:
                    problems.append(f"{label} instance {name}: cell {instance.cell} has no pin {pin}")
                elif cell.pins[pin] != "input" and isinstance(net, Constant):
                    problems.append(f"{label} instance {name}: output {pin} is tied to a constant")
                elif cell.pins[pin] != "input" and net is not None:
                    self.add(net, ("pin", name, pin))

        # report shorted outputs
        for root, found in sorted(self.drivers.items()):
            if len(found) > 1:
                problems.append(f"{label} net {root} has {len(found)} drivers: "
                                f"{', '.join(describe(driver) for driver in sorted(found))}")

    def root(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def add(self, net, driver):
        self.drivers.setdefault(self.root(net), []).append(driver)

    def of(self, net):
        """Return the driver of a net or constant, or None when nothing drives it."""
        if isinstance(net, Constant):
            return ("constant", net.value)
        if net is None:
            return None
        found = self.drivers.get(self.root(net), [])
        return sorted(found)[0] if found else None

    def trace(self, net, inserted):
        """Return the driver of a net seen back through the inserted buffers, and those buffers."""
        driver, seen = self.of(net), []
        while driver and driver[0] == "pin" and driver[1] in inserted:
            if driver[1] in seen:
                return ("loop", driver[1]), seen
            seen.append(driver[1])
            instance = self.netlist.instances[driver[1]]
            driver = self.of(instance.connections.get(inserted[driver[1]]))
        return driver, seen


def rail_nets(netlist, cells, drivers):
    """Return the roots of the nets that carry one rail of a dual-rail pair."""
    found = set()

    # port X together with port X_N
    for bit in netlist.ports:
        stem, index = re.fullmatch(r"(.*?)(\[\d+\])?", bit).groups()
        index = index or ""
        if f"{stem}_N{index}" in netlist.ports or (stem.endswith("_N") and f"{stem[:-2]}{index}" in netlist.ports):
            found.add(drivers.root(bit))

    # pin P or P_N of a cell that has both
    for instance in netlist.instances.values():
        cell = cells.get(instance.cell)
        if cell is None:
            continue
        rails = cell.rails()
        for pin, net in instance.connections.items():
            if pin in rails and net is not None and not isinstance(net, Constant):
                found.add(drivers.root(net))
    return found


# comparison

@dataclass
class Result:
    problems: list = field(default_factory=list)
    matched: int = 0
    resized: int = 0
    inserted: int = 0
    physical: int = 0

    @property
    def passed(self):
        return not self.problems

    def summary(self):
        verdict = "PASS" if self.passed else "FAIL"
        return (f"netcompare: {count(self.matched, 'instance')} matched, {self.resized} resized, "
                f"{count(self.inserted, 'buffer')} inserted, {count(self.physical, 'physical cell')} ignored, "
                f"{count(len(self.problems), 'problem')}; {verdict}")


def count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def compare(generated, routed, cells, buffers=None):
    """Compare a generated netlist with its routed netlist, allowing inserted buffers and resized drives."""
    result = Result()
    problems = result.problems
    buffers = buffer_cells(cells, buffers)

    # cells and module
    for netlist, label in ((generated, "generated"), (routed, "routed")):
        for name, instance in netlist.instances.items():
            if instance.cell not in cells:
                problems.append(f"{label} instance {name}: cell {instance.cell} is not in the Liberty")
    if generated.name != routed.name:
        problems.append(f"module is {generated.name} in the generated netlist but {routed.name} in the routed one")

    # ports
    for bit, direction in generated.ports.items():
        if bit not in routed.ports:
            problems.append(f"port {bit}: missing from the routed netlist")
        elif routed.ports[bit] != direction:
            problems.append(f"port {bit}: {direction} in the generated netlist but {routed.ports[bit]} in the routed one")
    for bit in routed.ports:
        if bit not in generated.ports:
            problems.append(f"port {bit}: not in the generated netlist")

    # routed instances that the generator did not write
    inserted = {}
    for name, instance in routed.instances.items():
        cell = cells.get(instance.cell)
        if cell is None:
            continue
        if cell.physical:
            result.physical += 1
        elif name not in generated.instances:
            if instance.cell in buffers:
                inserted[name] = cell.inputs()[0]
                result.inserted += 1
            else:
                problems.append(f"instance {name}: extra {instance.cell} in the routed netlist is not a buffer")

    # drivers of both netlists
    source = Drivers(generated, cells, problems, "generated")
    target = Drivers(routed, cells, problems, "routed")

    # A buffer on one rail delays it against its complement, and while the two rails disagree both
    # trees of a DCVSL gate conduct. One repair_timing run put 43 buf_x2 in series on carry[6].
    pairs = rail_nets(generated, cells, source)
    buffered_rails, used = {}, set()

    def check(where, generated_net, routed_net):
        expected = source.of(generated_net)
        found, passed = target.trace(routed_net, inserted)
        used.update(passed)
        if found != expected:
            problems.append(f"{where}: driven by {describe(expected)} in the generated netlist "
                            f"but by {describe(found)} in the routed one")
        if passed and not isinstance(generated_net, Constant) and generated_net is not None:
            root = source.root(generated_net)
            if root in pairs:
                buffered_rails.setdefault(root, set()).update(passed)

    # generated instances and their inputs
    for name, instance in generated.instances.items():
        cell = cells.get(instance.cell)
        if cell is None or cell.physical:
            continue
        other = routed.instances.get(name)
        if other is None:
            problems.append(f"instance {name}: {instance.cell} is missing from the routed netlist")
            continue
        if other.cell != instance.cell:
            if other.cell not in cells:
                continue
            reason = resize_problem(cells, instance.cell, other.cell)
            if reason:
                problems.append(f"instance {name}: {instance.cell} became {other.cell}, {reason}")
                continue
            result.resized += 1
        result.matched += 1
        for pin in cell.inputs():
            check(f"instance {name} pin {pin}", instance.connections.get(pin), other.connections.get(pin))

    # output ports
    for bit, direction in generated.ports.items():
        if direction != "input" and bit in routed.ports:
            check(f"port {bit}", bit, bit)

    # buffered rails and buffers that nothing reads
    for root, passed in sorted(buffered_rails.items()):
        problems.append(f"net {root}: {count(len(passed), 'inserted buffer')} on one rail of a dual-rail pair "
                        f"({', '.join(sorted(passed))})")
    for name in sorted(set(inserted) - used):
        problems.append(f"instance {name}: inserted {routed.instances[name].cell} drives no input pin "
                        f"or output port of the generated netlist")
    return result


def compare_files(generated_path, routed_path, liberty_paths, buffers=None):
    """Read two Verilog netlists and their Liberty files and compare them."""
    cells = read_cells(liberty_paths)
    return compare(read(generated_path), read(routed_path), cells, buffers)


# command line

def main(argv=None):
    parser = Parser(prefix="netcompare", prog="python -m icdualrail.netcompare",
                    description="Compare the generated block netlist with the routed one.")
    parser.add_argument("generated", help="netlist of the block generator")
    parser.add_argument("routed", help="netlist that the flow writes (6_final.v)")
    parser.add_argument("--lib", action="append", required=True, help="Liberty file of the cells, repeatable")
    parser.add_argument("--buffer", action="append", help="cell that may be inserted, repeatable; "
                        "every one-input cell whose output function is its input if none")
    args = parser.parse_args(argv)

    try:
        result = compare_files(args.generated, args.routed, args.lib, args.buffer)
    except NetcompareError as error:
        print(f"netcompare: {error}", file=sys.stderr)
        return 2
    for problem in result.problems:
        print(f"netcompare: {problem}")
    print(result.summary())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())

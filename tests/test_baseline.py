"""Kit-cell baseline netlist"""

import itertools
import re
from collections import Counter

import pytest

from icdualrail import baseline, block, library
from icdualrail.circuits import cpl

KIT_CELLS = {"sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_a21o_1", "sg13g2_inv_1",
             "sg13g2_tiehi"}

FUNCTIONS = {
    "sg13g2_buf_1": lambda p: p["A"],
    "sg13g2_buf_2": lambda p: p["A"],
    "sg13g2_inv_1": lambda p: 1 - p["A"],
    "sg13g2_xor2_1": lambda p: p["A"] ^ p["B"],
    "sg13g2_and2_1": lambda p: p["A"] & p["B"],
    "sg13g2_a21o_1": lambda p: p["A1"] & p["A2"] | p["B1"],
    "sg13g2_tielo": lambda p: 0,
    "sg13g2_tiehi": lambda p: 1,
}


def cells(text):
    return Counter(re.findall(r"^  (\w+) \w+ \(", text, re.M))


def simulate(text, values):
    """Return every net of a kit netlist for the given input nets, evaluating gates until none changes."""
    _, _, gates = baseline.parse(text)
    nets = dict(values)
    pending = list(gates)
    while pending:
        waiting = []
        for cell, name, pins in pending:
            inputs = {pin: nets.get(net) for pin, net in pins.items() if pin not in baseline.KIT_OUTPUTS}
            if None in inputs.values():
                waiting.append((cell, name, pins))
                continue
            output = next(net for pin, net in pins.items() if pin in baseline.KIT_OUTPUTS)
            nets[output] = FUNCTIONS[cell](inputs)
        assert len(waiting) < len(pending), "the netlist has a loop or an undriven net"
        pending = waiting
    return nets


def test_every_cell_maps_to_kit_cells():
    print("baseline: every dual-rail cell of the adder becomes kit cells, and every library logic cell has a kit version")
    assert set(baseline.CELLS) == {"tie", "inv_x1", "buf_x2", *library.DCVSL, *library.DCVSL_GATES, *cpl.NAMES.values()}
    text = baseline.netlist()
    assert set(cells(text)) == KIT_CELLS
    assert not re.search(r"dcvsl_|\btie\b|\b[AB]_N\b|carry_n|one_n|\b(inv|buf)_x", text)


def test_ports_are_single_rail():
    print("baseline: A, B and CI stay as inputs without complements, and S_N, CO_N and Z_N come from inverters")
    header = re.search(r"module \w+ \(([^)]*)\);", baseline.netlist()).group(1)
    assert header.split(", ") == ["A", "B", "CI", "S", "S_N", "CO", "CO_N", "Z", "Z_N"]
    inverted = re.findall(r"sg13g2_inv_1 \w+ \(\.A\(([^)]+)\), \.Y\(([^)]+)\)\);", baseline.netlist())
    assert {output for _, output in inverted} == {*(f"S_N[{bit}]" for bit in range(block.BITS)), "CO_N", "Z_N"}


@pytest.mark.parametrize("bits", [4, 7, block.BITS])
def test_cell_count_follows_bits(bits):
    print(f"baseline: a {bits}-bit adder has two buffers, two XORs, an AND and an a21o for each bit, and the flag tree")
    text = baseline.netlist(bits)
    assert f"input [{bits - 1}:0] A;" in text
    assert cells(text) == Counter({
        "sg13g2_buf_1": 2 * bits, "sg13g2_buf_2": 1, "sg13g2_xor2_1": 2 * bits, "sg13g2_a21o_1": bits,
        "sg13g2_and2_1": bits + bits, "sg13g2_inv_1": bits + 2, "sg13g2_tiehi": 1,
    })


def test_kit_adder_adds():
    print("baseline: the 4-bit kit adder gives every sum, carry-out and zero flag of all 512 inputs")
    bits = 4
    text = baseline.netlist(bits)
    for a, b, carry_in in itertools.product(range(2 ** bits), range(2 ** bits), range(2)):
        values = {f"A[{bit}]": a >> bit & 1 for bit in range(bits)}
        values.update({f"B[{bit}]": b >> bit & 1 for bit in range(bits)}, CI=carry_in)
        nets = simulate(text, values)
        total = a + b + carry_in
        assert [nets[f"S[{bit}]"] for bit in range(bits)] == [total >> bit & 1 for bit in range(bits)]
        assert [nets[f"S_N[{bit}]"] for bit in range(bits)] == [1 - (total >> bit & 1) for bit in range(bits)]
        assert (nets["CO"], nets["CO_N"]) == (total >> bits, 1 - (total >> bits))
        zero = int(total % 2 ** bits == 0)
        assert (nets["Z"], nets["Z_N"]) == (zero, 1 - zero)


def test_unknown_cell_is_refused():
    print("baseline: a cell without a kit version is refused in one line")
    text = block.netlist(2).replace("dcvsl_and2_x1 flag0", "dcvsl_nand3_x1 flag0")
    with pytest.raises(baseline.BaselineError) as error:
        baseline.translate(text)
    assert str(error.value) == "cell dcvsl_nand3_x1 of instance flag0 has no kit version"


def test_flow_configuration_keeps_the_kit_platform(tmp_path):
    print("baseline: the flow configuration names the kit's platform, the netlist and no hook")
    config = baseline.write(tmp_path, bits=3).read_text()
    assert "export PLATFORM = ihp-sg13g2" in config
    assert f"export SYNTH_NETLIST_FILES = {tmp_path / baseline.DESIGN}.v" in config
    assert "export CORE_UTILIZATION = 45" in config and "export PLACE_DENSITY = 0.55" in config
    assert "PLATFORM_DIR" not in config and "_TCL" not in config
    assert (tmp_path / "constraint.sdc").read_text() == block.constraints(baseline.DESIGN)


def test_worst_path_from_report():
    print("baseline: the worst path's arrival, start and end are read from an OpenSTA report")
    report = "Startpoint: B[0] (input port)\nEndpoint: Z_N (output port)\n  3.030   data arrival time\n"
    assert baseline.worst_path(report) == (3.030, "B[0]", "Z_N")
    with pytest.raises(baseline.BaselineError):
        baseline.worst_path("No paths found.\n")

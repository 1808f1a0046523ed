"""Verilog models with delays"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from icdualrail import library
from icdualrail.char import liberty
from icdualrail.char.model import Arc, Cell, Corner, Pin, Table
from icdualrail.circuits.dcvsl import Dcvsl
from icdualrail.views import verilog
from icdualrail.views.verilog import VerilogError

ROOT = Path(__file__).resolve().parent.parent
TYP = Corner("typ", "tt", 1.2, 25.0)
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.004, 0.008, 0.016, 0.032, 0.064, 0.1]
PATH = re.compile(r"^    (?:if \(([^)]*)\) )?\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);$", re.M)

# delays at the documented entry (slew 0.0966 ns, second load): rise and fall differ on every arc
POINT_DELAYS = {("A", "Y"): (0.1, 0.2), ("B", "Y"): (0.137, 0.0912),
                ("A", "Y_N"): (0.083, 0.151), ("B", "Y_N"): (0.176, 0.0645)}


def xor_circuit():
    return Dcvsl(name="dcvsl_xor2_x1", **library.DCVSL["dcvsl_xor2_x1"]).circuit()


def table(base, point=None):
    """Return a table that grows with slew and load, with an optional entry at the documented point."""
    values = [[float(f"{base + 0.05 * i + 0.8 * load:.6g}") for load in LOADS] for i in range(len(SLEWS))]
    if point is not None:
        values[1][1] = point
    return Table(list(SLEWS), list(LOADS), values)


def xor_cell():
    arcs = []
    for (related, output), (rise, fall) in POINT_DELAYS.items():
        tables = (table(0.02, rise), table(0.03, fall), table(0.01), table(0.015))
        arcs += [Arc(related, output, "non_unate", *tables), Arc(f"{related}_N", output, "non_unate", *tables)]
    pins = [Pin(name, "input", 0.002) for name in ("A", "A_N", "B", "B_N")]
    pins += [Pin("Y", "output", function="A&!B|!A&B"), Pin("Y_N", "output", function="!(A&!B|!A&B)")]
    return Cell("dcvsl_xor2_x1", 21.7728, ["VDD", "VSS", "VBN"], pins, arcs)


def typical(cell):
    """Return the cell as read back from a written typical Liberty."""
    return liberty.read(liberty.write("icdr_vbn_typ", TYP, [cell])).cells[cell.name]


def test_model_without_timing():
    print("verilog: without arcs the model is the committed one without its specify block")
    circuit = xor_circuit()
    text = verilog.model(circuit)
    committed = (ROOT / "verilog" / "vbn" / "dcvsl_xor2_x1.v").read_text().splitlines()
    start, end = committed.index("  specify"), committed.index("  endspecify")
    functional = [line for line in committed[:start] + committed[end + 1:]
                  if not line.startswith("// Each delay")]
    assert text.splitlines()[3:] == functional[3:]
    assert "specify" not in text
    untimed = xor_cell()
    untimed.arcs = []
    assert verilog.model(circuit, typical(untimed)) == text


def test_specify_at_documented_point():
    print("verilog: each specify path carries the Liberty entry at slew 0.0966 ns and the second load")
    cell = typical(xor_cell())
    text = verilog.model(xor_circuit(), cell)
    lines = text.splitlines()
    assert lines[1] == "// Written by icdualrail from the cell's circuit and the typical Liberty."
    assert lines[2] == "// Each delay is the Liberty entry at an input slew of 0.0966 ns and the second-smallest load."
    assert "`timescale 1ns / 1ps" in lines
    assert "module dcvsl_xor2_x1 (A, A_N, B, B_N, Y, Y_N);" in lines
    assert "    (A => Y) = (0.1, 0.2);" in lines

    # compare each path with its tables
    paths = {(related, output): (rise, fall) for _, related, output, rise, fall in PATH.findall(text)}
    assert [key for key in paths] == [("A", "Y"), ("A_N", "Y"), ("B", "Y"), ("B_N", "Y"),
                                      ("A", "Y_N"), ("A_N", "Y_N"), ("B", "Y_N"), ("B_N", "Y_N")]
    for arc in cell.arcs:
        rise, fall = paths[arc.related, arc.output]
        print(f"verilog:   {arc.related} -> {arc.output}: ({rise}, {fall})")
        assert (float(rise), float(fall)) == POINT_DELAYS[arc.related.removesuffix("_N"), arc.output]
        assert (float(rise), float(fall)) == (arc.cell_rise.values[1][1], arc.cell_fall.values[1][1])
        for value, kind in ((float(rise), arc.cell_rise), (float(fall), arc.cell_fall)):
            assert min(map(min, kind.values)) <= value <= max(map(max, kind.values))


def test_conditional_paths():
    print("verilog: an arc with a when condition becomes a state-dependent path of both rails")
    cell = xor_cell()
    cell.arcs = [arc for arc in cell.arcs if arc.related.startswith("B")]
    for sense, condition, rise, fall in (("positive_unate", "!B&B_N", 0.1, 0.2), ("negative_unate", "B&!B_N", 0.3, 0.4)):
        tables = (table(0.02, rise), table(0.03, fall), table(0.01), table(0.015))
        cell.arcs += [Arc("A", "Y", sense, *tables, when=condition),
                      Arc("A_N", "Y", "negative_unate" if sense == "positive_unate" else "positive_unate", *tables,
                          when=condition)]
    text = verilog.model(xor_circuit(), typical(cell))
    found = [(condition, related, rise, fall) for condition, related, output, rise, fall in PATH.findall(text)
             if output == "Y" and related.startswith("A")]
    print("verilog:   " + "; ".join(f"if ({condition}) {related}" for condition, related, _, _ in found))
    assert found == [("~B & B_N", "A", "0.1", "0.2"), ("B & ~B_N", "A", "0.3", "0.4"),
                     ("~B & B_N", "A_N", "0.1", "0.2"), ("B & ~B_N", "A_N", "0.3", "0.4")]

    # a condition that is not a plain product of input pins is refused
    cell.arcs[-1].when = "B|C"
    cell.arcs[-2].when = "B|C"
    with pytest.raises(VerilogError, match="cannot write the condition 'B|C'"):
        verilog.model(xor_circuit(), cell)


def test_refusals():
    print("verilog: arcs that do not fit the circuit are refused with one line")
    circuit = xor_circuit()
    renamed = typical(xor_cell())
    renamed.name = "dcvsl_xnor2_x1"
    stray = typical(xor_cell())
    stray.arcs[0].output = "Z"
    narrow = typical(xor_cell())
    narrow.arcs[4].cell_fall = Table(list(SLEWS), [0.004], [[0.1] for _ in SLEWS])
    shifted = typical(xor_cell())
    shifted.arcs[4].cell_fall = Table([0.0186, 0.0967], list(LOADS), [[0.1] * len(LOADS)] * 2)
    cases = [(renamed, "the Liberty cell is dcvsl_xnor2_x1"),
             (stray, "arc A -> Z does not join an input port to an output port"),
             (narrow, "arc A -> Y_N cell_fall: the table has no slew of 0.0966 ns or no second load"),
             (shifted, "arc A -> Y_N cell_fall: the table has no slew of 0.0966 ns or no second load")]
    for cell, message in cases:
        with pytest.raises(VerilogError) as caught:
            verilog.model(circuit, cell)
        print(f"verilog:   {caught.value}")
        assert message in str(caught.value) and "\n" not in str(caught.value)


TESTBENCH = """`timescale 1ns / 1ps
module testbench;
  reg A = 0, A_N = 1, B = 0, B_N = 1;
  wire Y, Y_N;
  realtime start;
  dcvsl_xor2_x1 gate (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y), .Y_N(Y_N));
  initial begin
    #5 A = 1; A_N = 0; start = $realtime;
    @(posedge Y) $display("rise %.3f", $realtime - start);
    #5 A = 0; A_N = 1; start = $realtime;
    @(negedge Y) $display("fall %.3f", $realtime - start);
    $finish;
  end
  initial #50 $finish;
endmodule
"""


def test_icarus_runs_model(tmp_path):
    print("verilog: Icarus Verilog compiles a timed model and applies its path delays")
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    (tmp_path / "model.v").write_text(verilog.model(xor_circuit(), typical(xor_cell())))
    (tmp_path / "testbench.v").write_text(TESTBENCH)

    # compile with specify delays on, since Icarus drops them by default
    command = ["iverilog", "-gspecify", "-o", "sim", "testbench.v", "model.v"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and not result.stderr, result.stderr
    result = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    print(f"verilog:   {' '.join(re.findall(r'(?:rise|fall) [0-9.]+', result.stdout))}")
    assert re.findall(r"^(rise|fall) ([0-9.]+)$", result.stdout, re.M) == [("rise", "0.100"), ("fall", "0.200")]

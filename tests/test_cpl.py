"""CPL full adder"""

import subprocess
import sys
from pathlib import Path

import pytest

from icdualrail import library
from icdualrail.char import run
from icdualrail.circuit import Circuit, Port
from icdualrail.circuits import cpl
from icdualrail.circuits.dcvsl import Dcvsl
from icdualrail.devices import Device, Primitives
from icdualrail.layout import GenerateError, generate_parts
from icdualrail.template import build as template


def command(*args):
    print("cpl: icdualrail " + " ".join(args))
    return subprocess.run([sys.executable, "-m", "icdualrail.cli", *args], capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("keeper, name, count", [("weak", "cpl_fa_x1", 32), ("none", "cpl_fa_nokeeper_x1", 28)])
def test_device_count_and_ports(keeper, name, count):
    built = cpl.circuit("vbn", keeper)
    print(f"cpl: {name} has {len(built.devices)} devices")
    assert built.name == name
    assert len(built.devices) == count
    assert built.port_names == ["A", "A_N", "B", "B_N", "CI", "CI_N", "S", "S_N", "CO", "CO_N", "VBN", "VDD", "VSS"]
    assert "VBN" not in cpl.circuit("tied", keeper).port_names


def test_same_functions_as_the_dcvsl_adder():
    dcvsl = library.make_cell("dcvsl_fa_x1")[0]
    assert cpl.circuit("vbn").function == dcvsl.function


def test_every_gate_on_an_input_rail():
    rails = {"A", "A_N", "B", "B_N", "CI", "CI_N"}
    for device in cpl.circuit("vbn").devices:
        if device.model.endswith("nmos") and device.drain in cpl.NODES:
            assert device.gate in rails, device


def without(built, drain, source):
    devices = [device for device in built.devices if (device.drain, device.source) != (drain, source)]
    return Circuit(built.name, built.ports, devices)


def test_switch_check_finds_a_missing_device():
    print("cpl: the switch-level check on a carry with its pco-from-and device left out")
    with pytest.raises(cpl.CplError, match="node pco has 0 conducting"):
        cpl.check_switches(without(cpl.circuit("vbn"), "pco", "and"))


def test_switch_check_finds_a_wrong_source():
    built = cpl.circuit("vbn")
    for device in built.devices:
        if (device.drain, device.source) == ("x", "A"):
            device.source = "A_N"
    with pytest.raises(cpl.CplError, match="node x holds"):
        cpl.check_switches(built)


def test_unknown_keeper():
    with pytest.raises(cpl.CplError, match="unknown keeper 'strong'"):
        cpl.circuit("vbn", "strong")


@pytest.mark.parametrize("body", ["vbn", "tied"])
def test_both_variants_in_each_library(body):
    rows = (Path(__file__).resolve().parent.parent / "signoff" / "pending").read_text().splitlines()
    listed = {row.split()[0][len(f"miss:{body}:"):] for row in rows if row.startswith(f"miss:{body}:")}
    left_out = set(cpl.NAMES.values()) - set(library.names(body))
    for name in sorted(left_out):
        print(f"cpl: {name} is left out of the {body} library, a listed miss")
    assert left_out == listed


def test_cell_command_builds_the_keeperless_adder(tmp_path):
    result = command("cell", "cpl-fa", "--keeper", "none", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "vbn" / "gds" / "cpl_fa_nokeeper_x1.gds").exists()
    labels = (tmp_path / "vbn" / "lef" / "cpl_fa_nokeeper_x1.lef").read_text()
    print("cpl: the inner nodes carry no pin in the LEF")
    for node in cpl.NODES:
        assert f"PIN {node}\n" not in labels


@pytest.mark.parametrize("args, message", [
    (("cell", "cpl-fa", "--pdn", "A"), "takes no --pdn"),
    (("cell", "cpl-fa", "--keeper", "strong"), "invalid choice"),
    (("cell", "dcvsl", "--pdn", "A", "--keeper", "weak"), "--keeper is an option of style cpl-fa"),
    (("cell", "cpl-fa", "--body", "nokit"), "unknown body 'nokit'"),
    (("cell", "cpl-fa", "--body", "tied"), "is not a cell of the tied library"),
])
def test_bad_cpl_input_is_one_line(args, message, tmp_path):
    result = command(*args, "--out", str(tmp_path))
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert message in result.stderr
    assert not any(tmp_path.iterdir())


def test_a_net_may_not_pass_a_part_that_uses_it():
    print("cpl: three parts where the middle one uses a net that crosses both its sides")
    devices = [
        Device("MN0", "sg13_lv_nmos", "Y", "A", "VSS", "VBN", 0.8, group=0),
        Device("MN1", "sg13_lv_nmos", "n1", "A", "VSS", "VBN", 0.8, group=1),
        Device("MN2", "sg13_lv_nmos", "Y_N", "A", "VSS", "VBN", 0.8, group=2),
    ]
    ports = [Port("A", "INPUT"), Port("Y", "OUTPUT"), Port("Y_N", "OUTPUT"), Port("VBN", "INOUT", "GROUND"),
             Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND")]
    with pytest.raises(GenerateError, match="net A is used in a middle part and crosses both its sides"):
        generate_parts(Circuit("three", ports, devices), template("vbn"), Primitives(), 0)


def test_rested_edges_of_a_pass_cell():
    ramp, t0, t1, t2, stop = run.rested_timeline(1, 0)
    up, down = run.rested_ramps(1.2, ramp, t0, t1, t2)
    levels = [float(word) for word in up.split()[1::2]]
    complement = [float(word) for word in down.split()[1::2]]
    print(f"cpl: lead-in at {t0 * 1e9:.3f} ns, edges at {t1 * 1e9:.3f} and {t2 * 1e9:.3f} ns")
    assert levels == [1.2, 1.2, 0, 0, 1.2, 1.2, 0]
    assert complement == [1.2 - level for level in levels]
    assert t1 - t0 - ramp >= run.PASS_REST_NS * 1e-9 - 1e-15
    assert t2 - t1 - ramp >= run.PASS_REST_NS * 1e-9 - 1e-15


def test_only_pass_cells_rest(tmp_path):
    def job(circuit):
        netlist = tmp_path / f"{circuit.name}.spice"
        netlist.write_text(f".subckt {circuit.name} {' '.join(circuit.port_names)}\n.ends\n")
        return run.Job(circuit, netlist, run.corner("typ", 0.0), tmp_path)

    assert job(cpl.circuit("vbn", "none")).rested
    assert not job(Dcvsl("A&B").circuit()).rested

    # a pass cell takes one more slew, halfway between 0.6408 and 1.263 ns
    assert job(cpl.circuit("vbn", "weak")).slews == run.PASS_SLEWS
    assert job(Dcvsl("A&B").circuit()).slews == run.SLEWS
    assert set(run.PASS_SLEWS) - set(run.SLEWS) == {0.9519}


def test_document_follows_the_circuit():
    print("cpl: the widths and transistor counts in doc/cpl.rst equal the circuit's")
    text = (Path(__file__).resolve().parent.parent / "doc" / "cpl.rst").read_text()
    sizes = cpl.SIZES
    assert f"pass nMOS (20)\n     - {sizes.passing:.2f}" in text
    assert f"output inverters (4)\n     - nMOS {sizes.inverter_nmos:.2f}, pMOS {sizes.inverter_pmos:.2f}" in text
    assert f"only)\n     - pMOS {sizes.keeper:.2f}" in text
    for keeper, name in cpl.NAMES.items():
        count = len(cpl.circuit("vbn", keeper).devices)
        assert f"   * - ``{name}``\n     - {count}\n" in text, name


def test_reverse_bias_liberty_leaves_out_only_listed_cells():
    print("cpl: the Liberty at VBN = -0.4 V leaves out exactly the cells listed as misses")
    root = Path(__file__).resolve().parent.parent
    rows = (root / "signoff" / "pending").read_text().splitlines()
    listed = {row.split()[0][len("miss:rbb:"):] for row in rows if row.startswith("miss:rbb:")}
    assert set(library.REVERSE_BIAS_OUT) == listed
    for label in ("typ", "slow", "typ_rbb", "slow_rbb"):
        text = (root / "lib" / "vbn" / f"icdr_vbn_{label}.lib").read_text()
        present = {name for name in cpl.NAMES.values() if f"  cell ({name}) {{" in text}
        print(f"cpl: icdr_vbn_{label}.lib holds {sorted(present)}")
        assert present == (set() if label.endswith("rbb") else set(cpl.NAMES.values()))

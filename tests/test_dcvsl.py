"""Static DCVSL cells"""

import hashlib
import subprocess
import sys

import gdstk
import pytest

from icdualrail import library, pinaccess
from icdualrail.circuits import dcvsl
from icdualrail.circuits.dcvsl import Dcvsl, DcvslError, check_switches
from icdualrail.logic import LogicError, parse


def nmos_lines(built):
    return [line.split()[1:5] for line in built.cdl.splitlines() if line.startswith("MN")]


def test_buffer_circuit():
    print("dcvsl: the buffer has one device per tree and two cross-coupled loads")
    built = Dcvsl("A", name="buf").build()
    assert ".SUBCKT buf A A_N Y Y_N VBN VDD VSS" in built.cdl
    assert nmos_lines(built) == [["Y_N", "A", "VSS", "VBN"], ["Y", "A_N", "VSS", "VBN"]]
    assert "MP0 Y Y_N VDD VDD" in built.cdl and "MP1 Y_N Y VDD VDD" in built.cdl
    assert "assign Y = A;" in built.verilog and "assign Y_N = ~(A);" in built.verilog
    assert "not characterised" in built.verilog_delays
    assert isinstance(built.layout, gdstk.Cell)
    assert "MACRO buf" in built.lef


def test_shared_xor_has_six_devices():
    print("dcvsl: the shared XOR trees use six NMOS devices, the dual ones eight")
    shared = Dcvsl("A&!B|!A&B", trees="shared").circuit()
    dual = Dcvsl("A&!B|!A&B").circuit()
    assert sum(device.model.endswith("nmos") for device in shared.devices) == 6
    assert sum(device.model.endswith("nmos") for device in dual.devices) == 8


def test_majority_with_given_complement():
    print("dcvsl: the carry with a given complement keeps both trees two devices deep")
    circuit = Dcvsl(**library.DCVSL["dcvsl_maj3_x1"]).circuit()
    assert sum(device.model.endswith("nmos") for device in circuit.devices) == 10
    with pytest.raises(DcvslError, match="not the complement"):
        Dcvsl("A&(B|C)|B&C", complement="!A&(!B|!C)|!B")


def test_drive_two_adds_output_inverters():
    print("dcvsl: drive 2 drives Y and Y_N from inverters")
    circuit = Dcvsl("A&B", drive=2).circuit()
    outputs = [device for device in circuit.devices if device.drain in ("Y", "Y_N")]
    assert len(outputs) == 4
    assert {device.gate for device in outputs} == {"QN", "Q"}


@pytest.mark.parametrize("drive", [0, 3, True, "1", 1.0])
def test_drive_limits(drive):
    print(f"dcvsl: drive {drive!r} is refused")
    with pytest.raises(DcvslError, match="drive"):
        Dcvsl("A", drive=drive)


@pytest.mark.parametrize("arguments", [dict(body="nokit"), dict(trees="mixed")])
def test_bad_options(arguments):
    with pytest.raises(DcvslError):
        Dcvsl("A", **arguments)


@pytest.mark.parametrize("text", ["", "A_N", "A&!A", "A^B"])
def test_bad_expressions(text):
    with pytest.raises(LogicError):
        Dcvsl(text)


def test_switch_check_catches_a_cut_tree():
    print("dcvsl: a complement tree with a device left out is refused")
    circuit = Dcvsl(**library.DCVSL["dcvsl_maj3_x1"]).circuit()
    circuit.devices = [device for device in circuit.devices if device.gate != "C_N"][:]
    with pytest.raises(DcvslError, match="pull"):
        check_switches(circuit, parse("A&(B|C)|B&C"), "Y_N", "Y")


def test_switch_check_catches_swapped_rails():
    print("dcvsl: A and A_N swapped on the gates are refused")
    circuit = Dcvsl("A&!B|!A&B", trees="shared").circuit()
    swap = {"A": "A_N", "A_N": "A"}
    for device in circuit.devices:
        device.gate = swap.get(device.gate, device.gate)
    with pytest.raises(DcvslError):
        check_switches(circuit, parse("A&!B|!A&B"), "Y_N", "Y")


def fingerprint(name):
    circuit, drawing, _ = library.make_cell(name)
    digest = hashlib.sha1()
    for layer in sorted(drawing.shapes):
        for box, net in sorted(drawing.shapes[layer], key=lambda item: (item[0], item[1] or "")):
            digest.update(repr((layer, box, net)).encode())
    return digest.hexdigest()


@pytest.mark.parametrize("name", list(library.DCVSL))
def test_same_input_same_wires(name):
    print(f"dcvsl: {name} comes out the same under another string hash seed")
    here = fingerprint(name)
    code = (f"import sys; sys.path.insert(0, {str(library.__file__.rsplit('/', 2)[0])!r}); "
            f"from tests.test_dcvsl import fingerprint; print(fingerprint({name!r}))")
    other = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=120,
                           env={"PYTHONHASHSEED": "12345", "PATH": "/usr/bin:/bin"})
    assert other.returncode == 0, other.stderr
    assert other.stdout.strip() == here


@pytest.mark.parametrize("name", list(library.DCVSL))
def test_pins_have_two_points(tmp_path, name):
    print(f"dcvsl: every signal pin of {name} has two or more access points")
    _, drawing, _ = library.make_cell(name)
    drawing.write(tmp_path / f"{name}.gds")
    points = pinaccess.access_points(tmp_path / f"{name}.gds")
    assert points and all(len(found) >= 2 for found in points.values()), points


def test_pin_moved_half_a_track_loses_its_points(tmp_path):
    print("dcvsl: the Y pin of dcvsl_xor2_x1 moved 0.21 um in y has no access point")
    _, drawing, _ = library.make_cell("dcvsl_xor2_x1")
    drawing.write(tmp_path / "before.gds")
    assert len(pinaccess.access_points(tmp_path / "before.gds")["Y"]) == 2

    # move the wide pin bar and its label, as the fault patch does
    shift = 210
    drawing.shapes["Metal1"] = [((box[0], box[1] + shift, box[2], box[3] + shift), net)
                                if net == "Y" and box[3] - box[1] == 210 else (box, net)
                                for box, net in drawing.shapes["Metal1"]]
    drawing.labels = [(layer, x, y + shift if net == "Y" else y, net) for layer, x, y, net in drawing.labels]
    drawing.write(tmp_path / "after.gds")
    assert pinaccess.access_points(tmp_path / "after.gds")["Y"] == []

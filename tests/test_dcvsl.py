"""Static DCVSL cells"""

import hashlib
import itertools
import subprocess
import sys
import time

import gdstk
import pytest

from icdualrail import library, pinaccess
from icdualrail.circuits import dcvsl
from icdualrail.circuits.dcvsl import SIZES, Dcvsl, DcvslError, DcvslGates, Sizing, check_switches, fingers
from icdualrail.logic import LogicError, parse


def nmos_lines(built):
    return [line.split()[1:5] for line in built.cdl.splitlines() if line.startswith("MN")]


def test_buffer_circuit():
    print("dcvsl: the buffer has one device per tree and two cross-coupled loads")
    built = Dcvsl("A", name="buf").build()
    assert ".SUBCKT buf A A_N Y Y_N VBN VDD VSS" in built.cdl
    assert nmos_lines(built) == [["Y_N", "A", "VSS", "VBN"], ["Y", "A_N", "VSS", "VBN"]]
    assert f"w={SIZES[1].tree:g}u" in built.cdl and f"MP0 Y Y_N VDD VDD sg13_lv_pmos m=1 w={SIZES[1].load:g}u" in built.cdl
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


def test_drive_two_doubles_the_widths():
    print("dcvsl: drive 2 has twice the tree and load width of drive 1, the trees in two fingers")
    assert (SIZES[2].tree, SIZES[2].load) == (2 * SIZES[1].tree, 2 * SIZES[1].load)
    one, two = Dcvsl("A&B").circuit(), Dcvsl("A&B", drive=2).circuit()
    for kind in ("nmos", "pmos"):
        total = [sum(device.width for device in circuit.devices if device.model.endswith(kind)) for circuit in (one, two)]
        assert total[1] == pytest.approx(2 * total[0])
    assert sum(device.model.endswith("nmos") for device in two.devices) == 8


def test_output_inverters():
    print("dcvsl: a sizing with inverters drives Y and Y_N from inverters on the inner nodes")
    circuit = Dcvsl("A&B", sizing=Sizing(1.2, 0.6, 0.8, 1.2)).circuit()
    outputs = [device for device in circuit.devices if device.drain in ("Y", "Y_N")]
    assert len(outputs) == 4
    assert {device.gate for device in outputs} == {"QN", "Q"}


@pytest.mark.parametrize("width, limit, expected", [
    (1.2, 1.29, (1, 1.2)),
    (1.29, 1.29, (1, 1.29)),
    (1.3, 1.29, (2, 0.65)),
    (2.4, 1.29, (2, 1.2)),
    (2.61, 1.29, (3, 0.87)),
])
def test_fingers(width, limit, expected):
    print(f"dcvsl: {width} um in a {limit} um zone gives {expected[0]} fingers of {expected[1]} um")
    assert fingers(width, limit) == expected


def test_fingers_off_the_grid_are_refused():
    print("dcvsl: 1.295 um in a 1.29 um zone would need fingers of 0.6475 um, off the 5 nm grid")
    with pytest.raises(DcvslError, match="equal fingers"):
        fingers(1.295, 1.29)


def test_wide_tree_is_split_into_fingers():
    print("dcvsl: a 2.4 um tree is drawn as two parallel 1.2 um devices, the 1.2 um load as one")
    circuit = Dcvsl("A", sizing=Sizing(2.4, 1.2)).circuit()
    nmos = [(device.drain, device.gate, device.width) for device in circuit.devices if device.model.endswith("nmos")]
    assert nmos == [("Y_N", "A", 1.2), ("Y_N", "A", 1.2), ("Y", "A_N", 1.2), ("Y", "A_N", 1.2)]
    assert [device.width for device in circuit.devices if device.model.endswith("pmos")] == [1.2, 1.2]


@pytest.mark.parametrize("sizing, match", [
    (Sizing(0.0, 0.6), "above 0"),
    (Sizing(1.2, -0.6), "not a width"),
    (Sizing(float("nan"), 0.6), "not a width"),
    (Sizing(1.2, 0.6, 0.8, 0.0), "only one of its two widths"),
    (Sizing(1.2, True), "not a width"),
    ((1.2, 0.6), "not a Sizing"),
])
def test_bad_sizing(sizing, match):
    print(f"dcvsl: sizing {sizing!r} is refused")
    with pytest.raises(DcvslError, match=match):
        Dcvsl("A", sizing=sizing)


def test_port_order_is_kept():
    print("dcvsl: the carry keeps its ports in A, B, C order with C next to the outputs")
    built = Dcvsl(name="carry", **library.DCVSL["dcvsl_maj3_x1"]).build()
    assert ".SUBCKT carry A A_N B B_N C C_N Y Y_N VBN VDD VSS" in built.cdl
    assert "module carry (A, A_N, B, B_N, C, C_N, Y, Y_N);" in built.verilog
    pins = [line.split()[1] for line in built.lef.splitlines() if line.strip().startswith("PIN ")]
    assert pins == ["A", "A_N", "B", "B_N", "C", "C_N", "Y", "Y_N", "VBN", "VDD", "VSS"]
    tops = {device.gate for device in built.circuit.devices if device.drain in ("Y", "Y_N")}
    assert tops == {"C", "C_N", "A", "A_N", "Y", "Y_N"}
    assert {device.gate for device in built.circuit.devices if device.source == "VSS"} == {"A", "A_N", "B", "B_N"}


@pytest.mark.parametrize("order", [("A",), ("A", "B", "C"), ("A", "A")])
def test_bad_port_order(order):
    print(f"dcvsl: the port order {order} of A&B is refused")
    with pytest.raises(DcvslError, match="port order"):
        Dcvsl("A&B", inputs=order)


def full_adder(**options):
    return DcvslGates("dcvsl_fa_x1", **{**library.DCVSL_GATES["dcvsl_fa_x1"], **options})


def test_full_adder_circuit():
    print("dcvsl: the full adder has a shared sum tree, dual carry trees and two load pairs")
    circuit = full_adder().circuit()
    assert circuit.port_names == ["A", "A_N", "B", "B_N", "CI", "CI_N", "S", "S_N", "CO", "CO_N", "VBN", "VDD", "VSS"]
    nmos = [device for device in circuit.devices if device.model.endswith("nmos")]
    pmos = [device for device in circuit.devices if device.model.endswith("pmos")]
    assert (len(nmos), len(pmos)) == (20, 4)
    sums = [device for device in nmos if device.group == 1]
    carries = [device for device in nmos if device.group == 0]
    assert len(sums) == len(carries) == 10
    assert {device.gate for device in sums if device.drain in ("S", "S_N")} == {"CI", "CI_N"}
    assert {device.gate for device in carries if device.drain in ("CO", "CO_N")} == {"CI", "CI_N", "A", "A_N"}
    assert {(device.drain, device.gate) for device in pmos} == {("S", "S_N"), ("S_N", "S"), ("CO", "CO_N"), ("CO_N", "CO")}
    assert list(circuit.function) == ["S", "S_N", "CO", "CO_N"]


def test_full_adder_function():
    print("dcvsl: the full adder's Verilog gives the sum and carry of every input vector")
    circuit = full_adder().circuit()
    for a, b, ci in itertools.product((0, 1), repeat=3):
        values = {"A": a, "B": b, "CI": ci}
        got = {name: eval(text.replace("~", " not ").replace("&", " and ").replace("|", " or "), {}, values)
               for name, text in circuit.function.items()}
        assert bool(got["S"]) == bool((a + b + ci) % 2) and bool(got["S_N"]) != bool(got["S"])
        assert bool(got["CO"]) == (a + b + ci >= 2) and bool(got["CO_N"]) != bool(got["CO"])


def test_full_adder_switch_check_catches_a_cut_sum_device():
    print("dcvsl: the full adder's sum tree with one device left out is refused")
    circuit = full_adder().circuit()
    cut = next(device for device in circuit.devices if device.group == 1 and device.gate == "B")
    circuit.devices.remove(cut)
    with pytest.raises(DcvslError, match="pull"):
        check_switches(circuit, parse("CI&(A&B|!A&!B)|!CI&(A&!B|!A&B)"), "S_N", "S")


@pytest.mark.parametrize("arguments, match", [
    (dict(inputs=("A", "B")), "differ from the cell's"),
    (dict(drawn=("S",)), "drawing order"),
    (dict(inputs=("A", "B", "S")), "differ from the cell's"),
])
def test_full_adder_refuses(arguments, match):
    print(f"dcvsl: a full adder with {arguments} is refused")
    with pytest.raises(DcvslError, match=match):
        full_adder(**arguments)


@pytest.mark.parametrize("body", ["vbn", "tied"])
def test_full_adder_builds_in_time(body):
    print(f"dcvsl: the {body} full adder builds at its layout hints in less than 10 s")
    start = time.perf_counter()
    _, drawing, _ = library.make_cell("dcvsl_fa_x1", body)
    seconds = time.perf_counter() - start
    print(f"dcvsl: {body} dcvsl_fa_x1 built in {seconds:.1f} s, {drawing.width} um wide")
    assert seconds < 10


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


LOGIC = [*library.DCVSL, *library.DCVSL_GATES]


@pytest.mark.parametrize("name", LOGIC)
def test_same_input_same_wires(name):
    print(f"dcvsl: {name} comes out the same under another string hash seed")
    here = fingerprint(name)
    code = (f"import sys; sys.path.insert(0, {str(library.__file__.rsplit('/', 2)[0])!r}); "
            f"from tests.test_dcvsl import fingerprint; print(fingerprint({name!r}))")
    other = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=120,
                           env={"PYTHONHASHSEED": "12345", "PATH": "/usr/bin:/bin"})
    assert other.returncode == 0, other.stderr
    assert other.stdout.strip() == here


@pytest.mark.parametrize("name", LOGIC)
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

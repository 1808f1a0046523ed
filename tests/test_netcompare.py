"""Block netlist comparison"""

import dataclasses
from pathlib import Path

import pytest

from icdualrail import block, netcompare
from icdualrail.netcompare import NetcompareError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netcompare"
LIBERTY = [ROOT / "lib" / "vbn" / "icdr_vbn_typ.lib", CASES / "buffers.lib"]
GENERATED = CASES / "generated.v"
CARRY = CASES / "generated_carry.v"


@pytest.fixture(scope="module")
def cells():
    return netcompare.read_cells(LIBERTY)


def compare(cells, routed, buffers=None):
    generated = CARRY if routed.startswith("routed_carry") else GENERATED
    print(f"netcompare: {generated.name} against {routed}")
    result = netcompare.compare(netcompare.read(generated), netcompare.read(CASES / routed), cells, buffers)
    for problem in result.problems:
        print(f"netcompare:   {problem}")
    return result


def test_library_classes(cells):
    print("netcompare: the Liberty gives the buffers, the physical cells and the drives that stand in for each other")
    assert netcompare.buffer_cells(cells) == {"buf_x2"}
    assert {name for name, cell in cells.items() if cell.physical} == {"bias_tap", "endcap", "fill_1", "fill_2"}
    assert cells["dcvsl_buf_x1"].same_function(cells["dcvsl_buf_x2"])
    assert not cells["dcvsl_xor2_x1"].same_function(cells["dcvsl_and2_x1"])
    assert not cells["inv_x1"].buffer() and not cells["dcvsl_buf_x1"].buffer()
    assert cells["dcvsl_fa_x1"].rails() == {"A", "A_N", "B", "B_N", "CI", "CI_N", "S", "S_N", "CO", "CO_N"}
    assert cells["buf_x2"].rails() == set() and cells["tie"].rails() == set()


def test_drive_families(cells):
    print("netcompare: every family in the table is one cell in several drives")
    for family in netcompare.DRIVE_FAMILIES:
        stems = {netcompare.DRIVE.fullmatch(name)["stem"] for name in family}
        assert len(stems) == 1 and len(family) > 1, family
        assert all(name in cells for name in family), family

    print("netcompare: dcvsl_buf_x1 and dcvsl_buf_x2 replace each other in both orders")
    assert netcompare.resize_problem(cells, "dcvsl_buf_x1", "dcvsl_buf_x2") is None
    assert netcompare.resize_problem(cells, "dcvsl_buf_x2", "dcvsl_buf_x1") is None

    print("netcompare: xor2 and and2 have the same pins but are not drives of one cell")
    assert netcompare.resize_problem(cells, "dcvsl_xor2_x1", "dcvsl_and2_x1") == "which is not another drive of it"
    assert netcompare.resize_problem(cells, "dcvsl_and2_x1", "dcvsl_xor2_x1") == "which is not another drive of it"

    # copy xor2 as a second drive, as a cell with crossed complement rails would read in the Liberty
    print("netcompare: a look-alike second drive outside the table is refused")
    crossed = dict(cells, dcvsl_xor2_x2=dataclasses.replace(cells["dcvsl_xor2_x1"], name="dcvsl_xor2_x2"))
    assert crossed["dcvsl_xor2_x1"].same_function(crossed["dcvsl_xor2_x2"])
    assert netcompare.resize_problem(crossed, "dcvsl_xor2_x1", "dcvsl_xor2_x2") == \
        "which is not in the table of drive families"

    print("netcompare: a listed drive whose function differs is refused")
    changed = dataclasses.replace(cells["dcvsl_buf_x2"], functions={"Y": "!A", "Y_N": "A"})
    assert netcompare.resize_problem(dict(cells, dcvsl_buf_x2=changed), "dcvsl_buf_x1", "dcvsl_buf_x2") == \
        "which differs in pins or function"


@pytest.mark.parametrize("routed, inserted, resized, physical", [
    ("routed.v", 0, 0, 0),
    ("routed_resized.v", 0, 1, 0),
    ("routed_assign.v", 0, 0, 0),
    ("routed_carry_in.v", 1, 0, 4),
    ("routed_carry_out.v", 1, 0, 0),
])
def test_allowed_changes_pass(cells, routed, inserted, resized, physical):
    result = compare(cells, routed)
    print(result.summary())
    assert result.passed, result.problems
    assert (result.matched, result.inserted, result.resized, result.physical) == (4, inserted, resized, physical)


# These cases passed while any buffer was allowed. A buffer on one rail of a pair skews it against its
# complement, so routed_one_rail.v and routed_buffered.v now fail, on the input pin, the input port and
# the output rail of a pair in turn.
@pytest.mark.parametrize("routed, messages", [
    ("routed_one_rail.v", ["net buffered_n[1]: 1 inserted buffer on one rail of a dual-rail pair (rebuffer3)"]),
    ("routed_buffered.v", ["net A[1]: 1 inserted buffer on one rail of a dual-rail pair (input2)",
                           "net Y: 1 inserted buffer on one rail of a dual-rail pair (output1)"]),
    ("routed_carry_rail.v", ["net carry[0]: 2 inserted buffers on one rail of a dual-rail pair "
                             "(rebuffer3, rebuffer4)"]),
    ("routed_carry_open.v", ["instance split5: inserted buf_x2 drives no input pin or output port "
                             "of the generated netlist"]),
])
def test_buffered_rails_fail(cells, routed, messages):
    result = compare(cells, routed)
    assert result.problems == messages


@pytest.mark.parametrize("routed, message", [
    ("routed_swapped.v", "instance gate pin A: driven by buffer0/Y in the generated netlist but by buffer1/Y"),
    ("routed_rails_swapped.v", "instance flag pin A: driven by buffer0/Y in the generated netlist but by buffer0/Y_N"),
    ("routed_missing.v", "instance flag: dcvsl_and2_x1 is missing"),
    ("routed_inverter.v", "instance output5: extra inv_x1 in the routed netlist is not a buffer"),
    ("routed_cloned.v", "instance flag_clone6: extra dcvsl_and2_x1"),
    ("routed_dual_buffer.v", "instance output8: extra dcvsl_buf_x1"),
    ("routed_unbuffered.v", "instance buffer0: dcvsl_buf_x1 is missing"),
    ("routed_function_changed.v", "instance gate: dcvsl_xor2_x1 became dcvsl_and2_x1, which is not another drive"),
])
def test_other_changes_fail(cells, routed, message):
    result = compare(cells, routed)
    assert not result.passed
    assert any(problem.startswith(message) for problem in result.problems), result.problems


def test_buffer_set_is_a_parameter(cells):
    print("netcompare: with no buffer cells allowed, the inserted buf_x2 cells fail")
    result = compare(cells, "routed_buffered.v", buffers=[])
    assert sum("extra buf_x2" in problem for problem in result.problems) == 2

    print("netcompare: a two-rail cell cannot be named as a buffer")
    with pytest.raises(NetcompareError, match="exactly one input and one output"):
        compare(cells, "routed_buffered.v", buffers=["dcvsl_buf_x1"])


def test_generator_netlist(cells):
    print("netcompare: a 2-bit adder from the block generator, against itself and with its A buffers resized")
    text = block.netlist(bits=2)
    generated = netcompare.parse(text, "generated")
    assert netcompare.compare(generated, netcompare.parse(text, "routed"), cells).passed
    resized = text.replace("dcvsl_buf_x2 buffer_a", "dcvsl_buf_x1 buffer_a")
    result = netcompare.compare(generated, netcompare.parse(resized, "resized"), cells)
    print(result.summary())
    assert result.passed and result.resized == 2, result.problems

    print("netcompare: two buf_x2 on the A rail of half0 and on the CO port, then with half0 on the B rail")
    routed = text.replace("half0 (.A(buffered_a[0])", "half0 (.A(net1)").replace(".CO(CO)", ".CO(net2)")
    routed = routed.replace("endmodule", "  wire net1, net2;\n  buf_x2 rebuffer1 (.A(buffered_a[0]), .Y(net1));\n"
                                         "  buf_x2 output2 (.A(net2), .Y(CO));\nendmodule")
    assert routed.count("net1") == 3 and routed.count("net2") == 3
    rails = ["net CO: 1 inserted buffer on one rail of a dual-rail pair (output2)",
             "net buffered_a[0]: 1 inserted buffer on one rail of a dual-rail pair (rebuffer1)"]
    result = netcompare.compare(generated, netcompare.parse(routed, "routed"), cells)
    print(result.summary())
    assert result.problems == rails
    assert result.inserted == 2 and result.matched == len(generated.instances)

    swapped = routed.replace("rebuffer1 (.A(buffered_a[0])", "rebuffer1 (.A(buffered_b[0])")
    result = netcompare.compare(generated, netcompare.parse(swapped, "swapped"), cells)
    assert result.problems == ["instance half0 pin A: driven by buffer_a0/Y in the generated netlist "
                               "but by buffer_b0/Y in the routed one", rails[0], rails[1]]


@pytest.mark.parametrize("routed, message", [
    ("garbled.v", r"garbled.v:6: expected , but found 'endmodule'"),
    ("no_module.v", "holds no module"),
    ("two_modules.v", "holds 2 modules"),
    ("out_of_range.v", r"out_of_range.v:4: A\[2\] is outside \[1:0\]"),
    ("absent.v", "cannot read .*absent.v: No such file"),
])
def test_bad_netlist_stops(routed, message):
    print(f"netcompare: {routed} stops the comparison")
    with pytest.raises(NetcompareError, match=message):
        netcompare.compare_files(GENERATED, CASES / routed, LIBERTY)


def test_bad_liberty_stops():
    print("netcompare: a missing Liberty and a netlist given as Liberty stop the comparison")
    with pytest.raises(NetcompareError, match="cannot read .*absent.lib"):
        netcompare.read_cells([CASES / "absent.lib"])
    with pytest.raises(NetcompareError, match="generated.v: "):
        netcompare.read_cells([GENERATED])


def run(capsys, *args):
    with capsys.disabled():
        print("netcompare: python -m icdualrail.netcompare " + " ".join(str(arg) for arg in args))
    code = netcompare.main([str(arg) for arg in args])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err.splitlines()


def test_command_line(capsys):
    libraries = [word for path in LIBERTY for word in ("--lib", path)]
    code, out, err = run(capsys, CARRY, CASES / "routed_carry_in.v", *libraries)
    assert code == 0 and not err
    assert out == ["netcompare: 4 instances matched, 0 resized, 1 buffer inserted, 4 physical cells ignored, "
                   "0 problems; PASS"]

    code, out, err = run(capsys, GENERATED, CASES / "routed_one_rail.v", *libraries)
    assert code == 1 and not err
    assert out[0].startswith("netcompare: net buffered_n[1]: ") and out[-1].endswith("1 problem; FAIL")

    code, out, err = run(capsys, GENERATED, CASES / "routed_missing.v", *libraries)
    assert code == 1 and not err
    assert len(out) == 4 and out[0].startswith("netcompare: instance flag: ") and out[-1].endswith("3 problems; FAIL")

    code, out, err = run(capsys, GENERATED, CASES / "absent.v", *libraries)
    assert code == 2 and not out and len(err) == 1 and "absent.v" in err[0]

    with pytest.raises(SystemExit) as stop:
        run(capsys, GENERATED, CASES / "routed.v")
    assert stop.value.code == 2

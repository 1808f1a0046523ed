"""Static timing script of the routed block"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest
from support import true_rail_only

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block" / "timing.tcl"
LIBERTY = ROOT / "lib" / "vbn" / "icdr_vbn_typ.lib"

NETLIST = """module chain (A, A_N, Y, Y_N);
  input A, A_N;
  output Y, Y_N;
  wire middle, middle_n;
  dcvsl_buf_x1 first (.A(A), .A_N(A_N), .Y(middle), .Y_N(middle_n));
  dcvsl_buf_x1 second (.A(middle), .A_N(middle_n), .Y(Y), .Y_N(Y_N));
endmodule
"""

SDC = """create_clock -name virtual_clock -period {period}
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]
set_input_transition 0.0966 [all_inputs]
set_load 0.008 [all_outputs]
"""

SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "chain"
*DATE "0"
*VENDOR "icdualrail"
*PROGRAM "test"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET middle 0.0005
*CONN
*I first:Y O
*I second:A I
*CAP
1 middle 0.0005
*END

*D_NET middle_n 0.0005
*CONN
*I first:Y_N O
*I second:A_N I
*CAP
1 middle_n 0.0005
*END
"""


def timing(folder, liberty=LIBERTY, through="middle_n", spef=True, period=2, **unset):
    """Run the block's timing script on a chain of two buffers and return (exit code, output)."""
    assert shutil.which("sta"), "OpenSTA (sta) must be on PATH"
    (folder / "chain.v").write_text(NETLIST)
    (folder / "chain.sdc").write_text(SDC.format(period=period))
    if spef:
        (folder / "chain.spef").write_text(SPEF)
    env = {"LIBERTY": str(liberty), "NETLIST": str(folder / "chain.v"), "SPEF": str(folder / "chain.spef"),
           "SDC": str(folder / "chain.sdc"), "DESIGN": "chain", "THROUGH": through}
    env = {name: value for name, value in env.items() if name not in unset}
    print(f"timing: sta on the chain through {through}")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder, capture_output=True,
                            text=True, env={"PATH": subprocess.os.environ["PATH"], **env}, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_path_through_complement_rail(tmp_path):
    print("timing: with arcs from both rails a path passes through the complement net")
    code, output = timing(tmp_path)
    assert code == 0, output
    assert "timing: paths pass through 1 complement nets" in output
    assert re.search(r"^Y \(output\)\s+2\.000\s+[0-9.]+\s+[0-9.]+ \(MET\)$", output, re.M), output


def test_clock_held(tmp_path):
    print("timing: the chain meets a clock 1 ps longer than its path and misses one 1 ps shorter")
    code, output = timing(tmp_path)
    slack = float(re.search(r"timing: worst slack ([0-9.-]+) ns at a clock of 2.000 ns", output).group(1))
    path = 2 - slack
    code, output = timing(tmp_path, period=round(path + 0.001, 3))
    assert code == 0 and "timing: worst slack 0.001 ns" in output, output
    code, output = timing(tmp_path, period=round(path - 0.001, 3))
    assert code == 1 and "timing: worst slack -0.001 ns" in output and "misses its clock" in output, output


def test_two_clocks_fail(tmp_path):
    print("timing: constraints with a second clock are refused")
    code, output = timing(tmp_path, period="2\ncreate_clock -name other_clock -period 3")
    assert code == 1 and "give 2 clocks, not one" in output, output


def test_true_rails_only_fails(tmp_path):
    print("timing: the Liberty without complement arcs leaves the complement net off every path")
    old = tmp_path / "true_rails.lib"
    old.write_text(true_rail_only(LIBERTY.read_text())[0])
    assert 'related_pin : "A_N"' not in old.read_text() and 'related_pin : "A"' in old.read_text()
    code, output = timing(tmp_path, liberty=old)
    assert code == 1 and "timing: no timed path passes through middle_n" in output


@pytest.mark.parametrize("case, change, message", [
    ("no SPEF", dict(spef=False), "cannot load the design"),
    ("garbled Liberty", dict(liberty="garbled"), "cannot load the design"),
    ("unknown net", dict(through="nokit_net"), "the block has no net nokit_net"),
    ("unset netlist", dict(NETLIST=True), "NETLIST is not set"),
])
def test_bad_input_fails(tmp_path, case, change, message):
    print(f"timing: {case} fails")
    if change.get("liberty") == "garbled":
        garbled = tmp_path / "garbled.lib"
        garbled.write_text(LIBERTY.read_text()[:5000])
        change = dict(liberty=garbled)
    code, output = timing(tmp_path, **change)
    assert code == 1 and message in output, output

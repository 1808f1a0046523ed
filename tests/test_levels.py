"""CPL node levels"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from icdualrail import levels
from icdualrail.char.run import OPTIONS, corner, kit_ngspice
from icdualrail.circuits import cpl
from icdualrail.levels import LevelsError
from support import extracted

ROOT = Path(__file__).resolve().parents[1]


def command(*args):
    return subprocess.run([sys.executable, "-m", "icdualrail.levels", *args], capture_output=True, text=True,
                          cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)))


def test_missing_figure():
    print("levels: a figure line that never came fails")
    keys = [("op", "000", "-"), ("3ns", "001", "000")]
    with pytest.raises(LevelsError, match="no figures for 3ns 001 000"):
        levels.read_figures("figure op 000 - 0.0 1.2\n", keys, 2, "deck")


def test_garbled_figure():
    print("levels: a figure that is no number, or a short line, fails")
    keys = [("op", "000", "-")]
    with pytest.raises(LevelsError, match="garbled"):
        levels.read_figures("figure op 000 - 0.0 1.2x\n", keys, 2, "deck")
    with pytest.raises(LevelsError, match="garbled"):
        levels.read_figures("figure op 000 - nan 1.2\n", keys, 2, "deck")
    with pytest.raises(LevelsError, match="1 figures"):
        levels.read_figures("figure op 000 - 0.0\n", keys, 2, "deck")


def test_lowest_high_either_order():
    print("levels: the lowest high and the highest low do not depend on the order of the states")
    values = [(True, 0.9), (True, 0.8), (False, 0.002), (False, 0.001)]
    assert levels.extremes(values) == (0.002, 0.8)
    assert levels.extremes(values[::-1]) == (0.002, 0.8)


def test_match_without_names():
    print("levels: inner nodes are found by their devices, with every inner net renamed")
    circuit = cpl.circuit("vbn", "weak")
    rename = {node: f"a_{number}#" for number, node in enumerate(sorted(cpl.NODES, reverse=True))}

    # swap drain and source on every other device, as an extractor may
    devices = []
    for number, (model, width, drain, gate, source, body) in enumerate(levels.circuit_devices(circuit)):
        drain, gate, source = (rename.get(net, net) for net in (drain, gate, source))
        devices.append((model, width, *((source, gate, drain) if number % 2 else (drain, gate, source)), body))
    assert levels.match_nodes(circuit, devices, list(cpl.NODES), "renamed") == rename

    # a pass device of the wrong width leaves x unmatched
    wrong = [(model, 0.6 if drain == rename["x"] and gate == "B_N" else width, drain, gate, source, body)
             for model, width, drain, gate, source, body in devices]
    with pytest.raises(LevelsError, match="node x matches 0 nets"):
        levels.match_nodes(circuit, wrong, list(cpl.NODES), "renamed")

    # a copy of x's devices on a second net makes x ambiguous
    copy = [(model, width, *("twin" if net == rename["x"] else net for net in (drain, gate, source)), body)
            for model, width, drain, gate, source, body in devices if rename["x"] in (drain, source)]
    with pytest.raises(LevelsError, match="node x matches 2 nets"):
        levels.match_nodes(circuit, devices + copy, list(cpl.NODES), "renamed")


def test_bad_body_and_missing_netlist(tmp_path):
    print("levels: an unknown body and a build without netlists each fail with one line")
    result = command("--body", "floating", "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    assert result.stderr.splitlines() == ["levels: unknown body 'floating' (known: vbn, tied)"]
    result = command("--build", str(tmp_path), "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and "no extracted netlist" in lines[0], result.stderr


def test_pass_high_against_lone_device(tmp_path):
    print("levels: DC high of x in cpl_fa_nokeeper_x1 at typ, VBN 0, against a lone pass device")
    circuit, netlist = extracted(tmp_path / "cell", "cpl_fa_nokeeper_x1")
    item = levels.Run(circuit, netlist, corner("typ", 0), tmp_path / "levels", "vbn")
    print("levels: simulating the extracted cell")
    high = item.simulate()["op"]["x"][1]

    # At DC x settles where its pass device's subthreshold current meets the leakage of three off pass
    # devices, one beside it and two through the second level, so the bench loads a lone pass device
    # with three off devices and the output inverter.
    sizes = cpl.SIZES
    kit = kit_ngspice()
    deck = [
        "* lone pass device from VDD",
        f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt",
        ".temp 25",
        OPTIONS,
        "vvdd vdd 0 1.2",
        f"xpass vdd vdd x 0 sg13_lv_nmos w={sizes.passing}u l=0.13u",
        *(f"xoff{number} x 0 0 0 sg13_lv_nmos w={sizes.passing}u l=0.13u" for number in range(3)),
        f"xinvn y x 0 0 sg13_lv_nmos w={sizes.inverter_nmos}u l=0.13u",
        f"xinvp y x vdd vdd sg13_lv_pmos w={sizes.inverter_pmos}u l=0.13u",
        ".control",
        "op",
        "echo figure bench x - $&v(x)",
        "quit",
        ".endc",
        ".end",
    ]
    folder = tmp_path / "bench"
    folder.mkdir()
    print("levels: simulating the bench")
    text = levels.run_ngspice(folder, "\n".join(deck) + "\n", "bench")
    bench = levels.read_figures(text, [("bench", "x", "-")], 1, "bench")[("bench", "x", "-")][0]
    print(f"levels: x settles at {high:.4f} V in the cell and at {bench:.4f} V on the bench")
    assert abs(high - bench) < 0.05

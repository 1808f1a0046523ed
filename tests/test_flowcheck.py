"""Routed block flow checks"""

import shutil
from pathlib import Path

import pytest

from icdualrail import flowcheck
from icdualrail.flowcheck import FlowcheckError

CASES = Path(__file__).resolve().parent / "cases" / "flowcheck"
DESIGN = "icdr_adder"
PERIOD = 20.0

LOGS = {"2_1_floorplan.log": "floorplan.log", "3_4_place_resized.log": "place_resized.log",
        "4_1_cts.log": "cts.log", "5_1_grt.log": "size_up.log"}


def run_folder(tmp_path, report="report.json", sdc="final.sdc", **logs):
    """Return a run folder built from case files, a step's log given by its stage (grt="clone.log") or None."""
    logs_folder = tmp_path / "logs" / "ihp-sg13g2" / DESIGN / "base"
    results_folder = tmp_path / "results" / "ihp-sg13g2" / DESIGN / "base"
    logs_folder.mkdir(parents=True)
    results_folder.mkdir(parents=True)

    # copy the chosen cases into place
    chosen = dict(LOGS)
    for stage, case in logs.items():
        name = next(name for name in LOGS if name[4:].startswith(stage))
        chosen[name] = case
    files = [(logs_folder / name, case) for name, case in chosen.items()]
    files += [(logs_folder / "6_report.json", report), (results_folder / "6_final.sdc", sdc)]
    for target, case in files:
        if case is not None:
            shutil.copy(CASES / case, target)
    return tmp_path


def check(folder, period=PERIOD):
    result = flowcheck.check(folder, DESIGN, period)
    for line in result.notes + result.problems:
        print(f"flowcheck:   {line}")
    return result


def test_finished_run_passes(tmp_path):
    print("flowcheck: a run with only SizeUpMove, positive slack and the stated clock passes")
    result = check(run_folder(tmp_path))
    assert result.passed, result.problems
    assert result.notes == ["flowcheck: worst setup slack 14.2702 ns", "flowcheck: clock period 20 ns, stated 20 ns"]


@pytest.mark.parametrize("stage, case", [
    ("grt", "counts_zero.log"),
    ("grt", "no_violations.log"),
    ("place_resized", None),
])
def test_repair_logs_pass(tmp_path, stage, case):
    print(f"flowcheck: {case or 'no log'} as the {stage} log passes")
    result = check(run_folder(tmp_path, **{stage: case}))
    assert result.passed, result.problems


@pytest.mark.parametrize("stage, case, message", [
    ("grt", "swap_pins.log", '5_1_grt.log:2: SwapPinsMove in "Repair move sequence: SizeUpMove SwapPinsMove"'),
    ("grt", "swap_count.log", '5_1_grt.log: 1 pins swapped ("Swapped pins on 1 instances")'),
    ("cts", "unbuffer.log", '4_1_cts.log:2: UnbufferMove in "Repair move sequence: UnbufferMove SizeUpMove"'),
    ("floorplan", "clone.log", "2_1_floorplan.log:2: CloneMove in "),
    ("place_resized", "unparsed.log", "3_4_place_resized.log: repair_timing ran but its move sequence was not found"),
    ("cts", "hook_skipped.log", "4_1_cts.log: repair_timing ran but its move sequence was not found"),
    ("grt", "truncated.log", '5_1_grt.log: the step did not finish (no "Elapsed time:" line)'),
    ("floorplan", None, "2_1_floorplan.log: missing from "),
    ("cts", None, "4_1_cts.log: missing from "),
    ("grt", None, "5_1_grt.log: missing from "),
])
def test_repair_logs_fail(tmp_path, stage, case, message):
    print(f"flowcheck: {case or 'no log'} as the {stage} log fails")
    result = check(run_folder(tmp_path, **{stage: case}))
    assert not result.passed
    assert result.problems[0].startswith(message), result.problems


def test_removed_and_cloned_counts_fail(tmp_path):
    print("flowcheck: the removed buffers and the cloned instances are counted as well as the moves")
    result = check(run_folder(tmp_path, grt="unbuffer.log", cts="clone.log"))
    assert result.problems[1] == '4_1_cts.log: 1 instances cloned ("Cloned 1 instances")'
    assert result.problems[3] == '5_1_grt.log: 9 buffers removed ("RSZ-0059] Removed 9 buffers")'


@pytest.mark.parametrize("report, message", [
    ("slack_zero.json", None),
    ("slack_negative.json", "6_report.json: worst setup slack -0.001 ns is negative"),
    ("slack_missing.json", "6_report.json: no finish__timing__setup__ws"),
    ("slack_text.json", "6_report.json: finish__timing__setup__ws is 'N/A', not a number"),
    (None, "6_report.json: missing from "),
])
def test_slack(tmp_path, report, message):
    print(f"flowcheck: the final report {report or 'missing'}")
    result = check(run_folder(tmp_path, report=report))
    if message is None:
        assert result.passed, result.problems
    else:
        assert len(result.problems) == 1 and result.problems[0].startswith(message), result.problems


@pytest.mark.parametrize("sdc, period, message", [
    ("final.sdc", 20.0000005, None),
    ("final.sdc", 19.9999995, None),
    ("final.sdc", 20.000002, "6_final.sdc: clock period 20 ns is not the stated 20.000002 ns"),
    ("final.sdc", 19.999998, "6_final.sdc: clock period 20 ns is not the stated 19.999998 ns"),
    ("final.sdc", 10, "6_final.sdc: clock period 20 ns is not the stated 10 ns"),
    ("no_clock.sdc", PERIOD, "6_final.sdc: no create_clock"),
    ("no_period.sdc", PERIOD, '6_final.sdc: no period in "create_clock -name virtual_clock"'),
    (None, PERIOD, "6_final.sdc: missing from "),
])
def test_clock_period(tmp_path, sdc, period, message):
    print(f"flowcheck: {sdc or 'no constraints'} against a stated {period} ns")
    result = check(run_folder(tmp_path, sdc=sdc), period)
    if message is None:
        assert result.passed, result.problems
    else:
        assert len(result.problems) == 1 and result.problems[0].startswith(message), result.problems


def test_unreadable_input_stops(tmp_path):
    print("flowcheck: a garbled report and a missing run folder stop the check")
    with pytest.raises(FlowcheckError, match="6_report.json: Expecting"):
        flowcheck.check(run_folder(tmp_path, report="garbled.json"), DESIGN, PERIOD)
    with pytest.raises(FlowcheckError, match="absent is not a folder"):
        flowcheck.check(tmp_path / "absent", DESIGN, PERIOD)


def run(capsys, *args):
    with capsys.disabled():
        print("flowcheck: python -m icdualrail.flowcheck " + " ".join(str(arg) for arg in args))
    code = flowcheck.main([str(arg) for arg in args])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err.splitlines()


def test_command_line(tmp_path, capsys):
    good = run_folder(tmp_path / "good")
    code, out, err = run(capsys, good, "--design", DESIGN, "--period", "20")
    assert code == 0 and not err
    assert out[-1] == "flowcheck: 0 problems; PASS"

    code, out, err = run(capsys, run_folder(tmp_path / "swap", grt="swap_pins.log"),
                         "--design", DESIGN, "--period", "20")
    assert code == 1 and not err
    assert out[-2].startswith("flowcheck: 5_1_grt.log: 1 pins swapped") and out[-1] == "flowcheck: 2 problems; FAIL"

    code, out, err = run(capsys, run_folder(tmp_path / "garbled", report="garbled.json"),
                         "--design", DESIGN, "--period", "20")
    assert code == 2 and not out and len(err) == 1 and "garbled" in err[0]

    code, out, err = run(capsys, tmp_path / "absent", "--design", DESIGN, "--period", "20")
    assert code == 2 and not out and len(err) == 1

    for period in ("0", "-1", "fast"):
        with pytest.raises(SystemExit) as stop:
            run(capsys, good, "--design", DESIGN, "--period", period)
        assert stop.value.code == 2

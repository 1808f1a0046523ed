"""Routed block flow checks"""

import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from icdualrail import block
from icdualrail.commandline import Parser

PLATFORM = "ihp-sg13g2"
VARIANT = "base"

# logs of the steps that can run repair_timing, and whether the step must have run
REPAIR_LOGS = [("2_1_floorplan.log", True), ("3_4_place_resized.log", False),
               ("4_1_cts.log", True), ("5_1_grt.log", True)]

# OpenROAD sees A and B of a dual-rail cell as swappable one rail at a time, and a clone or a removed
# buffer splits or joins one rail of a pair. The flow sets SKIP_PIN_SWAP, SKIP_GATE_CLONING and
# SKIP_BUFFER_REMOVAL, so none of these moves may appear in a repair.
FORBIDDEN_MOVES = ("SwapPinsMove", "UnbufferMove", "CloneMove")

SEQUENCE = re.compile(r"Repair move sequence:(.*)")
COUNTS = [(re.compile(r"Swapped pins on (\d+) instances"), "pins swapped"),
          (re.compile(r"Cloned (\d+) instances"), "instances cloned"),
          (re.compile(r"RSZ-0059\] Removed (\d+) buffers"), "buffers removed")]

# lines that show a log without a move sequence had nothing to repair
REPAIR_COMMAND = re.compile(r"^repair_timing(\s|$)", re.M)
NOTHING_TO_REPAIR = ("No setup violations found",)

# last line that the flow writes to a step's log, so that a cut log is not read as a clean one
FINISHED = "Elapsed time:"

SLACK_KEY = "finish__timing__setup__ws"
PERIOD_TOLERANCE = 1e-6


class FlowcheckError(Exception):
    """A run folder or file that cannot be read."""


@dataclass
class Result:
    problems: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def summary(self):
        number = len(self.problems)
        return f"flowcheck: {number} problem{'' if number == 1 else 's'}; {'PASS' if self.passed else 'FAIL'}"


def folders(block, design):
    """Return the logs and results folders of a design in a run folder."""
    block = Path(block)
    if not block.is_dir():
        raise FlowcheckError(f"{block} is not a folder")
    return (block / "logs" / PLATFORM / design / VARIANT, block / "results" / PLATFORM / design / VARIANT)


def read_text(path):
    """Return the text of a file, or None when it does not exist."""
    try:
        return path.read_text()
    except FileNotFoundError:
        return None
    except OSError as error:
        raise FlowcheckError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FlowcheckError(f"{path} is not text") from None


# repair moves

def check_log(name, text):
    """Return the problems of one step's log."""
    problems = []
    sequences = [(number, match) for number, line in enumerate(text.splitlines(), 1)
                 if (match := SEQUENCE.search(line))]

    # moves named in each sequence
    for number, match in sequences:
        moves = match.group(1).split()
        named = [move for move in FORBIDDEN_MOVES if move in moves]
        if named:
            problems.append(f"{name}:{number}: {', '.join(named)} in \"{match.group(0).strip()}\"")

    # counts that a skipped move leaves at zero
    for pattern, what in COUNTS:
        for match in pattern.finditer(text):
            if int(match.group(1)) > 0:
                problems.append(f"{name}: {match.group(1)} {what} (\"{match.group(0)}\")")

    if FINISHED not in text:
        problems.append(f"{name}: the step did not finish (no \"{FINISHED}\" line)")

    # a repair run must show its sequence unless it had nothing to do
    if not sequences and REPAIR_COMMAND.search(text) and not any(line in text for line in NOTHING_TO_REPAIR):
        problems.append(f"{name}: repair_timing ran but its move sequence was not found")
    return problems


def check_repairs(logs, result):
    for name, required in REPAIR_LOGS:
        text = read_text(logs / name)
        if text is None:
            if required:
                result.problems.append(f"{name}: missing from {logs}")
            continue
        result.problems += check_log(name, text)


# clock

def check_clock(logs, results, period, result):
    report = logs / "6_report.json"
    text = read_text(report)
    if text is None:
        result.problems.append(f"6_report.json: missing from {logs}")
    else:
        try:
            metrics = json.loads(text)
        except json.JSONDecodeError as error:
            raise FlowcheckError(f"{report}: {error}") from None
        slack = metrics.get(SLACK_KEY) if isinstance(metrics, dict) else None
        if slack is None:
            result.problems.append(f"6_report.json: no {SLACK_KEY}")
        elif isinstance(slack, bool) or not isinstance(slack, (int, float)) or not math.isfinite(slack):
            result.problems.append(f"6_report.json: {SLACK_KEY} is {slack!r}, not a number")
        else:
            result.notes.append(f"flowcheck: worst setup slack {slack:g} ns")
            if slack < 0:
                result.problems.append(f"6_report.json: worst setup slack {slack:g} ns is negative")

    # every clock of the final constraints at the stated period
    constraints = results / "6_final.sdc"
    text = read_text(constraints)
    if text is None:
        result.problems.append(f"6_final.sdc: missing from {results}")
        return
    clocks = re.findall(r"^\s*create_clock\b(.*)$", text, re.M)
    if not clocks:
        result.problems.append("6_final.sdc: no create_clock")
    for clock in clocks:
        match = re.search(r"-period\s+(\S+)", clock)
        try:
            found = float(match.group(1)) if match else None
        except ValueError:
            found = None
        if found is None or not math.isfinite(found):
            result.problems.append(f"6_final.sdc: no period in \"create_clock{clock.rstrip()}\"")
            continue
        result.notes.append(f"flowcheck: clock period {found:.9g} ns, stated {period:.9g} ns")
        if abs(found - period) > PERIOD_TOLERANCE:
            result.problems.append(f"6_final.sdc: clock period {found:.9g} ns is not the stated {period:.9g} ns")


def check(block, design, period):
    """Check the repair moves and the clock of a finished run folder."""
    result = Result()
    logs, results = folders(block, design)
    check_repairs(logs, result)
    check_clock(logs, results, period, result)
    return result


# command line

def positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(text)
    return value


def main(argv=None):
    parser = Parser(prefix="flowcheck", prog="python -m icdualrail.flowcheck",
                    description="Check the repair moves and the clock of a finished block run.")
    parser.add_argument("block", help="run folder of the block (its WORK_HOME)")
    parser.add_argument("--design", default=block.DESIGN, help="design name (default: %(default)s)")
    parser.add_argument("--period", default=block.PERIOD, type=positive,
                        help="stated clock period in ns (default: the block's, %(default)s)")
    args = parser.parse_args(argv)

    try:
        result = check(args.block, args.design, args.period)
    except FlowcheckError as error:
        print(f"flowcheck: {error}", file=sys.stderr)
        return 2
    for line in result.notes:
        print(line)
    for problem in result.problems:
        print(f"flowcheck: {problem}")
    print(result.summary())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())

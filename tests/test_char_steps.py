"""Time steps of the characteriser"""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from icdualrail.char import run
from icdualrail.char.run import LOADS, SLEWS
from support import extracted

# a delay or slew may move by 1 %, or by 0.5 ps when it is under 50 ps; an energy or capacitance by 1 %
SHARE = 0.01
SMALL_NS = 0.05
SMALL_MOVE_NS = 0.0005

# grid points (slew index, load index): the four corners of the grid, its middle, the capacitance
# point, the slowest ramp that is stepped in windows, and two points whose edge times do not fit in
# six digits
LAST_SLEW, LAST_LOAD = len(SLEWS) - 1, len(LOADS) - 1
MIDDLE, WINDOWED = SLEWS.index(0.3294), SLEWS.index(1.263)
POINTS = [(0, 0), (0, LAST_LOAD), (LAST_SLEW, 0), (LAST_SLEW, LAST_LOAD), (MIDDLE, 3), run.CAPACITANCE_POINT,
          (WINDOWED, 6), (0, 5), (WINDOWED, 0)]

# (cell, corner, VBN, case): each cell at both corners, and the carry's B pair with A low and C high
# at slow with reverse bias, whose stacked tree is the slowest to flip its outputs
CASES = [
    ("dcvsl_maj3_x1", "typ", 0.0, 0),
    ("dcvsl_maj3_x1", "slow", 0.0, 4),
    ("dcvsl_maj3_x1", "slow", -0.4, 2),
    ("dcvsl_xor2_x1", "typ", 0.0, 0),
    ("dcvsl_xor2_x1", "slow", 0.0, 3),
]


@dataclass
class Difference:
    """One figure with both steppings; share is its move over its bound, infinite when missing or garbled."""

    name: str
    reference: object
    new: object
    share: float

    @property
    def passes(self):
        return self.share <= 1 + 1e-9


def figures(records, vdd):
    """Return {name: (value, kind)} of every delay, slew, energy and pin capacitance in some runs' records."""
    found = {}
    for (index, slew_index, load_index), edges in records.items():
        for record in edges:
            where = f"case {index}, {SLEWS[slew_index]} ns, {LOADS[load_index]} pF, {record['input']} {record['edge']}"
            for output, (sense, delay, slew) in record["outputs"].items():
                found[f"{where}, {output} {sense} delay"] = (delay, "time")
                found[f"{where}, {output} {sense} slew"] = (slew, "time")
            found[f"{where}, energy"] = (record["energy"], "other")
            if (slew_index, load_index) == run.CAPACITANCE_POINT:
                for rail, charge in record["charge"].items():
                    found[f"{where}, {rail} capacitance"] = (abs(charge) / vdd * 1e12, "other")
    return found


def bound(value, kind):
    limit = SHARE * abs(value)
    if kind == "time" and abs(value) < SMALL_NS:
        limit = max(limit, SMALL_MOVE_NS)
    return limit


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def show(value):
    return f"{value:.6g}" if number(value) else repr(value)


def differences(reference, new, vdd):
    """Return every figure of two sets of records with its move, the worst first."""
    before, after = figures(reference, vdd), figures(new, vdd)
    if not before:
        return [Difference("no figure to compare", None, None, math.inf)]
    found = []
    for name in sorted(set(before) | set(after)):
        if name not in before or name not in after:
            found.append(Difference(name, before.get(name, (None,))[0], after.get(name, (None,))[0], math.inf))
            continue
        (value, kind), (other, _) = before[name], after[name]
        if not (number(value) and number(other)):
            found.append(Difference(name, value, other, math.inf))
            continue
        move, limit = abs(other - value), bound(value, kind)
        share = move / limit if limit > 0 else (0.0 if move == 0 else math.inf)
        found.append(Difference(name, value, other, share))
    return sorted(found, key=lambda item: -item.share)


# the windows against the reference stepping

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    return {name: extracted(folder / name, name) for name in sorted({case[0] for case in CASES})}


def test_window_steps_keep_every_figure(netlists, tmp_path):
    print(f"steps: {len(CASES)} cases at {len(POINTS)} grid points, reference steps against windows")
    jobs = []
    for cell, corner, vbn, index in CASES:
        circuit, netlist = netlists[cell]
        for name, steps in (("reference", run.REFERENCE_STEPS), ("windows", run.STEPS)):
            folder = tmp_path / f"{cell}_{corner}_{vbn:g}" / name
            jobs.append(((cell, corner, vbn, index, name), run.Job(circuit, netlist, run.corner(corner, vbn), folder, steps)))

    # compare the leakage decks, which take no time steps
    for (_, reference), (_, windows) in zip(jobs[::2], jobs[1::2]):
        states = reference.states()
        assert reference.leakage_deck(states) == windows.leakage_deck(states)

    def simulate(item):
        key, job = item
        print(f"steps: {' '.join(str(part) for part in key)}")
        return key, job.simulate(key[3], POINTS)

    with ThreadPoolExecutor(max_workers=min(3, os.cpu_count() or 1)) as pool:
        results = dict(pool.map(simulate, jobs))

    worst = []
    for (cell, corner, vbn, index, _), job in jobs[::2]:
        found = differences(results[(cell, corner, vbn, index, "reference")],
                            results[(cell, corner, vbn, index, "windows")], job.corner.vdd)
        top = found[0]
        print(f"steps: {cell} at {corner}, VBN {vbn:g} V, {job.cases[index][0]} pair: {len(found)} figures, worst "
              f"{top.share:.2f} of its bound ({top.name}: {show(top.reference)} to {show(top.new)})")
        worst += [item for item in found if not item.passes] or [top]
    worst.sort(key=lambda item: -item.share)
    print(f"steps: worst move {worst[0].share:.2f} of its bound")
    failing = [item for item in worst if not item.passes]
    assert not failing, "figures moved beyond the bound: " + "; ".join(
        f"{item.name}: {show(item.reference)} to {show(item.new)}" for item in failing[:5])


# the comparison itself, on made-up records

def made_up(delay=0.2, slew=0.03, energy=0.05, charge=1.2e-15, sense="rise", outputs=True):
    record = {"input": "A", "edge": "rise", "outputs": {"Y": (sense, delay, slew)} if outputs else {},
              "energy": energy, "charge": {"A": charge, "A_N": -charge}}
    return {(0, *run.CAPACITANCE_POINT): [record]}


@pytest.mark.parametrize("change, passes", [
    (dict(delay=0.2 * 1.01), True),
    (dict(delay=0.2 * 1.0101), False),
    (dict(delay=0.2 * 0.9899), False),
    (dict(slew=0.0305), True),
    (dict(slew=0.02949), False),
    (dict(energy=0.05 * 0.99), True),
    (dict(energy=0.05 * 1.0101), False),
    (dict(charge=1.2e-15 * 1.01), True),
    (dict(charge=1.2e-15 * 1.0101), False),
])
def test_bound(change, passes):
    print(f"steps: {change} against the made-up figures {'passes' if passes else 'fails'}")
    worst = differences(made_up(), made_up(**change), 1.2)[0]
    print(f"steps: worst {worst.share:.4f} of its bound ({worst.name})")
    assert worst.passes == passes


@pytest.mark.parametrize("new, message", [
    (made_up(outputs=False), "Y rise delay"),
    (made_up(sense="fall"), "Y fall delay"),
    (made_up(energy=float("nan")), "energy"),
    (made_up(delay="0.2x"), "Y rise delay"),
    (made_up(delay=None), "Y rise delay"),
    ({}, "Y rise delay"),
])
def test_missing_or_garbled_figure(new, message):
    print(f"steps: a missing or garbled figure fails ({message})")
    failing = [item for item in differences(made_up(), new, 1.2) if not item.passes]
    assert any(message in item.name for item in failing)


def test_no_figure_fails():
    print("steps: two empty sets of records do not pass")
    assert not differences({}, {}, 1.2)[0].passes

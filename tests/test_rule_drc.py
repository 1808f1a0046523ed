"""Rule table against the kit's DRC run"""

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import defaultdict
from pathlib import Path

import gdstk
import pytest

from icdualrail.devices import Primitives
from icdualrail.drawing import Drawing
from icdualrail.rules import RuleTable
from rules import structures

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rules" / "structures.py"
PENDING = ROOT / "signoff" / "pending"
MISS = "miss:rule_drc:"
DRC_SUBDIR = "ihp-sg13g2/libs.tech/klayout/tech/drc"

# Stop a run that takes this long, since one run of this GDS takes about 30 s.
DRC_TIMEOUT = 200

POINT = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE]-?\d+)?),(-?\d+(?:\.\d*)?(?:[eE]-?\d+)?)")


def drc_dir():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / DRC_SUBDIR
    assert (path / "run_drc.py").is_file(), f"no run_drc.py of IHP SG13G2 under {path}"
    return path


def python_with_klayout():
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    assert python, "neither PYTHON_EXE nor python3 is available for run_drc.py"
    return python


def run_drc(gds, run_dir, log):
    """Run the kit's DRC on a GDS once and return the merged report."""
    # Run both decks in one process and two threads at most; --mp=2 starts
    # one KLayout per table and takes about four times as long.
    command = [
        python_with_klayout(), str(drc_dir() / "run_drc.py"),
        f"--path={gds}", f"--run_dir={run_dir}", f"--topcell={structures.TOP}",
        "--mp=1", "--density_thr=2", "--no_density",
    ]
    run_dir.mkdir()
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=run_dir.parent,
                                    timeout=DRC_TIMEOUT)
        except subprocess.TimeoutExpired:
            pytest.fail(f"run_drc.py did not finish within {DRC_TIMEOUT} s, see {log}")

    # Judge the run by its report, since run_drc.py exits with 1 on violations and on a crash alike.
    tail = "".join(log.read_text().splitlines(keepends=True)[-15:])
    report = run_dir / f"{gds.stem}_{structures.TOP}_full.lyrdb"
    assert result.returncode in (0, 1), f"run_drc.py exited with {result.returncode}:\n{tail}"
    assert report.is_file(), f"run_drc.py wrote no merged report {report.name}:\n{tail}"
    return report


def category_names(element, prefix=""):
    names = set()
    for category in element.findall("category"):
        name = prefix + category.findtext("name")
        names.add(name)
        sub = category.find("categories")
        if sub is not None:
            names |= category_names(sub, name + ".")
    return names


def read_report(report):
    """Return the category names and the markers (rule, text, extent) of a report."""
    root = ET.parse(report).getroot()
    categories = root.find("categories")
    items = root.find("items")
    assert categories is not None and items is not None, f"{report.name} has no categories or items"

    markers = []
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        texts = [value.text or "" for value in item.iter("value")]
        points = [(float(x), float(y)) for text in texts for x, y in POINT.findall(text)]
        assert rule, f"marker without a category in {report.name}"
        assert cell == structures.TOP, f"{rule} marker in cell {cell!r}, not in {structures.TOP}"
        assert points, f"{rule} marker has no readable geometry: {texts}"
        xs, ys = zip(*points)
        markers.append((rule, texts[0], (min(xs), min(ys), max(xs), max(ys))))
    return category_names(categories), markers


def place_of(extent, placed):
    """Return the name of the structure that holds a marker, or 'nowhere'."""
    tolerance = 0.001
    for structure in placed:
        x0, y0, x1, y1 = structure.bounds()
        if (extent[0] >= x0 - tolerance and extent[1] >= y0 - tolerance
                and extent[2] <= x1 + tolerance and extent[3] <= y1 + tolerance):
            return structure.name
    return "nowhere"


def listed_misses():
    """Return the rules whose structure problems are listed misses in the pending list."""
    rows = [line.split(None, 1) for line in PENDING.read_text().splitlines() if line.startswith(MISS)]
    for row in rows:
        assert len(row) == 2 and row[1].strip(), f"pending row {row[0]} has no reason"
    return {row[0][len(MISS):] for row in rows}


def primitives_sample():
    """Return a structure drawn by the generator's primitives, which must come out clean."""
    primitives = Primitives()
    drawing = Drawing("primitives", 12, 8)

    # three-finger NMOS with gate contacts above and a substrate tie beside it
    gates, columns, right = primitives.fingers(drawing, 1.0, 1.0, 1.8, 3, 0.8, 2.6)
    # pads get a Metal1 stub each, as a wire would join them in a cell
    for number, x in enumerate(gates):
        primitives.gate_contact(drawing, x, 2.6, f"G{number}")
        drawing.rect("Metal1", x - 0.08, 2.6, x + 0.08, 3.2, net=f"G{number}")
    for number, x in enumerate(columns):
        primitives.m1_over_column(drawing, x, [1.15, 1.49], f"N{number}")
    contacts = primitives.tap(drawing, "ptap", right + 0.5, 1.0, right + 0.8, 1.0 + primitives.tap_length("ptap", 0.3))
    primitives.m1_over_column(drawing, contacts[0][0], [y for _, y in contacts], "VSS", reach_low=0.4)

    # two-finger PMOS in an NWell with its pSD, gate contacts below and an ntap above
    drawing.rect("NWell", 4.2, 3.8, 8.2, 6.6)
    gates, columns, right = primitives.fingers(drawing, 5.0, 4.4, 5.4, 2, 3.6, 5.6)
    drawing.rect("pSD", 4.8, 4.1, right + 0.3, 5.7)
    for number, x in enumerate(gates):
        primitives.gate_contact(drawing, x, 3.5, f"P{number}")
        drawing.rect("Metal1", x - 0.08, 2.9, x + 0.08, 3.5, net=f"P{number}")
    for number, x in enumerate(columns):
        primitives.m1_over_column(drawing, x, [4.55, 5.25], f"D{number}")
    primitives.tap(drawing, "ntap", 5.0, 6.0, 7.0, 6.3)
    drawing.rect("Metal1", 5.0, 6.05, 7.0, 6.25, net="VDD")

    # via stacks from Metal1 and from Metal2 up to Metal3
    primitives.via_stack(drawing, 9.0, 2.0, "A", bottom="Metal1")
    primitives.via_stack(drawing, 11.0, 2.0, "B", bottom="Metal2")

    sample = structures.Structure("primitives", False)
    for layer, boxes in drawing.shapes.items():
        for box, _ in boxes:
            sample.box(layer, *box)
    return sample


def test_layers_match_deck():
    text = (drc_dir() / "rule_decks" / "layers_def.drc").read_text()
    deck = {name: (int(layer), int(datatype))
            for name, layer, datatype in re.findall(r"^(\w+)_drw = get_polygons\((\d+), (\d+)\)", text, re.M)}
    for layer, numbers in structures.LAYERS.items():
        print(f"drc: {layer} is {numbers[0]}/{numbers[1]}, the deck reads {deck.get(layer.lower())}")
        assert deck.get(layer.lower()) == numbers


def test_structure_script(tmp_path):
    gds = tmp_path / "structures.gds"
    print(f"drc: running structures.py {gds.name}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds)], capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 0
    library = gdstk.read_gds(str(gds))
    assert [cell.name for cell in library.top_level()] == [structures.TOP]

    # reject a garbled table
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("grid = [\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "other.gds"), "--table", str(garbled)],
                            capture_output=True, text=True, timeout=120)
    print(result.stderr, end="")
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "other.gds").exists()


def test_every_rule_fires_one_step_past_its_value(tmp_path):
    table = RuleTable()
    placed = structures.build(table)
    sample = primitives_sample()
    top = max(structure.bounds()[3] for structure in placed)
    sample.offset = (0, round(top * 1000) + structures.GAP - sample.extent()[1])
    placed.append(sample)
    gds = tmp_path / "rules.gds"
    structures.write_gds(placed, gds)
    print(f"drc: drew {len(placed)} structures for {len(table.values)} rules into {gds.name}")

    # run
    print(f"drc: running run_drc.py on {len(placed)} structures")
    start = time.monotonic()
    report = run_drc(gds, tmp_path / "drc", tmp_path / "drc.log")
    print(f"drc: run_drc.py took {time.monotonic() - start:.1f} s")

    # sort the markers by structure
    categories, markers = read_report(report)
    print(f"drc: {len(markers)} markers in {report.name}")
    found = defaultdict(list)
    for rule, text, extent in markers:
        found[rule].append((place_of(extent, placed), text))
    by_place = defaultdict(list)
    for rule, hits in found.items():
        for place, text in hits:
            by_place[place].append((rule, text))

    # judge every rule
    problems = []
    for name in table.values:
        at, past = f"{name} at", f"{name} past"
        own = []
        if name not in categories:
            own.append(f"{name}: the report has no {name} category, so the deck did not check it")
        if not any(place == past for place, _ in found[name]):
            own.append(f"{name}: not reported at its structure one step past {table[name]}")
        for place, text in found[name]:
            if place != past:
                own.append(f"{name}: also reported at {place}: {text}")
        for rule, text in by_place[at]:
            if rule != name:
                own.append(f"{name}: structure at the value shows {rule}: {text}")
        others = sorted({rule for rule, _ in by_place[past] if rule != name and rule not in table.values})
        note = f" (past structure also shows {', '.join(others)}, not in the table)" if others else ""
        print(f"drc: {name} {'FAIL' if own else 'ok'}{note}")
        for line in own:
            print(f"drc:   {line}")
        problems += own

    # the primitives must come out clean
    for rule, text in by_place[sample.name]:
        problems.append(f"primitives: {rule} in the sample drawn by icdualrail/devices.py: {text}")
        print(f"drc: {problems[-1]}")

    # flag markers outside every structure
    for rule, text in by_place["nowhere"]:
        problems.append(f"{rule}: reported outside every structure: {text}")
        print(f"drc: {problems[-1]}")

    # keep listed misses out of the verdict, and refuse a listed miss that no longer fails
    misses = listed_misses()
    failing = {problem.split(":", 1)[0] for problem in problems}
    for rule in sorted(misses):
        print(f"drc: {rule} is a listed miss ({'still failing' if rule in failing else 'no longer failing'})")
    stale = sorted(misses - failing)
    problems = [problem for problem in problems if problem.split(":", 1)[0] not in misses]
    problems += [f"{rule}: listed as a miss in signoff/pending but passes; drop the row" for rule in stale]
    assert not problems, f"{len(problems)} rule problems:\n" + "\n".join(problems)

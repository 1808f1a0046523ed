"""Library characterisation"""

import os
import subprocess
from pathlib import Path

from icdualrail import buildconfig
from icdualrail.char.run import CharError, characterise_all, label
from icdualrail.char.views import read_cell
from icdualrail.library import REVERSE_BIAS_OUT


def extract(config, names, folder, log_folder):
    """Write the extracted netlists of the named cells with signoff into folder, and return their paths."""
    command = ["signoff", "extract", str(config), *names, "--to", str(folder), "--out", str(log_folder)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise CharError(f"signoff extract could not start: {error.strerror}") from None
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines() or ["no output"]
        failed = [line for line in lines if line.startswith(("FAIL", "ERROR"))]
        raise CharError(f"signoff extract failed: {(failed or lines)[-1]}")
    paths = {name: Path(folder) / f"{name}.spice" for name in names}
    missing = [name for name, path in paths.items() if not path.is_file()]
    if missing:
        raise CharError(f"signoff extract wrote no netlist of {missing[0]} in {folder}")
    return paths


def characterise_library(build, body, corners, cells=None, jobs=None, log=print):
    """Return {corner: model.Cell figures of the named cells of a build, or of all}, with all runs spread over the cores.

    Every corner is a characterisation corner with its body bias (run.corner). Each cell is
    extracted once from the build's own layout, through the configuration that the build writes
    for its cells, into BUILD/BODY/extracted. The cells of REVERSE_BIAS_OUT are left out of every
    corner with a body bias.
    """
    try:
        found = buildconfig.found_cells(build, body)
        names = found if cells is None else [name for name in found if name in cells]
        if not names:
            raise CharError(f"none of the cells asked for is built in {Path(build) / body / 'gds'}")
        config = buildconfig.write(build, body, names, [], routed=False, name="extract.toml")
    except buildconfig.ConfigError as error:
        raise CharError(str(error)) from None

    # extract once, then simulate every cell at every corner in one pool
    log(f"lib: extracting {len(names)} cells of {Path(build) / body} with signoff")
    folder = Path(build) / body
    netlists = extract(config, names, folder / "extracted", folder / "extract")
    views = {name: read_cell(build, body, name) for name in names}
    pairs = [(corner, name) for corner in corners for name in names
             if corner.vbn == 0 or name not in REVERSE_BIAS_OUT]
    items = [(views[name][0], netlists[name], corner, Path(build) / "char" / body / label(corner) / name, views[name][1])
             for corner, name in pairs]
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    log(f"lib: {len(items)} cells and corners on {jobs} workers")
    results = characterise_all(items, jobs, log)

    # gather each corner's cells in build order
    found = {label(corner): [] for corner in corners}
    for (corner, _), result in zip(pairs, results):
        found[label(corner)].append(result)
    return found

"""Library characterisation"""

import os
import subprocess
import tomllib
from pathlib import Path

from icdualrail.char.run import CharError, characterise_all, label
from icdualrail.char.views import read_cell


def configured_cells(config):
    """Return the cells that a signoff configuration lists."""
    try:
        data = tomllib.loads(Path(config).read_text())
        return list(data["library"]["cells"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CharError(f"cannot read the cell list of {config}: {error}") from None


def extract(config, names):
    """Write the extracted netlists with signoff, which the characteriser must simulate."""
    try:
        result = subprocess.run(["signoff", "extract", str(config), *names], capture_output=True, text=True)
    except OSError as error:
        raise CharError(f"signoff extract could not start: {error.strerror}") from None
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines() or ["no output"]
        raise CharError(f"signoff extract failed: {lines[-1]}")
    return {name: Path("build") / "extracted" / f"{name}.spice" for name in names}


def characterise_library(build, body, corners, config, jobs=None, log=print):
    """Return {corner: model.Cell figures of every cell in the build}, with all runs spread over the cores.

    Every corner is a characterisation corner with its body bias (run.corner), and each cell's
    netlist is extracted once for all of them.
    """
    folder = Path(build) / body / "gds"
    names = sorted(path.stem for path in folder.glob("*.gds")) if folder.is_dir() else []
    if not names:
        raise CharError(f"no built cell in {folder}")
    listed = configured_cells(config)
    unknown = [name for name in names if name not in listed]
    if unknown:
        raise CharError(f"cell {unknown[0]} is not in {config}, so signoff cannot extract it")

    # extract once, then simulate every cell at every corner in one pool
    log(f"lib: extracting {len(names)} cells with signoff")
    netlists = extract(config, names)
    views = {name: read_cell(build, body, name) for name in names}
    items = [(views[name][0], netlists[name], corner, Path(build) / "char" / label(corner) / name, views[name][1])
             for corner in corners for name in names]
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    log(f"lib: {len(items)} cells and corners on {jobs} workers")
    cells = characterise_all(items, jobs, log)
    return {label(corner): cells[number * len(names):(number + 1) * len(names)] for number, corner in enumerate(corners)}

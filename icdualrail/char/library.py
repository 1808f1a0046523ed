"""Library characterisation"""

import os
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from icdualrail.char.run import CORNERS, CharError, characterise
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


def characterise_library(build, body, corner_name, config, jobs=None, log=print):
    """Return model.Cell figures of every cell in the build, at one corner, with runs spread over the cores."""
    if corner_name not in CORNERS:
        raise CharError(f"unknown corner '{corner_name}' (known: {', '.join(CORNERS)})")
    corner = CORNERS[corner_name]
    folder = Path(build) / body / "gds"
    names = sorted(path.stem for path in folder.glob("*.gds")) if folder.is_dir() else []
    if not names:
        raise CharError(f"no built cell in {folder}")
    listed = configured_cells(config)
    unknown = [name for name in names if name not in listed]
    if unknown:
        raise CharError(f"cell {unknown[0]} is not in {config}, so signoff cannot extract it")

    # extract, then simulate each cell in its own folder
    log(f"lib: extracting {len(names)} cells with signoff")
    netlists = extract(config, names)
    jobs = jobs or os.cpu_count() or 1

    def one(name):
        circuit, area = read_cell(build, body, name)
        log(f"lib: {name} at {corner.name}")
        return characterise(circuit, netlists[name], corner, Path(build) / "char" / corner.name / name, area)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, names))

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from khumbu.errors import RunFolderError

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "khumbu.limits.toml"
TITLE = re.compile(r"\* run at (.+)")
VDD_PA = re.compile(r"^\.param vdd_pa=(\S+)\s*$", re.M)
EXTRACTED_CORE = "* khumbu_pa_core, extracted by the project"


@dataclass(frozen=True)
class CornerRun:
    folder: Path
    corner: str
    conditions: str  # as signoff wrote them in the deck's title, with vdd_pa
    netlist: str  # "schematic with the extracted core" or "schematic"


def locked_corners(path=LIMITS):
    """Names of the corners of the locked limits, in their order."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunFolderError(f"{path}: cannot be read ({error})") from None
    names = [corner.get("name") for corner in table.get("corner", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise RunFolderError(f"{path}: no named [[corner]] tables")
    return names


def run_file(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise RunFolderError(f"{path}: file not found")
    return path


def _text(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RunFolderError(f"{path}: cannot be read ({error})") from None


def corner_run(folder):
    """Corner, conditions and netlist of one run folder BENCH/CORNER of signoff."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunFolderError(f"{folder}: run folder not found")

    deck = run_file(folder, "run.sp")
    text = _text(deck)
    title = TITLE.fullmatch(text.splitlines()[0].strip()) if text.strip() else None
    if not title:
        raise RunFolderError(f"{deck}: first line is not signoff's '* run at ...' title")
    conditions = title.group(1)
    supply = VDD_PA.search(text)
    if supply:
        conditions += f", vdd_pa {supply.group(1)} V"

    cells = _text(run_file(folder, "cells.spice"))
    extracted = any(line.strip() == EXTRACTED_CORE for line in cells.splitlines())
    netlist = "schematic with the extracted core" if extracted else "schematic"
    return CornerRun(folder=folder, corner=folder.name, conditions=conditions, netlist=netlist)


def bench_runs(bench_folder, corners):
    """CornerRun of every corner under a bench folder, all of one netlist."""
    runs = [corner_run(Path(bench_folder) / corner) for corner in corners]
    if not runs:
        raise RunFolderError(f"{bench_folder}: no corners asked for")
    netlists = {run.netlist for run in runs}
    if len(netlists) > 1:
        raise RunFolderError(f"{bench_folder}: corners simulated on different netlists "
                             f"({', '.join(sorted(netlists))})")
    return runs

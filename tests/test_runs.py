import pytest

from khumbu.errors import RunFolderError
from khumbu.runs import bench_runs, corner_run, locked_corners

DECK = "* run at ss, 1.62 V, 85 C, res low, cap low\n.param vdd=1.62\n.param vdd_pa=3.0\n"
EXTRACTED = "* The cells of bench idle\n* khumbu_pa_core, extracted by the project\n"
SCHEMATIC = "* The cells of bench idle\n* khumbu_pa_core\n"


def corner(folder, name, cells=EXTRACTED, deck=DECK):
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(deck)
    (run / "cells.spice").write_text(cells)
    return run


def test_locked_corners():
    assert locked_corners() == ["tt", "ss_hot", "ss_cold", "ss_hot_lowrc", "ff_cold"]


def test_corner_run(tmp_path):
    run = corner_run(corner(tmp_path, "ss_hot_lowrc"))
    assert run.corner == "ss_hot_lowrc"
    assert run.conditions == "ss, 1.62 V, 85 C, res low, cap low, vdd_pa 3.0 V"
    assert run.netlist == "schematic with the extracted core"
    assert corner_run(corner(tmp_path, "tt", cells=SCHEMATIC)).netlist == "schematic"


@pytest.mark.parametrize("fault, reason", [
    ("folder", "run folder not found"),
    ("deck", "run.sp: file not found"),
    ("cells", "cells.spice: file not found"),
    ("title", "title"),
])
def test_corner_run_faults(tmp_path, fault, reason):
    run = corner(tmp_path, "tt", deck="sparam deck\n" if fault == "title" else DECK)
    if fault == "folder":
        run = tmp_path / "ff_cold"
    if fault in ("deck", "cells"):
        (run / {"deck": "run.sp", "cells": "cells.spice"}[fault]).unlink()
    with pytest.raises(RunFolderError, match=reason):
        corner_run(run)


def test_corners_on_different_netlists_fail(tmp_path):
    corner(tmp_path, "tt")
    corner(tmp_path, "ss_hot", cells=SCHEMATIC)
    with pytest.raises(RunFolderError, match="different netlists"):
        bench_runs(tmp_path, ["tt", "ss_hot"])
    assert [run.corner for run in bench_runs(tmp_path, ["tt"])] == ["tt"]

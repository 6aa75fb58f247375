from pathlib import Path

import pytest

from khumbu.errors import FigureError
from khumbu.simlog import sim_results

CASE = (Path(__file__).resolve().parent / "cases" / "sim_output.txt").read_text()


def test_figures_and_failures_by_corner():
    runs, rows = sim_results(CASE, "loop")
    assert runs["tt"] == {"vrail_v": "0.62839", "pm_deg": "70.541", "crossover_mhz": "2.138"}
    assert runs["ss_hot_lowrc"].startswith("ngspice: exit code 1")
    assert rows == ["row loop_pm, not measured: 1 of 2 runs gave no value: at ss_hot_lowrc, ngspice: exit code 1"]


def test_other_benches_left_out():
    assert set(sim_results(CASE, "loop")[0]) == {"tt", "ss_hot_lowrc"}
    assert sim_results(CASE, "idle")[0] == {"tt": {"settle_us": "0.45791", "pdc_mw": "51.473"}}
    assert sim_results(CASE, "sparam")[0] == {}


def test_half_garbled_line_is_a_failure_text():
    runs, _ = sim_results("loop tt: pm_deg=70.5, crossover", "loop")
    assert runs["tt"] == "pm_deg=70.5, crossover"


def test_corner_reported_twice_fails():
    with pytest.raises(FigureError):
        sim_results("loop tt: pm_deg=70.5\nloop tt: pm_deg=71.0\n", "loop")

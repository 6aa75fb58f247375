import shutil

import numpy as np
import pytest

from khumbu.errors import MismatchError
from khumbu.mismatch import read_sample, split, spread
from synth import CASES as ALL_CASES

CASES = ALL_CASES / "mismatch"


def test_known_parts():
    rng = np.random.default_rng(3)
    cause = rng.normal(0.0, 2.0, 4000)      # mV
    own = rng.normal(0.0, 1.5, 4000)        # %
    figure = 0.8 * cause + own + 0.4
    result = split(figure, cause)
    assert result.slope == pytest.approx(0.8, abs=0.02)
    assert result.cause_3sigma == pytest.approx(3 * 0.8 * 2.0, rel=0.05)
    assert result.rest_3sigma == pytest.approx(3 * 1.5, rel=0.05)
    assert result.total_3sigma == pytest.approx(3 * np.hypot(1.6, 1.5), rel=0.05)


def test_sign_of_slope_kept():
    cause = np.array([-2.0, -1.0, 0.0, 1.0, 2.0, 3.0])
    result = split(-2.0 * cause, cause)
    assert result.slope == pytest.approx(-2.0)
    assert result.rest_3sigma == pytest.approx(0.0, abs=1e-12)
    assert result.cause_3sigma == pytest.approx(result.total_3sigma)


@pytest.mark.parametrize("figure, cause", [
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0, 4.0, np.nan], [1.0, 2.0, 3.0, 4.0, 5.0]),
    ([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 1.0, 1.0, 1.0, 1.0]),
    ([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 2.0, 3.0, 4.0]),
])
def test_bad_samples_fail(figure, cause):
    with pytest.raises(MismatchError):
        split(figure, cause)


# SAMPLE RUN FOLDERS

def sample_folder(tmp_path, run, log=None, name="post.log"):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    shutil.copy(CASES / run, folder / "run.log")
    if log:
        shutil.copy(CASES / log, folder / name)
    return folder


def test_sample_figures_read(tmp_path):
    folder = sample_folder(tmp_path, "compress_run.log", "post_18.log")
    figures = read_sample(folder, "post.log", ("op1db_dbm", "table_evm_db"))
    assert figures["op1db_dbm"] == 18.2 and figures["table_evm_db"] == -34.0
    assert figures["psat_dbm"] == 18.7


def test_idle_figures_read_from_run_log(tmp_path):
    folder = sample_folder(tmp_path, "idle_run_b.log")
    figures = read_sample(folder, "run.log", ("iq_ma", "pdc_mw", "ratio_error_pct"))
    assert (figures["iq_ma"], figures["pdc_mw"], figures["ratio_error_pct"]) == (5.5, 66.0, -3.0)


@pytest.mark.parametrize("run, log, reason", [
    ("compress_run_cut.log", "post_18.log", "run.log ends before ngspice finished (crashed or timed out)"),
    ("compress_run_error.log", None, "ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.23e-07"),
    ("compress_run.log", None, "no post.log"),
    ("compress_run.log", "post_no_evm.log", "post.log: missing figures table_evm_db"),
    ("compress_run.log", "post_failed.log",
     "post.log: no figure lines found (compress: peak_cascode_dg_v is 5.61 V, past its 5.5 V rating)"),
])
def test_failed_sample_reason(tmp_path, run, log, reason):
    folder = sample_folder(tmp_path, run, log)
    result = read_sample(folder, "post.log", ("op1db_dbm", "table_evm_db"))
    assert isinstance(result, str) and result.startswith(reason)


def test_missing_folder_reason(tmp_path):
    assert read_sample(tmp_path / "tt_sample_9", "run.log") == "no run folder"


def test_figure_named_error_is_no_ngspice_error(tmp_path):
    folder = sample_folder(tmp_path, "compress_run.log")
    (folder / "run.log").write_text("error_pct = 1.5\n" + (folder / "run.log").read_text())
    assert read_sample(folder, "run.log")["error_pct"] == 1.5


# SPREAD

def test_spread_known():
    found = spread([18.2, 13.8, 16.0])
    assert (found.least, found.greatest, found.count) == (13.8, 18.2, 3)
    assert found.sigma == pytest.approx(2.2)


def test_spread_of_one_and_none():
    assert np.isnan(spread([4.0]).sigma) and spread([4.0]).least == 4.0
    empty = spread([])
    assert empty.count == 0 and np.isnan(empty.least)

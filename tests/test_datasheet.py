import importlib.util
import shutil
import subprocess
import sys

import numpy as np
import pytest

from khumbu import datasheet
from khumbu.compress import compression
from khumbu.errors import MeasurementError, RunFolderError
from khumbu.stability import b1, rollett_k
from synth import (ROOT, modal_sparams, single_ended, stepped_drive, stepped_drive_expected,
                   write_sparams, write_wrdata)

CORNERS = ["tt", "ss_hot"]
DRIVE = -13.0 + 0.5 * np.arange(39)  # available dBm, 1-dB point at step 28
FREQUENCY = np.logspace(8, 10, 81)
COMPRESS = ("python3 -m khumbu.post.compress --data compress.dat --t0-ns 20 --step-ns 8 --steps 39 "
            "--f0 2.5e9 --ofdm-seed 1 --average-dbm 5")
SPARAM = ("python3 -m khumbu.post.sparam --supplies leads stiff "
          "--diff sparam_diff_leads.dat sparam_diff_stiff.dat --cm sparam_cm_leads.dat sparam_cm_stiff.dat "
          "--band 2.496e9 2.69e9 --span 0.1e9 10e9")
DECK = "* run at tt, 1.8 V, 27 C\n.param vdd_pa=3.3\n"
EXTRACTED = "* The cells of the bench\n* khumbu_pa_core, extracted by the project\n"
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"


def corner_folder(spec, bench, corner, log="", post=None):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(EXTRACTED)
    (folder / "run.log").write_text(f"Circuit: * run at tt\n{log}")
    if post:
        (folder / "post.log.cmd").write_text(f"cd /project && bash -e -o pipefail -c '{post}'\n")
    return folder


def loop_record(frequency):
    gain = 1e3 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 5e6)
    return 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain))


def stiff_modes(frequency):
    """The modal two-ports with a weaker output above 2.5 GHz and a better one below, and 2 % more gain."""
    dd, cc, cc4 = modal_sparams(frequency)
    scale = 0.5 + 0.2 * frequency / 1e9
    dd[:, 1, 1] *= scale
    cc[:, 1, 1] *= scale
    dd[:, 1, 0] *= 1.02
    return dd, cc, cc4


def startup_record(time):
    on = time > 0.2e-6
    return {"en": 1.8 * on, "vrail": 0.62 * on * (1 - np.exp(-(time - 0.2e-6) / 0.1e-6)),
            "ipower": 10e-3 * on * (1 - np.exp(-(time - 0.2e-6) / 0.12e-6))}


@pytest.fixture(scope="module")
def spec(tmp_path_factory):
    spec = tmp_path_factory.mktemp("run") / "spec"
    time, vectors = stepped_drive(DRIVE)
    s3, s4 = single_ended(*modal_sparams(FREQUENCY))
    stiff3, stiff4 = single_ended(*stiff_modes(FREQUENCY))
    loop_frequency = np.logspace(3, 9, 241)
    tl_db, tl_deg = loop_record(loop_frequency)
    startup_time = np.arange(641) * 5e-9
    for corner in CORNERS:
        folder = corner_folder(spec, "compress", corner, post=COMPRESS)
        write_wrdata(folder / "compress.dat", ("time", time), vectors)
        folder = corner_folder(spec, "sparam", corner, post=SPARAM)
        write_sparams(folder / "sparam_diff_leads.dat", FREQUENCY, s3)
        write_sparams(folder / "sparam_cm_leads.dat", FREQUENCY, s4)
        write_sparams(folder / "sparam_diff_stiff.dat", FREQUENCY, stiff3)
        write_sparams(folder / "sparam_cm_stiff.dat", FREQUENCY, stiff4)
        folder = corner_folder(spec, "loop", corner, log="pm_deg = 7.0e+01\ncrossover_mhz = 2.1\n")
        write_wrdata(folder / "loop_gain.dat", ("frequency", loop_frequency),
                     {"tl_db": tl_db, "tl_deg": tl_deg})
        folder = corner_folder(spec, "idle", corner, log="settle_us = 4.5e-01\npdc_mw = 51.5\n")
        write_wrdata(folder / "startup.dat", ("time", startup_time), startup_record(startup_time))
    return spec


# POST ARGUMENTS

def test_post_arguments(spec):
    words = datasheet.post_arguments(spec / "compress" / "tt", "compress")
    assert words[:2] == ["--data", "compress.dat"] and words[-2:] == ["--average-dbm", "5"]
    with pytest.raises(RunFolderError, match="no command line of khumbu.post.sparam"):
        datasheet.post_arguments(spec / "compress" / "tt", "sparam")
    with pytest.raises(RunFolderError, match="post.log.cmd: file not found"):
        datasheet.post_arguments(spec / "loop" / "tt", "compress")


# COMPRESSION

def test_compression_curves(spec):
    curve = datasheet.compression_curves(spec / "compress" / "tt")
    hand = stepped_drive_expected(DRIVE)
    np.testing.assert_allclose(curve.output_dbm, hand["pout_dbm"], atol=0.005)
    np.testing.assert_allclose(curve.gain_db, hand["pout_dbm"] - hand["pin_dbm"], atol=0.005)
    np.testing.assert_allclose(curve.am_pm_deg, 0.0, atol=0.02)

    expected = compression(hand["pin_dbm"], hand["pout_dbm"], hand["pdc_w"], hand["delivered_w"])
    assert curve.op1db_dbm == pytest.approx(expected.op1db_dbm, abs=0.005)
    assert curve.gain_op1db_db == pytest.approx(expected.gain_ss_db - 1.0, abs=0.005)


def test_compression_am_pm(tmp_path):
    phase = np.linspace(0.0, -12.0, DRIVE.size)
    time, vectors = stepped_drive(DRIVE, phase_deg=phase)
    folder = corner_folder(tmp_path, "compress", "tt", post=COMPRESS)
    write_wrdata(folder / "compress.dat", ("time", time), vectors)
    curve = datasheet.compression_curves(folder)
    np.testing.assert_allclose(curve.am_pm_deg, phase - phase[:3].mean(), atol=0.02)


def test_compression_record_faults(spec, tmp_path):
    folder = tmp_path / "compress" / "tt"
    shutil.copytree(spec / "compress" / "tt", folder)
    text = (folder / "compress.dat").read_text()
    (folder / "compress.dat").write_text(text[:-30])
    with pytest.raises(MeasurementError, match="truncated"):
        datasheet.compression_curves(folder)
    (folder / "compress.dat").unlink()
    with pytest.raises(RunFolderError, match="compress.dat: file not found"):
        datasheet.compression_curves(folder)


# S-PARAMETERS AND STABILITY

def test_sparameter_curves(spec):
    curve = datasheet.sparameter_curves(spec / "sparam" / "ss_hot")
    dd, cc, cc4 = modal_sparams(FREQUENCY)
    stiff_dd, stiff_cc, _ = stiff_modes(FREQUENCY)
    assert curve.band == (2.496e9, 2.69e9)
    # the leads' gain is the lower, and their match (the same on both) the worse
    np.testing.assert_allclose(curve.s21_db, 20 * np.log10(np.abs(dd[:, 1, 0])), atol=1e-6)
    np.testing.assert_allclose(curve.s11_db, 20 * np.log10(np.abs(dd[:, 0, 0])), atol=1e-4)
    np.testing.assert_allclose(curve.k_dd, np.minimum(rollett_k(dd), rollett_k(stiff_dd)), rtol=1e-6)
    np.testing.assert_allclose(curve.b1_dd, np.minimum(b1(dd), b1(stiff_dd)), atol=1e-7)
    np.testing.assert_allclose(curve.k_cc, np.minimum.reduce([rollett_k(cc), rollett_k(cc4),
                                                             rollett_k(stiff_cc)]), rtol=1e-6)
    np.testing.assert_allclose(curve.b1_cc, np.minimum.reduce([b1(cc), b1(cc4), b1(stiff_cc)]), atol=1e-7)
    # B1 is least on the stiff supply above 4 GHz and on the leads below 2 GHz
    low, high = FREQUENCY < 2e9, FREQUENCY > 4e9
    assert np.all(b1(dd)[low] < b1(stiff_dd)[low]) and np.all(b1(stiff_dd)[high] < b1(dd)[high])
    # Here K is least at the drain ports and B1 at rf_out, so either bench alone fails
    assert np.all(rollett_k(cc4) < rollett_k(cc)) and np.all(b1(cc) < b1(cc4))


def test_sparameter_frequencies_must_agree(spec, tmp_path):
    folder = tmp_path / "sparam" / "tt"
    shutil.copytree(spec / "sparam" / "tt", folder)
    _, s4 = single_ended(*modal_sparams(FREQUENCY[:-1]))
    write_sparams(folder / "sparam_cm_stiff.dat", FREQUENCY[:-1], s4)
    with pytest.raises(RunFolderError, match="different frequencies"):
        datasheet.sparameter_curves(folder)


def test_sparameter_supplies_must_agree(spec, tmp_path):
    folder = tmp_path / "sparam" / "tt"
    shutil.copytree(spec / "sparam" / "tt", folder)
    s3, s4 = single_ended(*modal_sparams(FREQUENCY[:-1]))
    write_sparams(folder / "sparam_diff_stiff.dat", FREQUENCY[:-1], s3)
    write_sparams(folder / "sparam_cm_stiff.dat", FREQUENCY[:-1], s4)
    with pytest.raises(RunFolderError, match="different frequencies"):
        datasheet.sparameter_curves(folder)


# LOOP GAIN AND START-UP

def test_loop_gain(spec):
    loop = datasheet.loop_gain(spec / "loop" / "ss_hot")
    tl_db, tl_deg = loop_record(np.logspace(3, 9, 241))
    np.testing.assert_allclose(loop.vectors["tl_db"], tl_db, atol=1e-6)
    np.testing.assert_allclose(loop.vectors["tl_deg"], tl_deg, atol=1e-6)
    assert loop.figures == {"pm_deg": 70.0, "crossover_mhz": 2.1}


def test_startup(spec):
    record = datasheet.startup(spec / "idle" / "tt")
    assert record.scale[-1] == pytest.approx(3.2e-6)
    assert record.vectors["ipower"][-1] == pytest.approx(10e-3, rel=1e-6)
    assert record.figures == {"settle_us": 0.45}


def test_record_faults(spec, tmp_path):
    folder = tmp_path / "idle" / "tt"
    shutil.copytree(spec / "idle" / "tt", folder)
    (folder / "run.log").write_text("pdc_mw = 51.5\n")
    with pytest.raises(RunFolderError, match="missing figures settle_us"):
        datasheet.startup(folder)
    (folder / "startup.dat").unlink()
    with pytest.raises(RunFolderError, match="startup.dat: file not found"):
        datasheet.startup(folder)


# CONSTELLATION

HEADER = "reference_i,reference_q,received_i,received_q\n"


def test_constellation(tmp_path):
    path = tmp_path / "constellation.csv"
    path.write_text(HEADER + "1,-1,0.9,-1.05\n-0.5,0.5,-0.45,0.52\n")
    reference, received = datasheet.constellation(path)
    np.testing.assert_allclose(reference, [1 - 1j, -0.5 + 0.5j])
    np.testing.assert_allclose(received, [0.9 - 1.05j, -0.45 + 0.52j])


@pytest.mark.parametrize("text, reason", [
    (None, "file not found"),
    ("", "header must be"),
    ("i,q,x,y\n1,2,3,4\n", "header must be"),
    (HEADER, "no symbols"),
    (HEADER + "1,2,3\n", "line 2 has 3 columns"),
    (HEADER + "1,2,3,x\n", "line 2 holds a field that is not a number"),
    (HEADER + "1,2,3,nan\n", "not finite"),
])
def test_constellation_faults(tmp_path, text, reason):
    path = tmp_path / "constellation.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RunFolderError, match=reason):
        datasheet.constellation(path)


# RUN NAME

def test_run_note(spec):
    note = datasheet.run_note(spec, "loop", CORNERS)
    assert note.startswith("Schematic with the extracted core. signoff sim, ")
    assert f"{spec / 'loop'}" in note and note.endswith("Drawn by scripts/datasheet_plots.py.")
    with pytest.raises(RunFolderError, match="run folder not found"):
        datasheet.run_note(spec, "loop", ["ff_cold"])


# SCRIPT

def draw(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_script_draws_every_plot(spec, tmp_path):
    model = spec.parent / "model_spec"
    shutil.copytree(spec, model)
    # The worst model EVM picks the corner; only that one has a constellation
    for corner, evm in (("tt", -31.5), ("ss_hot", -28.25)):
        (model / "model" / corner).mkdir(parents=True)
        (model / "model" / corner / "command.log").write_text(f"op1db_error_db = 0.01\nevm_db = {evm}\n")
    (model / "model" / "ss_hot" / "constellation.csv").write_text(HEADER + "1,1,0.95,1.02\n")
    done = draw(str(model), "--out", str(tmp_path), "--corners", *CORNERS)
    assert done.returncode == 0, done.stderr
    names = sorted(path.name for path in tmp_path.glob("*.png"))
    assert names == ["bias_loop.png", "constellation.png", "gain_am_pm.png", "s21_s11.png",
                     "stability.png", "startup.png"]
    assert all(path.stat().st_size < 100_000 for path in tmp_path.glob("*.png"))


def test_script_needs_constellation_or_option(spec, tmp_path):
    done = draw(str(spec), "--out", str(tmp_path / "plots"), "--corners", *CORNERS)
    assert done.returncode != 0
    assert "model/tt/command.log: file not found" in done.stderr
    assert "--no-constellation" in done.stderr
    assert not (tmp_path / "plots").exists()

    done = draw(str(spec), "--out", str(tmp_path / "plots"), "--corners", *CORNERS, "--no-constellation")
    assert done.returncode == 0, done.stderr
    assert "constellation left out" in done.stdout
    assert not (tmp_path / "plots" / "constellation.png").exists()


def test_script_fails_on_a_missing_folder_or_file(spec, tmp_path):
    done = draw(str(tmp_path / "none"), "--out", str(tmp_path / "plots"), "--no-constellation")
    assert done.returncode != 0 and "run folder not found" in done.stderr

    done = draw(str(spec), "--out", str(tmp_path / "plots"), "--corners", "tt", "ff_cold",
                "--no-constellation")
    assert done.returncode != 0 and "ff_cold: run folder not found" in done.stderr

    # The plots drawn before the fault must not replace the set already there
    broken = tmp_path / "spec"
    shutil.copytree(spec, broken)
    (broken / "loop" / "tt" / "loop_gain.dat").unlink()
    (tmp_path / "plots").mkdir(exist_ok=True)
    (tmp_path / "plots" / "gain_am_pm.png").write_text("earlier set")
    done = draw(str(broken), "--out", str(tmp_path / "plots"), "--corners", *CORNERS,
                "--no-constellation")
    assert done.returncode != 0 and "loop_gain.dat: file not found" in done.stderr
    assert [path.name for path in (tmp_path / "plots").iterdir()] == ["gain_am_pm.png"]
    assert (tmp_path / "plots" / "gain_am_pm.png").read_text() == "earlier set"


# OP1DB ACROSS THE BAND

# bench, make crossings group, carrier, start and step on whole periods
BAND = [("compress", "compress", 2.5e9, 50, 20), ("compress_2496", "band", 2.496e9, 50, 20),
        ("compress_2600", "band", 2.6e9, 52, 21), ("compress_2690", "band", 2.69e9, 54, 22)]


@pytest.fixture(scope="module")
def crossings(tmp_path_factory):
    root = tmp_path_factory.mktemp("crossings")
    for bench, group, f0, start, step in BAND:
        t0_ns, step_ns = start / f0 * 1e9, step / f0 * 1e9
        time, vectors = stepped_drive(DRIVE, t0_ns=t0_ns, step_ns=step_ns, f0=f0)
        post = COMPRESS.replace("--t0-ns 20 --step-ns 8", f"--t0-ns {t0_ns:.9f} --step-ns {step_ns:.9f}")
        post = post.replace("--f0 2.5e9", f"--f0 {f0:g}")
        for corner in CORNERS:
            folder = corner_folder(root / group / "spec", bench, corner, post=post)
            write_wrdata(folder / "compress.dat", ("time", time), vectors)
    return root


@pytest.fixture(scope="module")
def plots():
    spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_band_runs(crossings, plots):
    points, folders = plots.band_runs(crossings, CORNERS)
    hand = stepped_drive_expected(DRIVE)
    expected = compression(hand["pin_dbm"], hand["pout_dbm"], hand["pdc_w"], hand["delivered_w"])
    for corner in CORNERS:
        assert [frequency for frequency, _ in points[corner]] == [2.496e9, 2.5e9, 2.6e9, 2.69e9]
        for _, op1db in points[corner]:
            assert op1db == pytest.approx(expected.op1db_dbm, abs=0.005)
    assert folders["compress_2690"] == crossings / "band" / "spec" / "compress_2690"


def test_band_runs_faults(crossings, plots, tmp_path):
    with pytest.raises(MeasurementError, match="0 run folders of compress, one needed"):
        plots.band_runs(tmp_path, CORNERS)
    broken = tmp_path / "broken"
    shutil.copytree(crossings, broken)
    (broken / "band" / "spec" / "compress_2600" / "ss_hot" / "compress.dat").unlink()
    with pytest.raises(MeasurementError, match="compress_2600/ss_hot/compress.dat: file not found"):
        plots.band_runs(broken, CORNERS)
    shutil.copytree(broken / "band", broken / "again")
    with pytest.raises(MeasurementError, match="2 run folders of compress_2496"):
        plots.band_runs(broken, CORNERS)


def test_script_draws_the_band(spec, crossings, tmp_path):
    done = draw(str(spec), "--out", str(tmp_path), "--corners", *CORNERS, "--no-constellation",
                "--band", str(crossings))
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "band_op1db.png").stat().st_size < 100_000

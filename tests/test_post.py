import os
import re
import subprocess
import sys

import numpy as np
import pytest

from khumbu.compress import compression
from khumbu.linearity import table_evm_db
from khumbu.spiceio import read_figures
from khumbu.stability import b1, rollett_k
from synth import (GATE_OHMS, ROOT, gate_ff, modal_sparams, single_ended, stepped_drive,
                   stepped_drive_expected, write_sparams, write_wrdata)

COMPRESS_ARGS = ["--data", "compress.dat", "--t0-ns", "20", "--step-ns", "8",
                 "--steps", "39", "--f0", "2.5e9", "--settle-ns", "4",
                 "--ofdm-seed", "1", "--average-dbm", "5"]
SPARAM_ARGS = ["--supplies", "leads", "stiff",
               "--diff", "sparam_diff_leads.dat", "sparam_diff_stiff.dat",
               "--cm", "sparam_cm_leads.dat", "sparam_cm_stiff.dat",
               "--band", "2.496e9", "2.69e9", "--span", "0.1e9", "10e9"]
DRIVE = -13.0 + 0.5 * np.arange(39)  # available dBm, 1-dB point at step 28
FIGURE = re.compile(r"[a-z][a-z0-9_]* = \S+")


def run_post(script, arguments, folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"khumbu.post.{script}", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines and all(FIGURE.fullmatch(line) for line in lines), result.stdout
    return read_figures(result.stdout)


def assert_failed(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(reason, result.stderr), result.stderr


# COMPRESSION

@pytest.fixture(scope="module")
def compress_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compress")
    time, vectors = stepped_drive(DRIVE)
    write_wrdata(folder / "compress.dat", ("time", time), vectors)
    return folder


def test_compress_figures(compress_folder):
    figures = figures_of(run_post("compress", COMPRESS_ARGS, compress_folder))
    assert list(figures) == ["op1db_dbm", "pae_pct", "psat_dbm", "gain_ss_db", "ip1db_dbm",
                             "am_pm_deg", "am_pm_max_deg", "table_evm_db",
                             "gate_c_ss_ff", "gate_r_ss_ohm", "gate_c_op1db_ff", "gate_r_op1db_ohm",
                             "rail_drift_mv", "drv_amp_mv", "peak_drain_v", "peak_cascode_dg_v",
                             "peak_lvt_gate_v", "peak_lvt_drain_v", "trough_gate_v"]

    hand = stepped_drive_expected(DRIVE)
    expected = compression(hand["pin_dbm"], hand["pout_dbm"], hand["pdc_w"], hand["delivered_w"])
    assert expected.step == 28
    assert figures["op1db_dbm"] == pytest.approx(expected.op1db_dbm, abs=0.005)
    assert figures["ip1db_dbm"] == pytest.approx(expected.ip1db_dbm, abs=0.005)
    assert figures["gain_ss_db"] == pytest.approx(expected.gain_ss_db, abs=0.005)
    assert figures["psat_dbm"] == pytest.approx(expected.psat_dbm, abs=0.005)
    assert figures["pae_pct"] == pytest.approx(expected.pae_pct, rel=2e-3)

    # The cubic alone gives (8 * 2/3)^2 * 800 / 100 = 227.6, or 23.572 dB, and has
    # already lost 0.044 to 0.055 dB over the first three steps
    assert figures["gain_ss_db"] == pytest.approx(23.572 - 0.050, abs=0.002)

    # The cubic has no AM-PM, so the table EVM is its AM-AM alone
    assert figures["am_pm_deg"] == pytest.approx(0.0, abs=0.02)
    evm = table_evm_db(hand["emf"], hand["gain"], 10 ** 0.5 * 1e-3, 50.0, seed=1)
    assert figures["table_evm_db"] == pytest.approx(evm, abs=0.05)

    # Gate admittance read back: 1400 fF falling 4 fF a step, across 600 ohm. The
    # conductance is a tenth of the susceptance, so it carries ten times the error
    assert figures["gate_c_ss_ff"] == pytest.approx(gate_ff(1), rel=1e-3)
    assert figures["gate_c_op1db_ff"] == pytest.approx(gate_ff(28), rel=1e-3)
    assert figures["gate_r_ss_ohm"] == pytest.approx(GATE_OHMS, rel=5e-3)
    assert figures["gate_r_op1db_ohm"] == pytest.approx(GATE_OHMS, rel=5e-3)

    # The rail falls 1 mV a step and the probe is a quarter of the differential input
    assert figures["rail_drift_mv"] == pytest.approx(-28.0, abs=0.01)
    assert figures["drv_amp_mv"] == pytest.approx(250.0 * hand["vd"][28], rel=1e-3)
    time, vectors = stepped_drive(DRIVE)
    assert figures["peak_drain_v"] == pytest.approx(np.max(vectors["peak_drain"]), rel=1e-6)

    # The trough is the least gate sample in the last 4 ns of step 28, not of the record
    inside = (time >= 20e-9 + 29 * 8e-9 - 4e-9) & (time <= 20e-9 + 29 * 8e-9)
    assert figures["trough_gate_v"] == pytest.approx(np.min(vectors["trough_gate"][inside]), rel=1e-6)
    assert figures["trough_gate_v"] == pytest.approx(0.7 - 0.3 * hand["vd"][28], abs=0.01)
    assert figures["trough_gate_v"] > np.min(vectors["trough_gate"]) + 0.05


def test_compress_headroom_at_trough(tmp_path):
    time, vectors = stepped_drive(DRIVE)
    vd = vectors["vinp"] - vectors["vinn"]
    # Side p: the drain dips as vd rises and Vdsat rises with it; side n mirrors it
    vectors["headroom_drv_p"] = 0.5 - 0.3 * vd
    vectors["vdsat_drv_p"] = 0.1 + 0.05 * vd
    vectors["headroom_drv_n"] = 0.5 + 0.2 * vd
    vectors["vdsat_drv_n"] = 0.1 - 0.04 * vd
    write_wrdata(tmp_path / "compress.dat", ("time", time), vectors)
    figures = figures_of(run_post("compress", COMPRESS_ARGS, tmp_path))

    inside = (time >= 20e-9 + 29 * 8e-9 - 4e-9) & (time <= 20e-9 + 29 * 8e-9)
    peak = np.max(vd[inside])
    trough = np.min(vd[inside])
    assert figures["drv_p_vdsat_trough_v"] == pytest.approx(0.1 + 0.05 * peak, rel=1e-5)
    assert figures["drv_p_headroom_v"] == pytest.approx(0.4 - 0.35 * peak, rel=1e-5)
    assert figures["drv_n_vdsat_trough_v"] == pytest.approx(0.1 - 0.04 * trough, rel=1e-5)
    assert figures["drv_n_headroom_v"] == pytest.approx(0.4 + 0.24 * trough, rel=1e-5)

    # The worse side is p, whose trough is deeper; Vdsat there is above its quiescent 0.1 V
    assert figures["drv_headroom_v"] == figures["drv_p_headroom_v"]
    assert figures["drv_vdsat_trough_v"] == figures["drv_p_vdsat_trough_v"] > 0.1 + 0.01


def test_compress_headroom_needs_pairs(tmp_path):
    time, vectors = stepped_drive(DRIVE)
    vectors["headroom_drv_p"] = 0.5 + 0 * time
    write_wrdata(tmp_path / "compress.dat", ("time", time), vectors)
    assert_failed(run_post("compress", COMPRESS_ARGS, tmp_path), "do not pair up")


def test_compress_headroom_needs_positive_vdsat(tmp_path):
    time, vectors = stepped_drive(DRIVE)
    vectors["headroom_drv_p"] = 0.5 + 0 * time
    vectors["vdsat_drv_p"] = 0 * time
    write_wrdata(tmp_path / "compress.dat", ("time", time), vectors)
    assert_failed(run_post("compress", COMPRESS_ARGS, tmp_path), "not positive")


def test_compress_am_pm(tmp_path):
    # Output phase steps by +0.5 deg a step from step 10, so step 28 leads by 9 deg
    phase = 0.5 * np.clip(np.arange(39) - 9, 0, None)
    time, vectors = stepped_drive(DRIVE, phase_deg=phase)
    write_wrdata(tmp_path / "compress.dat", ("time", time), vectors)
    figures = figures_of(run_post("compress", COMPRESS_ARGS, tmp_path))
    assert figures["am_pm_deg"] == pytest.approx(9.5, abs=0.02)
    assert figures["am_pm_max_deg"] == pytest.approx(9.5, abs=0.02)

    hand = stepped_drive_expected(DRIVE, phase_deg=phase)
    evm = table_evm_db(hand["emf"], hand["gain"], 10 ** 0.5 * 1e-3, 50.0, seed=1)
    assert figures["table_evm_db"] == pytest.approx(evm, abs=0.05)

    # A lag reads negative
    time, vectors = stepped_drive(DRIVE, phase_deg=-phase)
    write_wrdata(tmp_path / "compress.dat", ("time", time), vectors)
    assert figures_of(run_post("compress", COMPRESS_ARGS, tmp_path))["am_pm_deg"] == pytest.approx(-9.5, abs=0.02)


@pytest.mark.parametrize("name, peak", [("peak_cascode_dg", 5.52), ("peak_lvt_gate", 1.81),
                                        ("peak_lvt_drain", 1.85)])
def test_compress_rating_fails(tmp_path, name, peak):
    # One sample past the rating anywhere in the record stops every figure
    time, vectors = stepped_drive(DRIVE)
    vectors[name] = vectors[name].copy()
    vectors[name][len(time) // 3] = peak
    write_wrdata(tmp_path / "compress.dat", ("time", time), vectors)
    assert_failed(run_post("compress", COMPRESS_ARGS, tmp_path), f"{name}_v is {peak:g} V, past its")


def test_compress_short_sweep_fails(tmp_path):
    # Drive ends at -2 dBm, about 0.6 dB into compression
    time, vectors = stepped_drive(DRIVE - 8.0)
    write_wrdata(tmp_path / "compress.dat", ("time", time), vectors)
    assert_failed(run_post("compress", COMPRESS_ARGS, tmp_path), "compression not reached")


def test_compress_rising_gain_fails(tmp_path):
    time, vectors = stepped_drive(DRIVE)
    for name in ("vout", "peak_drain"):
        vectors[name] = vectors[name] * (1 + 0.02 * np.floor((time * 1e9 - 20) / 8).clip(0, 38))
    write_wrdata(tmp_path / "compress.dat", ("time", time), vectors)
    assert_failed(run_post("compress", COMPRESS_ARGS, tmp_path), "spreads by")


@pytest.mark.parametrize("change, arguments, reason", [
    ("none", ["--steps", "40"], "not inside the record"),
    ("drop pdc", [], "missing vectors pdc"),
    ("drop igate", [], "missing vectors igate"),
    ("drop peak_lvt_drain", [], "missing vectors peak_lvt_drain"),
    ("none", ["--average-dbm", "nan"], "finite"),
    ("truncate", [], "no line end"),
    ("none", ["--data", "absent.dat"], "file not found"),
    ("none", ["--settle-ns", "9"], "--settle-ns"),
    ("none", ["--f0"], "arguments"),
])
def test_compress_faults(compress_folder, tmp_path, change, arguments, reason):
    source = (compress_folder / "compress.dat").read_text()
    if change.startswith("drop "):
        time, vectors = stepped_drive(DRIVE)
        del vectors[change.split()[1]]
        write_wrdata(tmp_path / "compress.dat", ("time", time), vectors)
    else:
        (tmp_path / "compress.dat").write_text(source[:-30] if change == "truncate" else source)
    assert_failed(run_post("compress", COMPRESS_ARGS + arguments, tmp_path), reason)


def test_compress_needs_ofdm_seed(compress_folder):
    arguments = [word for word in COMPRESS_ARGS if word not in ("--ofdm-seed", "1")]
    assert_failed(run_post("compress", arguments, compress_folder), "--ofdm-seed")


def test_compress_needs_signoff_dir():
    assert_failed(run_post("compress", COMPRESS_ARGS, None), "SIGNOFF_DIR is not set")


# S-PARAMETERS

FREQUENCY = np.linspace(0.1e9, 10e9, 991)  # 10 MHz steps


def weaker(dd, cc, cc4):
    """The same amplifier with |Sdd22| and |Scc22| raised to 1.05 near 8.5 GHz and 1 % less gain."""
    g = FREQUENCY / 1e9
    window = np.exp(-((g - 8.5) / 0.3) ** 2)
    dd, cc = dd.copy(), cc.copy()
    dd[:, 1, 1] = dd[:, 1, 1] * (1 - window) + 1.05 * window * np.exp(0.4j)
    cc[:, 1, 1] = dd[:, 1, 1]
    dd[:, 1, 0] = dd[:, 1, 0] * 0.99
    return dd, cc, cc4


def write_supply(folder, supply, modes, frequency=FREQUENCY):
    s3, s4 = single_ended(*modes)
    write_sparams(folder / f"sparam_diff_{supply}.dat", frequency, s3)
    write_sparams(folder / f"sparam_cm_{supply}.dat", frequency, s4)


@pytest.fixture(scope="module")
def sparam_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sparam")
    for supply in ("leads", "stiff"):
        write_supply(folder, supply, modal_sparams(FREQUENCY))
    return folder


def least(values):
    index = int(np.argmin(values))
    return values[index], FREQUENCY[index] / 1e9


STABILITY = ["k_dd_min", "b1_dd_min", "k_cc_min", "b1_cc_min"]


def test_sparam_figures(sparam_folder):
    figures = figures_of(run_post("sparam", SPARAM_ARGS, sparam_folder))
    assert list(figures) == ["s21_min_db", "s21_min_ghz", "s11_dd_max_db", "s11_dd_max_ghz",
                             "k_dd_min", "k_dd_min_ghz", "b1_dd_min", "b1_dd_min_ghz",
                             "k_cc_min", "k_cc_min_ghz", "b1_cc_min", "b1_cc_min_ghz"] + \
        [f"{name}_{supply}" for supply in ("leads", "stiff") for name in STABILITY]

    # In band the gain is least at the 2.50 GHz point: 8 (1 - 0.1 * 0.1^2) = 7.992
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(7.992), abs=1e-4)
    assert figures["s21_min_ghz"] == pytest.approx(2.50)
    # Input match is worst at 2.55 GHz, where |Sdd11| = 0.3
    assert figures["s11_dd_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)
    assert figures["s11_dd_max_ghz"] == pytest.approx(2.55)

    dd, cc, cc4 = modal_sparams(FREQUENCY)
    for name, values in (("k_dd_min", rollett_k(dd)), ("b1_dd_min", b1(dd))):
        value, at = least(values)
        assert figures[name] == pytest.approx(value, rel=1e-5)
        assert figures[f"{name}_ghz"] == pytest.approx(at)

    # K is least on the 4-port bench and B1 on the 3-port one
    k_3port, k_4port = least(rollett_k(cc)), least(rollett_k(cc4))
    b1_3port, b1_4port = least(b1(cc)), least(b1(cc4))
    assert k_4port[0] < k_3port[0] and b1_3port[0] < b1_4port[0]
    assert figures["k_cc_min"] == pytest.approx(k_4port[0], rel=1e-5)
    assert figures["k_cc_min_ghz"] == pytest.approx(k_4port[1])
    assert figures["b1_cc_min"] == pytest.approx(b1_3port[0], rel=1e-5)
    assert figures["b1_cc_min_ghz"] == pytest.approx(b1_3port[1])


@pytest.mark.parametrize("weak", ["leads", "stiff"])
def test_sparam_worst_supply_either_way(tmp_path, weak):
    modes = modal_sparams(FREQUENCY)
    weak_modes = weaker(*modes)
    for supply in ("leads", "stiff"):
        write_supply(tmp_path, supply, weak_modes if supply == weak else modes)
    figures = figures_of(run_post("sparam", SPARAM_ARGS, tmp_path))

    # B1 falls below 0 at 8.5 GHz on the weaker supply, whichever it is
    dd, cc, cc4 = weak_modes
    b1_weak = least(b1(dd))
    assert b1_weak[0] < 0 < least(b1(modes[0]))[0]
    assert figures["b1_dd_min"] == pytest.approx(b1_weak[0], rel=1e-5)
    assert figures["b1_dd_min_ghz"] == pytest.approx(b1_weak[1]) and abs(b1_weak[1] - 8.5) < 0.05
    assert figures["k_dd_min"] == pytest.approx(least(rollett_k(dd))[0], rel=1e-5)
    assert figures["b1_cc_min"] == pytest.approx(least(b1(cc))[0], rel=1e-5)
    assert figures[f"b1_dd_min_{weak}"] == pytest.approx(b1_weak[0], rel=1e-5)
    strong = "stiff" if weak == "leads" else "leads"
    assert figures[f"b1_dd_min_{strong}"] == pytest.approx(least(b1(modes[0]))[0], rel=1e-5)

    # the weaker supply's gain is 0.09 dB lower, so S21 comes from it too
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(7.992 * 0.99), abs=1e-4)


@pytest.mark.parametrize("arguments, reason", [
    (["--supplies", "leads"], "1 supplies need as many --diff and --cm files, got 2 and 2"),
    (["--supplies", "leads", "leads"], "supplies named twice"),
])
def test_sparam_supply_faults(sparam_folder, arguments, reason):
    options = SPARAM_ARGS[3:] + arguments
    assert_failed(run_post("sparam", options, sparam_folder), reason)


def test_sparam_swapped_inputs_change_figures(tmp_path):
    dd, cc, cc4 = modal_sparams(FREQUENCY)
    s3, s4 = single_ended(dd, cc, cc4)
    swap = [1, 0, 2]
    for supply in ("leads", "stiff"):
        write_sparams(tmp_path / f"sparam_diff_{supply}.dat", FREQUENCY, s3[:, swap][:, :, swap])
        write_sparams(tmp_path / f"sparam_cm_{supply}.dat", FREQUENCY, s4)
    figures = figures_of(run_post("sparam", SPARAM_ARGS, tmp_path))

    # Swapping the inputs only flips the sign of the differential transmission
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(7.992), abs=1e-4)
    flipped = dd * np.array([[1, -1], [-1, 1]])
    assert figures["k_dd_min"] == pytest.approx(least(rollett_k(flipped))[0], rel=1e-5)


@pytest.mark.parametrize("stop, arguments, reason", [
    (6e9, [], "does not cover the span"),
    (10e9, ["--band", "2.496e9", "2.5e9"], "fewer than two frequency points in the band"),
    (10e9, ["--span", "0.1e9", "12e9"], "does not cover the span"),
    (10e9, ["--band", "2.69e9", "2.496e9"], "--band"),
])
def test_sparam_coverage_faults(tmp_path, stop, arguments, reason):
    frequency = FREQUENCY[FREQUENCY <= stop + 1]
    write_supply(tmp_path, "leads", modal_sparams(FREQUENCY), FREQUENCY)
    write_supply(tmp_path, "stiff", modal_sparams(frequency), frequency)
    assert_failed(run_post("sparam", SPARAM_ARGS + arguments, tmp_path), reason)


def test_sparam_file_faults(sparam_folder, tmp_path):
    write_supply(tmp_path, "leads", modal_sparams(FREQUENCY))
    s3, s4 = single_ended(*modal_sparams(FREQUENCY))
    write_sparams(tmp_path / "sparam_diff_stiff.dat", FREQUENCY, s3)
    vectors = {f"S_{row + 1}_{column + 1}": s4[:, row, column]
               for row in range(4) for column in range(4)}
    vectors["S_4_4"] = vectors["S_4_4"].real
    write_wrdata(tmp_path / "sparam_cm_stiff.dat", ("frequency", FREQUENCY), vectors)
    assert_failed(run_post("sparam", SPARAM_ARGS, tmp_path), "S_4_4 written as real")

    del vectors["S_4_4"]
    write_wrdata(tmp_path / "sparam_cm_stiff.dat", ("frequency", FREQUENCY), vectors)
    assert_failed(run_post("sparam", SPARAM_ARGS, tmp_path), "missing vectors S_4_4")

    (tmp_path / "sparam_cm_stiff.dat").unlink()
    assert_failed(run_post("sparam", SPARAM_ARGS, tmp_path), "sparam_cm_stiff.dat")

    assert_failed(run_post("sparam", SPARAM_ARGS, None), "SIGNOFF_DIR is not set")

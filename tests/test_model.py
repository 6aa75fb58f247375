import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from khumbu import model
from khumbu.errors import ModelError
from khumbu.model_bench import model_steps
from khumbu.ofdm import equalised, modulate, ofdm_record

ROOT = Path(__file__).resolve().parent.parent
AVERAGE_W = 1e-3 * 10 ** 0.5
# Differential source EMF of the compress steps: -30 dBm available, then 1 dB a step
DRIVE = np.sqrt(8 * 100 * 1e-6) * 10 ** (np.arange(39) / 20)

KNOWN = dict(g0=4.0, dip=0.25, adip=0.15, expand=0.8, aexpand=0.35, asat=0.45, sharpness=3.0,
             lead=30.0, lag=45.0, alag=0.42)


def table(params):
    return model.response(params, DRIVE) / DRIVE


# EQUATIONS

def test_small_signal_gain_and_no_phase():
    gain = model.response(KNOWN, np.array([1e-4]))[0] / 1e-4
    assert abs(gain) == pytest.approx(4.0, rel=1e-6)
    assert abs(np.angle(gain, deg=True)) < 1e-5


def test_pure_compression_is_rapp():
    # No dip, expansion or AM-PM: output amplitude g0 A / (1 + (A/asat)^2p)^(1/2p)
    params = dict(KNOWN, dip=0.0, expand=0.0, lead=0.0, lag=0.0)
    amplitude = np.array([0.1, 0.45, 1.0])
    rapp = 4.0 * amplitude / (1 + (amplitude / 0.45) ** 6) ** (1 / 6)
    np.testing.assert_allclose(model.response(params, amplitude), rapp, rtol=1e-12)
    assert abs(model.response(params, np.array([0.45]))[0]) == pytest.approx(4.0 * 0.45 / 2 ** (1 / 6))


def test_phase_terms_and_signs():
    # Lead alone tends to +lead deep in compression, lag alone to -lag
    deep = np.array([50.0])
    lead = dict(KNOWN, lag=0.0)
    lag = dict(KNOWN, lead=0.0)
    assert np.angle(model.response(lead, deep), deg=True)[0] == pytest.approx(30.0, abs=0.05)
    assert np.angle(model.response(lag, deep), deg=True)[0] == pytest.approx(-45.0, abs=0.01)
    # At the lag knee half the lag is reached
    half = np.angle(model.response(lag, np.array([0.42])), deg=True)[0]
    assert half == pytest.approx(-22.5, abs=1e-9)


@pytest.mark.parametrize("change, reason", [
    (dict(g0=0.0), "g0 must be positive"),
    (dict(dip=1.0), "dip must lie"),
    (dict(sharpness=0.5), "sharpness"),
    (dict(lag=float("nan")), "finite"),
])
def test_bad_parameters_fail(change, reason):
    with pytest.raises(ModelError, match=reason):
        model.response(dict(KNOWN, **change), DRIVE)


def test_missing_parameter_fails():
    params = dict(KNOWN)
    del params["alag"]
    with pytest.raises(ModelError, match="alag"):
        model.model_card(params)


# FIT

@pytest.fixture(scope="module")
def fitted():
    return model.fit(DRIVE, table(KNOWN) * np.exp(0.7j), AVERAGE_W, seed=1)


def test_fit_recovers_coefficients(fitted):
    # The constant phase of the table is removed, since the model carries none
    for name in model.PARAMETERS:
        assert fitted.params[name] == pytest.approx(KNOWN[name], rel=5e-3), name
    assert fitted.rms_error < 2e-4


def test_fit_keeps_op1db(fitted):
    wanted = model.op1db(DRIVE, table(KNOWN)).op1db_dbm
    assert model.op1db(DRIVE, table(fitted.params)).op1db_dbm == pytest.approx(wanted, abs=0.01)


def test_op1db_of_a_known_rapp():
    # Output 1-dB point of a Rapp curve with p = 3 and no expansion lies at
    # A/asat = (10^(0.1*3) - 1)^(1/6), solved here from the curve itself
    params = dict(KNOWN, dip=0.0, expand=0.0, lead=0.0, lag=0.0)
    ratio = (10 ** 0.3 - 1) ** (1 / 6)
    output_v = 4.0 * 0.45 * ratio / 10 ** 0.05
    wanted = 10 * np.log10(output_v ** 2 / 100 / 1e-3)
    assert model.op1db(DRIVE, table(params)).op1db_dbm == pytest.approx(wanted, abs=0.05)


def test_table_that_never_compresses_fails():
    linear = np.full(DRIVE.size, 4.0 + 0j)
    with pytest.raises(ModelError, match="compression not reached"):
        model.fit(DRIVE, linear, AVERAGE_W, seed=1)


def test_truncated_table_fails():
    # Cut at step 22, the table ends before compression and before the record's peaks
    with pytest.raises(ModelError, match="compression not reached"):
        model.fit(DRIVE[:22], table(KNOWN)[:22], AVERAGE_W, seed=1)


def test_table_short_of_the_record_peaks_fails():
    # Compressed early, but too weak for +5 dBm average output
    weak = dict(KNOWN, g0=0.5)
    with pytest.raises(ModelError, match="peaks pass"):
        model.fit(DRIVE, table(weak), AVERAGE_W, seed=1)


@pytest.mark.parametrize("drive, gain, reason", [
    (DRIVE[::-1], table(KNOWN), "rise"),
    (DRIVE[:3], table(KNOWN)[:3], "one length"),
    (DRIVE, np.where(np.arange(39) == 5, np.nan, table(KNOWN)), "NaN"),
])
def test_garbled_table_fails(drive, gain, reason):
    with pytest.raises(ModelError, match=reason):
        model.fit(drive, gain, AVERAGE_W, seed=1)


def test_model_card():
    card = model.model_card(KNOWN)
    assert card.startswith(".model khumbu_pa_fit khumbu_pa g0=4 dip=0.25 ")
    assert card.endswith("alag=0.42")


# CONSTELLATION

def test_equalised_points_undo_rotation():
    samples, symbols = ofdm_record(seed=3)
    points = equalised(0.2 * np.exp(2.0j) * modulate(symbols), symbols)
    np.testing.assert_allclose(points, symbols, atol=1e-12)
    assert not np.allclose(0.2 * np.exp(2.0j) * symbols, symbols)


# COMPILED MODEL

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "khumbu_pa.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/khumbu_pa.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset numdgt=15\nosdi {osdi}\n")
    return folder


def test_compiled_model_follows_the_equations(compiled):
    (compiled / "model_card.inc").write_text(model.model_card(KNOWN) + "\n")
    gain = model_steps(compiled, ROOT, DRIVE)
    np.testing.assert_allclose(gain, table(KNOWN), rtol=1e-9, atol=0)


def test_compiled_model_carries_quadrature(compiled):
    # Q alone in gives the same magnitude and phase as I alone, turned by 90 deg
    (compiled / "model_card.inc").write_text(model.model_card(KNOWN) + "\n")
    deck = (".include model_card.inc\nvi iin 0 0\nvq qin 0 0.5\n"
            "nmodel iin qin iout qout khumbu_pa_fit\n.control\nop\n"
            "print v(iout) v(qout)\n.endc\n.end\n")
    (compiled / "quadrature.spice").write_text("quadrature\n" + deck)
    log = subprocess.run(["ngspice", "-b", "quadrature.spice"], cwd=compiled, check=True,
                         capture_output=True, text=True).stdout
    values = {line.split("=")[0].strip(): float(line.split("=")[1])
              for line in log.splitlines() if line.strip().startswith("v(")}
    wanted = 1j * model.response(KNOWN, np.array([0.5]))[0]
    assert values["v(iout)"] == pytest.approx(wanted.real, rel=1e-9)
    assert values["v(qout)"] == pytest.approx(wanted.imag, rel=1e-9)


# BENCH ARGUMENTS

def test_model_bench_reads_compress_as_its_row_does():
    # The fit must see the steps exactly as compress's post script reads them
    import shlex
    import tomllib

    from khumbu.model_bench import COMPRESS_ARGS

    config = tomllib.loads((ROOT / "signoff/khumbu.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    post = shlex.split(benches["compress"]["post"])
    assert post[:3] == ["python3", "-m", "khumbu.post.compress"]
    assert post[3:] == COMPRESS_ARGS
    assert "bench/compress.inc" in (ROOT / "bench/compress.spice").read_text()

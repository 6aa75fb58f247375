import math

import numpy as np
import pytest

from khumbu.errors import LinearityError
from khumbu.linearity import am_pm_deg, phase_change_deg, table_evm_db, table_response

LOAD = 50.0
AVERAGE_W = 10 ** 0.5 * 1e-3  # +5 dBm
GAIN = 4.0
DRIVE = np.linspace(0.01, 1.0, 400)
# Input amplitude^2 that gives the average output power on a constant gain
MEAN_SQUARE = 2.0 * LOAD * AVERAGE_W / GAIN ** 2


# TABLE EVM

def phase_table(phase_at_average):
    """Constant gain with a phase proportional to input power."""
    slope = phase_at_average / MEAN_SQUARE
    return GAIN * np.exp(1j * slope * DRIVE ** 2)


@pytest.mark.parametrize("phase_at_average", [0.01, 0.02, 0.04])
def test_phase_proportional_to_power(phase_at_average):
    # For a complex Gaussian record x, y = x exp(j k |x|^2) ~ x (1 + j k |x|^2). The
    # fitted gain takes 2 k of it, the rest k x (|x|^2 - 2) has power 2 k^2, and two
    # thirds of that third-order product fall on the used subcarriers, so
    # EVM = sqrt(4/3) times the phase at the average power
    expected = 20 * math.log10(math.sqrt(4 / 3) * phase_at_average)
    measured = table_evm_db(DRIVE, phase_table(phase_at_average), AVERAGE_W, LOAD, seed=1)
    assert measured == pytest.approx(expected, abs=0.3)


def test_doubled_phase_costs_six_db():
    low = table_evm_db(DRIVE, phase_table(0.01), AVERAGE_W, LOAD, seed=1)
    high = table_evm_db(DRIVE, phase_table(0.02), AVERAGE_W, LOAD, seed=1)
    assert high - low == pytest.approx(6.02, abs=0.1)


def test_phase_sign_does_not_matter():
    lead = table_evm_db(DRIVE, phase_table(0.02), AVERAGE_W, LOAD, seed=1)
    lag = table_evm_db(DRIVE, np.conj(phase_table(0.02)), AVERAGE_W, LOAD, seed=1)
    assert lead == pytest.approx(lag, abs=0.01)


def test_linear_table():
    gain = np.full(DRIVE.size, GAIN * np.exp(0.7j))
    assert table_evm_db(DRIVE, gain, AVERAGE_W, LOAD, seed=1) < -200


def test_average_power_scales_the_record():
    # Phase proportional to power: 3 dB more output doubles the phase at the average
    base = table_evm_db(DRIVE, phase_table(0.01), AVERAGE_W, LOAD, seed=1)
    hotter = table_evm_db(DRIVE, phase_table(0.01), 2 * AVERAGE_W, LOAD, seed=1)
    assert hotter - base == pytest.approx(6.02, abs=0.15)


def test_peaks_past_the_table_fail():
    # The record has about 10.9 dB PAPR, so a table that ends 6 dB above the
    # average amplitude cannot carry its peaks
    rms = math.sqrt(MEAN_SQUARE)
    short = np.linspace(0.01, 2.0 * rms, 50)
    with pytest.raises(LinearityError, match="never clamped|peaks pass"):
        table_evm_db(short, np.full(short.size, GAIN + 0j), AVERAGE_W, LOAD, seed=1)


def test_saturated_table_fails():
    # Output that never reaches the wanted average fails rather than clipping
    clipped = np.minimum(GAIN * DRIVE, 0.2) / DRIVE
    with pytest.raises(LinearityError, match="peaks pass"):
        table_evm_db(DRIVE, clipped.astype(complex), AVERAGE_W, LOAD, seed=1)


def test_response_interpolates_and_holds_below():
    drive = np.array([0.1, 0.2, 0.4])
    gain = np.array([2.0, 2.0 * np.exp(0.2j), 1.0 * np.exp(0.6j)])
    out = table_response(drive, gain, np.array([0.05, 0.3, 0.4]))
    np.testing.assert_allclose(out, [0.1, 0.3 * 1.5 * np.exp(0.4j), 0.4 * np.exp(0.6j)])
    with pytest.raises(LinearityError, match="never clamped"):
        table_response(drive, gain, np.array([0.41]))


@pytest.mark.parametrize("drive, gain, reason", [
    (DRIVE[::-1], phase_table(0.02), "rise"),
    (DRIVE, phase_table(0.02)[:-1], "one length"),
    (np.where(DRIVE > 0.5, np.nan, DRIVE), phase_table(0.02), "NaN"),
    (DRIVE, np.where(DRIVE > 0.5, 0, phase_table(0.02)), "zero gain"),
    (DRIVE - 0.02, phase_table(0.02), "positive"),
    (DRIVE[:1], phase_table(0.02)[:1], "at least 2"),
])
def test_garbled_table_fails(drive, gain, reason):
    with pytest.raises(LinearityError, match=reason):
        table_evm_db(drive, gain, AVERAGE_W, LOAD, seed=1)


@pytest.mark.parametrize("average_w, load", [(0.0, LOAD), (math.nan, LOAD), (AVERAGE_W, -50.0)])
def test_bad_power_or_load_fails(average_w, load):
    with pytest.raises(LinearityError):
        table_evm_db(DRIVE, phase_table(0.02), average_w, load, seed=1)


# AM-PM

def test_phase_step():
    # Flat at 30 deg for three steps, then a 12 deg lead from step 4
    phase = np.radians([30.0, 30.2, 29.8, 30.0, 42.0, 42.0])
    gain = 5.0 * np.exp(1j * phase)
    assert am_pm_deg(gain, 4) == pytest.approx(12.0, abs=1e-9)
    assert am_pm_deg(np.conj(gain), 4) == pytest.approx(-12.0, abs=1e-9)
    np.testing.assert_allclose(phase_change_deg(gain), [0.0, 0.2, -0.2, 0.0, 12.0, 12.0], atol=1e-9)


def test_phase_unwraps_through_180():
    phase = np.radians([175.0, 175.0, 175.0, 179.0, -177.0, -170.0])
    assert am_pm_deg(np.exp(1j * phase), 5) == pytest.approx(15.0, abs=1e-9)


@pytest.mark.parametrize("gain, step", [
    (np.ones(6, dtype=complex), 2),
    (np.ones(6, dtype=complex), 6),
    (np.array([1, 1, np.nan, 1, 1], dtype=complex), 4),
    (np.array([1, 1, 1, 0, 1], dtype=complex), 4),
    (np.ones(3, dtype=complex), 3),
])
def test_am_pm_faults(gain, step):
    with pytest.raises(LinearityError):
        am_pm_deg(gain, step)

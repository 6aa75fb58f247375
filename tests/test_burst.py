import numpy as np
import pytest

from khumbu import burst, burst_bench, model
from khumbu.burst import BAND_HZ, BurstError, envelope, in_band_evm, ripple
from khumbu.errors import MeasurementError, ModelError
from khumbu.linearity import table_response
from khumbu.ofdm import OVERSAMPLE, SAMPLE_RATE, evm_db, ofdm_record
from khumbu.transistors import log_fault
from synth import jittered_time

F0 = 2.5e9
RATE = F0 / 16  # envelope grid of the synthetic records
START, STOP = 100e-9, 2100e-9


def tones(count, rng, low=-0.95 * BAND_HZ, high=0.95 * BAND_HZ):
    frequency = rng.uniform(low, high, count)
    amplitude = rng.rayleigh(1.0, count) * np.exp(2j * np.pi * rng.uniform(size=count))
    return frequency, amplitude


def play(frequency, amplitude, time, delay=0.0, slope_db_per_hz=0.0):
    # Each tone delayed and scaled on its own, so the channel is exact at any time
    scale = 10 ** (slope_db_per_hz * frequency / 20)
    phase = np.exp(2j * np.pi * np.outer(time - delay, frequency))
    return phase @ (amplitude * scale)


@pytest.fixture(scope="module")
def grid():
    return np.arange(int(round(2.2e-6 * RATE)) + 1) / RATE


@pytest.fixture(scope="module")
def signal(grid):
    frequency, amplitude = tones(120, np.random.default_rng(3))
    return frequency, amplitude, play(frequency, amplitude, grid)


# ENVELOPE

def test_envelope_of_a_modulated_carrier():
    rng = np.random.default_rng(5)
    time = jittered_time(400e-9, F0, 40, rng)
    wanted = (0.3 + 0.1j) + 0.05 * np.exp(2j * np.pi * 7e6 * time)
    wave = (np.real(wanted * np.exp(2j * np.pi * F0 * time)) + 0.7
            + 0.2 * np.cos(2 * np.pi * 2 * F0 * time + 0.4) + 0.1 * np.cos(2 * np.pi * 3 * F0 * time))
    grid, found = envelope(time, wave, F0, 50e-9, 350e-9)
    assert grid.size == 751
    assert grid[1] - grid[0] == pytest.approx(1 / F0)
    expected = (0.3 + 0.1j) + 0.05 * np.exp(2j * np.pi * 7e6 * grid)
    assert np.max(np.abs(found - expected)) < 1e-4


def test_envelope_needs_a_period_beyond_the_window():
    time = np.linspace(0, 100e-9, 10001)
    wave = np.cos(2 * np.pi * F0 * time)
    with pytest.raises(BurstError, match="not inside the record"):
        envelope(time, wave, F0, 0.0, 50e-9)
    with pytest.raises(BurstError, match="not inside the record"):
        envelope(time[:5000], wave[:5000], F0, 10e-9, 60e-9)


def test_envelope_rejects_a_coarse_or_broken_record():
    time = np.linspace(0, 100e-9, 10001)
    wave = np.cos(2 * np.pi * F0 * time)
    coarse = np.delete(np.arange(time.size), np.arange(5000, 5020))
    with pytest.raises(BurstError, match="time step"):
        envelope(time[coarse], wave[coarse], F0, 10e-9, 90e-9)
    broken = wave.copy()
    broken[300] = np.nan
    with pytest.raises(BurstError, match="NaN"):
        envelope(time, broken, F0, 10e-9, 90e-9)
    with pytest.raises(BurstError, match="samples"):
        envelope(time[:2], wave[:2], F0, 10e-9, 90e-9)
    with pytest.raises(BurstError, match="monotonic"):
        envelope(time[::-1], wave, F0, 10e-9, 90e-9)


# RIPPLE

def test_ripple_keeps_the_envelope_band_only():
    rng = np.random.default_rng(6)
    time = jittered_time(700e-9, F0, 40, rng)
    wave = (0.68 + 0.006 * np.sin(2 * np.pi * 5e6 * time) + 0.004 * np.sin(2 * np.pi * 23e6 * time + 1)
            + 0.08 * np.cos(2 * np.pi * F0 * time) + 0.03 * np.cos(2 * np.pi * 2 * F0 * time)
            + 0.01 * np.cos(2 * np.pi * 400e6 * time))
    found = ripple(time, wave, F0, 100e-9, 600e-9, margin=20e-9)
    grid = np.linspace(100e-9, 600e-9, 200001)
    kept = 0.006 * np.sin(2 * np.pi * 5e6 * grid) + 0.004 * np.sin(2 * np.pi * 23e6 * grid + 1)
    assert found == pytest.approx(np.ptp(kept), rel=0.01)


def test_ripple_of_a_flat_node_is_nil():
    time = np.linspace(0, 300e-9, 30001)
    wave = 1.2 + 0.1 * np.sin(2 * np.pi * F0 * time)
    assert ripple(time, wave, F0, 50e-9, 250e-9, margin=10e-9) < 1e-6


# GAIN AND DELAY

def test_gain_and_delay_are_removed(grid, signal):
    frequency, amplitude, reference = signal
    gain, delay = 7.3 * np.exp(-1.1j), 1.37e-9
    received = gain * play(frequency, amplitude, grid, delay)
    fit = in_band_evm(grid, reference, received, START, STOP)
    assert fit.evm_db < -60
    assert fit.delay_s == pytest.approx(delay, abs=2e-12)
    assert abs(fit.gain / gain - 1) < 1e-3
    assert abs(fit.tilt_db) < 1e-3


def test_a_lead_is_a_negative_delay(grid, signal):
    frequency, amplitude, reference = signal
    received = 2.0 * play(frequency, amplitude, grid, -2.6e-9)
    assert in_band_evm(grid, reference, received, START, STOP).delay_s == pytest.approx(-2.6e-9, abs=2e-12)


def test_delay_outside_the_search_fails(grid, signal):
    frequency, amplitude, reference = signal
    received = play(frequency, amplitude, grid, 30e-9)
    with pytest.raises(BurstError, match="end of the"):
        in_band_evm(grid, reference, received, START, STOP)


# ADDED ERROR

def chirp(time, low, high, delay=0.0):
    # Constant envelope, so that the window weights its power as it does a constant
    rate = (high - low) / (STOP - START)
    shifted = time - delay - START
    return np.exp(2j * np.pi * (low * shifted + 0.5 * rate * shifted ** 2))


def test_known_in_band_error(grid):
    low, high = -0.4 * BAND_HZ, 0.4 * BAND_HZ
    reference = chirp(grid, low, high)
    base = 3.0 * np.exp(0.4j) * chirp(grid, low, high, 0.8e-9)

    # The error is the same sweep moved up by 0.4 of the band, -30 dB below the signal
    error = np.sqrt(1e-3) * 3.0 * chirp(grid, low + 0.4 * BAND_HZ, high + 0.4 * BAND_HZ)
    found = in_band_evm(grid, reference, base + error, START, STOP).evm_db
    assert found == pytest.approx(-30.0, abs=0.1)

    # Twice the error power reads 3 dB higher, and the sign of the error does not matter
    doubled = in_band_evm(grid, reference, base + np.sqrt(2) * error, START, STOP).evm_db
    assert doubled - found == pytest.approx(3.01, abs=0.05)
    negative = in_band_evm(grid, reference, base - error, START, STOP).evm_db
    assert negative == pytest.approx(found, abs=0.05)


def test_error_outside_the_band_does_not_count(grid, signal):
    frequency, amplitude, reference = signal
    base = play(frequency, amplitude, grid)
    error_frequency, error_amplitude = tones(100, np.random.default_rng(12), 1.6 * BAND_HZ, 4 * BAND_HZ)
    far = play(error_frequency, error_amplitude, grid)
    inside = (grid >= START) & (grid <= STOP)
    level = np.sqrt(1e-2 * np.mean(np.abs(base[inside]) ** 2) / np.mean(np.abs(far[inside]) ** 2))
    assert in_band_evm(grid, reference, base + level * far, START, STOP).evm_db < -50


def test_tilt_is_reported_and_counted(grid, signal):
    frequency, amplitude, reference = signal
    tilt = 0.5  # dB, rising with frequency, band edge to band edge
    received = play(frequency, amplitude, grid, slope_db_per_hz=tilt / (2 * BAND_HZ))
    fit = in_band_evm(grid, reference, received, START, STOP)
    assert fit.tilt_db == pytest.approx(tilt, abs=0.02)
    falling = play(frequency, amplitude, grid, slope_db_per_hz=-tilt / (2 * BAND_HZ))
    assert in_band_evm(grid, reference, falling, START, STOP).tilt_db == pytest.approx(-tilt, abs=0.02)

    # The tilt stays as error, near what one gain leaves of it tone by tone;
    # the window couples neighbouring tones, so this is no tighter than 1 dB
    power = np.abs(amplitude) ** 2
    scale = 10 ** (tilt / (2 * BAND_HZ) * frequency / 20)
    best = np.sum(power * scale) / np.sum(power)
    expected = 10 * np.log10(np.sum(power * (scale - best) ** 2) / (best ** 2 * np.sum(power)))
    assert fit.evm_db == pytest.approx(expected, abs=1.0)


# MEMORYLESS TABLE

def test_memoryless_table_gives_its_ofdm_evm():
    samples, symbols = ofdm_record(seed=1)
    drive = 0.05 * 10 ** (np.arange(30) / 20)
    gain = 5.0 * (1 - 0.4 * (drive / drive[-1]) ** 2) * np.exp(0.6j * (drive / drive[-1]) ** 2)
    scale = 0.8 * drive[-1] / np.abs(samples).max()
    reference = scale * samples
    received = table_response(drive, gain, np.abs(reference)) * np.exp(1j * np.angle(reference))
    expected = evm_db(received, symbols)

    rate = SAMPLE_RATE * OVERSAMPLE
    time = np.arange(samples.size) / rate
    fit = in_band_evm(time, reference, received, 20e-9, time[-1] - 20e-9)
    assert fit.evm_db == pytest.approx(expected, abs=0.1)
    assert -30 < expected < -25
    assert abs(fit.delay_s) < 0.5e-9


# BROKEN RECORDS

def test_broken_records_fail(grid, signal):
    _, _, reference = signal
    received = 2 * reference
    with pytest.raises(BurstError, match="not inside the record"):
        in_band_evm(grid, reference, received, START, 2.5e-6)
    with pytest.raises(BurstError, match="one length|on the time grid"):
        in_band_evm(grid, reference, received[:-100], START, STOP)
    with pytest.raises(BurstError, match="samples"):
        in_band_evm(grid[:0], reference[:0], received[:0], START, STOP)
    broken = received.copy()
    broken[200] = np.nan
    with pytest.raises(BurstError, match="NaN"):
        in_band_evm(grid, reference, broken, START, STOP)
    skewed = grid.copy()
    skewed[200:] += 0.3 / RATE
    with pytest.raises(BurstError, match="uniform"):
        in_band_evm(skewed, reference, received, START, STOP)
    with pytest.raises(BurstError, match="nothing in the band"):
        in_band_evm(grid, reference, 0 * received, START, STOP)
    with pytest.raises(BurstError, match="reach"):
        in_band_evm(grid, reference, received, 5e-9, STOP)
    with pytest.raises(BurstError, match="resolves"):
        in_band_evm(grid, reference, received, START, START + 100e-9)


def test_band_edge_is_the_outermost_subcarrier():
    assert burst.BAND_HZ == pytest.approx(840 * 22.4e6 / 2048)


# BENCH PARTS

def test_record_is_scaled_to_the_table_and_backed_off():
    drive = 0.02 * 10 ** (np.arange(39) / 20)
    gain = np.full(drive.size, 6.0 * np.exp(0.3j))
    average_w = 1e-3 * 10 ** 0.5
    times, values = burst_bench.record(drive, gain, average_w, 0.0)
    assert times[1] - times[0] == pytest.approx(1 / (SAMPLE_RATE * OVERSAMPLE))
    assert times[-1] >= burst_bench.RAMP_S + burst_bench.SETTLE_S + burst_bench.WINDOW_S

    start, stop = burst_bench.window()
    inside = (times >= start - burst_bench.LEAD_S) & (times <= stop - burst_bench.LEAD_S)
    output_w = np.mean(np.abs(6.0 * values[inside]) ** 2) / 100.0
    assert output_w == pytest.approx(average_w, rel=1e-6)
    _, lower = burst_bench.record(drive, gain, average_w, 20.0)
    np.testing.assert_allclose(lower, 0.1 * values, rtol=1e-9)


def test_record_past_the_table_fails():
    drive = 0.02 * 10 ** (np.arange(5) / 20)
    with pytest.raises(ModelError, match="burst scale"):
        burst_bench.record(drive, np.full(5, 6.0 + 0j), 1e-3 * 10 ** 0.5, 0.0)


def test_record_source_reads_back():
    times = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9])
    values = np.array([0.1, -0.2, 0.3, 0.0, 1e-3, -5.0])
    text = burst_bench._b_source("bi", "burst_i", times, values)
    assert text.startswith("bi burst_i 0 v = pwl(time,\n")
    assert text.rstrip().endswith(")")
    body = text.split("pwl(time,")[1].replace("\n+ ", " ").replace(",", " ").replace(")", " ")
    numbers = [float(token) for token in body.split()]
    np.testing.assert_allclose(numbers, np.column_stack((times, values)).ravel())


def test_negative_backoff_fails():
    with pytest.raises(MeasurementError, match="backoff"):
        burst_bench.measure(["--backoff-db", "-3"])


@pytest.mark.parametrize("text", [
    "Initial Transient Solution\ndoAnalyses: TRAN:  Timestep too small; time = 2.1e-06\n",
    "Error: no such vector vout\n",
    "tran simulation(s) aborted\n",
])
def test_stopped_or_failed_runs_are_found(text):
    assert log_fault("Note: Compatibility modes selected: hs a\n" + text)


def test_clean_log_has_no_fault():
    text = ("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n"
            "Initial Transient Solution\n")
    assert log_fault(text) is None


# WHOLE BURST THROUGH A TABLE

DELAY_S = 0.7e-9


def table_burst(drive, gain, average_w, output_scale=1.0, stop=None):
    """Burst vectors of a memoryless table behind a fixed delay, as burst.inc writes them."""
    times, values = burst_bench.record(drive, gain, average_w, 0.0)
    end = burst_bench.window()[1] + burst_bench.TAIL_S
    time = jittered_time(end if stop is None else stop, F0, 40, np.random.default_rng(8))

    def source(at):
        ramp = 0.5 - 0.5 * np.cos(np.pi * np.clip((at - burst_bench.LEAD_S) / burst_bench.RAMP_S, 0, 1))
        held = burst_bench.LEAD_S + times
        return ramp * (np.interp(at, held, values.real) + 1j * np.interp(at, held, values.imag))

    carrier = np.exp(2j * np.pi * F0 * time)
    emf = source(time)
    late = source(time - DELAY_S)
    played = output_scale * table_response(drive, gain, np.abs(late)) * np.exp(1j * np.angle(late))
    vectors = {
        "esp": 0.5 * np.real(emf * carrier), "esn": -0.5 * np.real(emf * carrier),
        "vout": np.real(played * carrier * np.exp(-2j * np.pi * F0 * DELAY_S)),
        "vrail": 0.7 + 0.005 * np.sin(2 * np.pi * 3e6 * time) + 0.05 * np.real(carrier ** 2),
        "vcas": 1.9 + 0.004 * np.sin(2 * np.pi * 11e6 * time) + 0.02 * np.real(carrier),
        "gsense": 0.6 + 0.002 * np.sin(2 * np.pi * 17e6 * time + 0.5),
        "pdc_vdd": 0.016 + 0.002 * np.real(carrier),
        "pdc_vdd_pa": 0.05 + 0.01 * np.real(carrier ** 2),
    }
    return {"time": time, **vectors}


@pytest.fixture(scope="module")
def compress_table():
    # The compress steps of a class-AB stage, gain expansion and AM-PM included
    drive = np.sqrt(8 * 100 * 1e-6) * 10 ** (np.arange(39) / 20)
    params = dict(g0=4.0, dip=0.25, adip=0.15, expand=0.8, aexpand=0.35, asat=0.45, sharpness=3.0,
                  lead=30.0, lag=45.0, alag=0.42)
    return drive, model.response(params, drive) / drive, 1e-3 * 10 ** 0.5


def test_memoryless_burst_has_no_memory(compress_table):
    drive, gain, average_w = compress_table
    figures = dict(burst_bench.analyse(table_burst(drive, gain, average_w), drive, gain, 5.0).figures)
    assert -40 < figures["burst_table_evm_db"] < -20
    assert figures["burst_evm_db"] == pytest.approx(figures["burst_table_evm_db"], abs=0.05)
    assert abs(figures["burst_memory_db"]) < 0.05
    assert figures["burst_output_dbm"] == pytest.approx(5.0, abs=0.2)
    assert figures["rail_ripple_mv"] == pytest.approx(10.0, rel=0.02)
    assert figures["vcas_ripple_mv"] == pytest.approx(8.0, rel=0.02)
    assert figures["gsense_ripple_mv"] == pytest.approx(4.0, rel=0.02)
    assert figures["burst_pdc_vdd_mw"] == pytest.approx(16.0, rel=1e-3)
    assert figures["burst_pdc_vdd_pa_mw"] == pytest.approx(50.0, rel=1e-3)


def test_linear_burst_gives_its_delay(compress_table):
    drive, _, average_w = compress_table
    gain = np.full(drive.size, 4.0 * np.exp(-0.5j))
    figures = dict(burst_bench.analyse(table_burst(drive, gain, average_w), drive, gain, 5.0).figures)
    assert figures["burst_evm_db"] < -80
    assert figures["burst_delay_ns"] == pytest.approx(0.7, abs=1e-3)
    assert abs(figures["burst_tilt_db"]) < 1e-3


def test_burst_off_its_level_fails(compress_table):
    drive, gain, average_w = compress_table
    data = table_burst(drive, gain, average_w, output_scale=10 ** (1.5 / 20))
    with pytest.raises(BurstError, match="averages"):
        burst_bench.analyse(data, drive, gain, 5.0)


def test_burst_stopped_early_fails(compress_table):
    drive, gain, average_w = compress_table
    data = table_burst(drive, gain, average_w, stop=2.0e-6)
    with pytest.raises(BurstError, match="not inside the record"):
        burst_bench.analyse(data, drive, gain, 5.0)

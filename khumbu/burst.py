import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import minimize_scalar
from scipy.signal import butter, sosfiltfilt
from scipy.signal.windows import tukey

from khumbu.errors import MeasurementError
from khumbu.ofdm import FFT_SIZE, SAMPLE_RATE, USED_CARRIERS

BAND_HZ = (USED_CARRIERS // 2) * SAMPLE_RATE / FFT_SIZE  # outermost occupied subcarrier
ENVELOPE_HZ = 60e6  # bias-node ripple band
POINTS_PER_PERIOD = 32
LARGEST_GAP = 0.25  # periods
TAPER = 0.2  # share of the window under the Tukey tapers
DELAY_POINTS = 41
LARGEST_DELAY_S = 10e-9
UNIFORM_TOLERANCE = 1e-6  # of a sample interval
LEAST_BINS = 5
LEAST_LOW_PASS_POINTS = 64


class BurstError(MeasurementError):
    """A burst record cannot give an envelope, an EVM or a ripple."""


@dataclass(frozen=True)
class BurstFit:
    evm_db: float  # in-band error power over in-band signal power
    gain: complex  # received over reference
    delay_s: float  # received behind reference
    tilt_db: float  # fitted magnitude slope of the gain, band edge to band edge


# WAVEFORM CHECKS

def _real_waveform(time, wave):
    time = np.asarray(time)
    wave = np.asarray(wave)
    if time.ndim != 1 or wave.ndim != 1 or time.size != wave.size:
        raise BurstError(f"time and waveform must be 1-D of one length, got {time.shape} and {wave.shape}")
    if time.size < 4:
        raise BurstError(f"waveform has {time.size} samples")
    if np.iscomplexobj(time) or np.iscomplexobj(wave):
        raise BurstError("time and waveform must be real")
    time = time.astype(float)
    wave = wave.astype(float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise BurstError("waveform holds NaN or inf")
    if np.any(np.diff(time) < 0):
        raise BurstError("time is not monotonic")
    return time, wave


def _uniform_envelope(time, envelope, name):
    time = np.asarray(time)
    envelope = np.asarray(envelope)
    if time.ndim != 1 or envelope.shape != time.shape:
        raise BurstError(f"{name} must be 1-D on the time grid, got {envelope.shape} against {time.shape}")
    if time.size < 4:
        raise BurstError(f"{name} has {time.size} samples")
    if np.iscomplexobj(time):
        raise BurstError("time must be real")
    time = time.astype(float)
    envelope = envelope.astype(complex)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(envelope))):
        raise BurstError(f"{name} holds NaN or inf")
    step = (time[-1] - time[0]) / (time.size - 1)
    if not step > 0 or np.max(np.abs(np.diff(time) - step)) > UNIFORM_TOLERANCE * step:
        raise BurstError(f"{name} is not sampled on a uniform rising grid")
    return time, envelope, step


def _fine_grid(time, wave, f0, start, stop):
    """Cubic resampling, POINTS_PER_PERIOD a period, over whole periods from start."""
    time, wave = _real_waveform(time, wave)
    if not (math.isfinite(f0) and f0 > 0):
        raise BurstError(f"carrier {f0!r} must be positive and finite")
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise BurstError(f"window [{start!r}, {stop!r}] is empty")
    period = 1.0 / f0
    periods = math.floor((stop - start) * f0 + 1e-6)
    if periods < 2:
        raise BurstError("window holds fewer than two carrier periods")

    # One period beyond each end feeds the averaging filters
    first_time = start - period
    last_time = start + (periods + 1) * period
    tolerance = 1e-4 * period
    if first_time < time[0] - tolerance or last_time > time[-1] + tolerance:
        raise BurstError(f"window [{start:.6e}, {stop:.6e}] s and a period each side are not "
                         f"inside the record [{time[0]:.6e}, {time[-1]:.6e}] s")
    first = max(int(np.searchsorted(time, first_time, side="right")) - 4, 0)
    last = min(int(np.searchsorted(time, last_time, side="left")) + 4, time.size)
    time, wave = time[first:last], wave[first:last]
    gap = float(np.max(np.diff(time)))
    if gap > LARGEST_GAP * period:
        raise BurstError(f"time step of {gap * f0:.3g} periods, at most {LARGEST_GAP} is allowed")
    keep = np.concatenate(([True], np.diff(time) > 0))
    spline = CubicSpline(time[keep], wave[keep])

    count = (periods + 2) * POINTS_PER_PERIOD + 1
    fine = first_time + np.arange(count) * (period / POINTS_PER_PERIOD)
    return fine, spline(fine), periods


def _period_average(values):
    # Two one-period boxcars, whose nulls fall on the carrier and every harmonic
    box = np.ones(POINTS_PER_PERIOD) / POINTS_PER_PERIOD
    kernel = np.convolve(box, box)
    averaged = np.convolve(values, kernel, mode="valid")

    # Output k is centred on fine point k + POINTS_PER_PERIOD - 1, so whole
    # periods from the first period past the margin fall at stride points.
    return averaged[1::POINTS_PER_PERIOD]


# ENVELOPE AND RIPPLE

def envelope(time, wave, f0, start, stop):
    """Complex envelope A of wave = Re(A exp(j 2 pi f0 t)), one sample a carrier period.

    The carrier and its harmonics are taken out by averaging over two
    carrier periods. Returns (grid, envelope) over whole periods from start.
    """
    fine, values, periods = _fine_grid(time, wave, f0, start, stop)
    mixed = 2.0 * values * np.exp(-2j * np.pi * f0 * fine)
    averaged = _period_average(mixed)[:periods + 1]
    grid = start + np.arange(periods + 1) / f0
    return grid, averaged


def baseband(time, wave, f0, start, stop, corner_hz=ENVELOPE_HZ):
    """wave below corner_hz, its carrier and harmonics removed, one sample a period."""
    fine, values, periods = _fine_grid(time, wave, f0, start, stop)
    averaged = _period_average(values)[:periods + 1]
    if not 0 < corner_hz < 0.25 * f0:
        raise BurstError(f"low-pass corner {corner_hz!r} must lie below a quarter of the carrier")
    if averaged.size < LEAST_LOW_PASS_POINTS:
        raise BurstError(f"window of {averaged.size} periods is too short for the envelope low-pass")
    sections = butter(4, corner_hz, fs=f0, output="sos")
    return start + np.arange(periods + 1) / f0, sosfiltfilt(sections, averaged)


def ripple(time, wave, f0, start, stop, margin, corner_hz=ENVELOPE_HZ):
    """Peak-to-peak of wave in [start, stop] inside the envelope band.

    The low-pass runs from margin before start to margin after stop, so that
    its edges fall outside the window.
    """
    if not (math.isfinite(margin) and margin >= 0):
        raise BurstError(f"margin {margin!r} must not be negative")
    grid, low = baseband(time, wave, f0, start - margin, stop + margin, corner_hz)
    inside = (grid >= start - 1e-6 / f0) & (grid <= stop + 1e-6 / f0)
    return float(np.ptp(low[inside]))


# IN-BAND EVM

def _in_band(size, step, band_hz):
    frequency = np.fft.fftfreq(size, step)
    bins = np.flatnonzero(np.abs(frequency) <= band_hz * (1 + 1e-9))
    if bins.size < LEAST_BINS:
        raise BurstError(f"window of {size * step * 1e9:.4g} ns resolves {bins.size} bins "
                         f"within +-{band_hz / 1e6:.4g} MHz, at least {LEAST_BINS} are needed")
    return frequency[bins], bins


def in_band_evm(time, reference, received, start, stop, band_hz=BAND_HZ,
                largest_delay_s=LARGEST_DELAY_S):
    """In-band EVM of a received envelope against its reference.

    Both envelopes share one uniform time grid. One complex gain and one
    delay (fractional, the reference interpolated by cubic spline) are
    fitted to the spectrum inside +-band_hz over [start, stop] and removed.
    No other linear channel is removed, so the gain's tilt and ripple across
    the band count as error; the tilt is returned with the fit. Both records
    are weighted by one Tukey window before the transform, so that content
    outside the band does not leak into it.
    """
    time, reference, step = _uniform_envelope(time, reference, "reference")
    _, received, _ = _uniform_envelope(time, received, "received")
    if not (math.isfinite(largest_delay_s) and largest_delay_s > 0):
        raise BurstError(f"largest delay {largest_delay_s!r} must be positive")
    if not (math.isfinite(band_hz) and band_hz > 0):
        raise BurstError(f"band {band_hz!r} must be positive")
    tolerance = 1e-6 * step
    inside = np.flatnonzero((time >= start - tolerance) & (time <= stop + tolerance))
    if inside.size < 4 or not (math.isfinite(start) and math.isfinite(stop)):
        raise BurstError(f"window [{start!r}, {stop!r}] holds no stretch of the record")
    if time[inside[0]] - start > step or stop - time[inside[-1]] > step:
        raise BurstError(f"window [{start:.6e}, {stop:.6e}] s is not inside the record "
                         f"[{time[0]:.6e}, {time[-1]:.6e}] s")
    window_time = time[inside]
    if window_time[0] - largest_delay_s < time[0] - tolerance or \
            window_time[-1] + largest_delay_s > time[-1] + tolerance:
        raise BurstError(f"the reference must reach {largest_delay_s * 1e9:.4g} ns beyond each "
                         "end of the window for the delay search")

    frequency, bins = _in_band(inside.size, step, band_hz)
    weight = tukey(inside.size, TAPER)
    wanted = np.fft.fft(weight * received[inside])[bins]
    if not np.any(wanted):
        raise BurstError("received envelope carries nothing in the band")
    spline = CubicSpline(time, reference)

    def delayed(delay):
        spectrum = np.fft.fft(weight * spline(window_time - delay))[bins]
        power = np.vdot(spectrum, spectrum).real
        if power == 0:
            raise BurstError("reference envelope carries nothing in the band")
        return spectrum, np.vdot(spectrum, wanted) / power

    def residual(delay):
        spectrum, gain = delayed(delay)
        error = wanted - gain * spectrum
        return np.vdot(error, error).real

    # Coarse search, then a bounded refinement about the best point
    delays = np.linspace(-largest_delay_s, largest_delay_s, DELAY_POINTS)
    costs = np.array([residual(delay) for delay in delays])
    best = int(np.argmin(costs))
    if best in (0, delays.size - 1):
        raise BurstError(f"the best delay lies at the end of the +-{largest_delay_s * 1e9:.4g} ns "
                         "search range")
    spacing = delays[1] - delays[0]
    refined = minimize_scalar(residual, bounds=(delays[best] - spacing, delays[best] + spacing),
                              method="bounded", options={"xatol": 1e-6 * spacing})
    delay = float(refined.x)
    spectrum, gain = delayed(delay)
    fitted = gain * spectrum
    error = wanted - fitted
    error_power = np.vdot(error, error).real
    if error_power == 0:
        raise BurstError("error is exactly zero, so EVM has no value in dB")
    evm = 10.0 * math.log10(error_power / np.vdot(fitted, fitted).real)
    return BurstFit(evm_db=evm, gain=complex(gain), delay_s=delay,
                    tilt_db=_tilt_db(frequency, spectrum, wanted, band_hz))


def _tilt_db(frequency, reference, received, band_hz):
    """Slope of 20 log10 |received / reference| against frequency, across the band.

    Each bin is weighted by the reference's power in it.
    """
    power = np.abs(reference) ** 2
    usable = (power > 0) & (received != 0)
    if np.count_nonzero(usable) < 3:
        raise BurstError("too few bins carry both records to fit a tilt")
    gain_db = 20.0 * np.log10(np.abs(received[usable] / reference[usable]))
    slope = np.polyfit(frequency[usable], gain_db, 1, w=np.sqrt(power[usable]))[0]
    return float(slope * 2.0 * band_hz)

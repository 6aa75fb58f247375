import math

import numpy as np
from scipy.optimize import brentq

from khumbu.errors import LinearityError
from khumbu.ofdm import OVERSAMPLE, evm_db, ofdm_record

FLAT_STEPS = 3


def _table(drive, gain):
    drive = np.asarray(drive)
    gain = np.asarray(gain)
    if drive.ndim != 1 or gain.ndim != 1 or drive.size != gain.size:
        raise LinearityError(f"drive and gain must be 1-D of one length, got {drive.shape} and {gain.shape}")
    if drive.size < 2:
        raise LinearityError(f"table has {drive.size} steps, at least 2 are needed")
    if np.iscomplexobj(drive):
        raise LinearityError("drive amplitude must be real")
    drive = drive.astype(float)
    gain = gain.astype(complex)
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(gain))):
        raise LinearityError("table holds NaN or inf")
    if drive[0] <= 0 or np.any(np.diff(drive) <= 0):
        raise LinearityError("drive amplitude must be positive and rise at every step")
    if np.any(gain == 0):
        raise LinearityError("table holds a zero gain, which has no phase")
    return drive, gain


def phase_change_deg(gain, flat_steps=FLAT_STEPS):
    """Phase of each step against the mean of the first flat_steps, in degrees.

    Signed: positive when the output phase leads as drive rises. The phase
    is unwrapped from step to step, so it may pass 180 degrees.
    """
    gain = np.asarray(gain)
    if gain.ndim != 1 or gain.size < flat_steps + 1:
        raise LinearityError(f"gain must be 1-D with more than {flat_steps} steps, got shape {gain.shape}")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise LinearityError("gain holds NaN, inf or zero")
    phase = np.unwrap(np.angle(gain))
    return np.degrees(phase - phase[:flat_steps].mean())


def am_pm_deg(gain, step, flat_steps=FLAT_STEPS):
    """Signed phase change from the mean of the first flat_steps to step, in degrees."""
    if not (isinstance(step, (int, np.integer)) and flat_steps <= step < np.asarray(gain).size):
        raise LinearityError(f"step {step!r} is not a step after the small-signal ones")
    return float(phase_change_deg(gain, flat_steps)[step])


def table_response(drive, gain, amplitude):
    """Output amplitude (complex) of a memoryless table at input amplitudes.

    Magnitude and unwrapped phase of the gain are interpolated linearly in
    drive amplitude. Below the first step the first step's gain holds. An
    amplitude past the last step raises, since the table says nothing there.
    """
    drive, gain = _table(drive, gain)
    amplitude = np.asarray(amplitude, dtype=float)
    if not np.all(np.isfinite(amplitude)) or np.any(amplitude < 0):
        raise LinearityError("input amplitude must be finite and not negative")
    largest = float(amplitude.max(initial=0.0))
    if largest > drive[-1]:
        raise LinearityError(f"input amplitude reaches {largest:.6g}, past the table's last "
                             f"step {drive[-1]:.6g}, and is never clamped")
    magnitude = np.interp(amplitude, drive, np.abs(gain))
    phase = np.interp(amplitude, drive, np.unwrap(np.angle(gain)))
    return amplitude * magnitude * np.exp(1j * phase)


def record_scale(response, envelope, largest, average_w, load_ohms):
    """Scale of an envelope at which a memoryless response averages average_w.

    response maps input amplitudes to complex output amplitudes (peak volts
    across load_ohms). largest is the greatest input amplitude it is known
    for: a record whose peaks would pass it raises, and is never clipped.
    """
    if not (math.isfinite(average_w) and average_w > 0):
        raise LinearityError(f"average output power {average_w!r} must be positive")
    if not (math.isfinite(load_ohms) and load_ohms > 0):
        raise LinearityError(f"load {load_ohms!r} must be positive")
    envelope = np.asarray(envelope, dtype=float)
    if envelope.size == 0 or not np.all(np.isfinite(envelope)) or envelope.max() <= 0:
        raise LinearityError("envelope is empty, not finite or all zero")

    def average(scale):
        output = response(scale * envelope)
        return float(np.mean(np.abs(output) ** 2) / (2.0 * load_ohms))

    widest = largest / envelope.max()
    reach = average(widest)
    if reach < average_w:
        raise LinearityError(f"the record's peaks pass the drive range before the output "
                             f"averages {1e3 * average_w:.4g} mW (at most {1e3 * reach:.4g} mW)")
    smallest = 1e-6 * widest
    if average(smallest) >= average_w:
        raise LinearityError("the wanted average power is reached below the drive range")
    return brentq(lambda value: math.log(average(value) / average_w), smallest, widest,
                  xtol=1e-12 * widest, rtol=1e-12)


def table_evm_db(drive, gain, average_w, load_ohms, seed, oversample=OVERSAMPLE):
    """EVM of a stepped-drive AM-AM and AM-PM table on the seeded OFDM record.

    drive is the input amplitude of each step (peak, rising) and gain the
    complex output amplitude over it, the output in peak volts across
    load_ohms. The record is scaled so that the table's output carries
    average_w on average. A record whose peaks pass the last step raises:
    it is never clipped or backed off.
    """
    drive, gain = _table(drive, gain)
    samples, symbols = ofdm_record(seed=seed, oversample=oversample)
    envelope = np.abs(samples)
    carrier = np.exp(1j * np.angle(samples))

    def response(amplitude):
        return table_response(drive, gain, amplitude)

    scale = record_scale(response, envelope, drive[-1], average_w, load_ohms)
    received = response(scale * envelope) * carrier
    return evm_db(received, symbols, oversample)

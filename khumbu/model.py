import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from khumbu.compress import FLAT_STEPS, compression
from khumbu.errors import CompressionError, LinearityError, ModelError
from khumbu.linearity import record_scale, table_response
from khumbu.ofdm import OVERSAMPLE, ofdm_record
from khumbu.tone import dbm

# The equations and parameter names of model/khumbu_pa.va. Amplitudes are the
# differential source EMF in peak volts, phases in degrees.
PARAMETERS = ("g0", "dip", "adip", "expand", "aexpand", "asat", "sharpness",
              "lead", "lag", "alag")

SOURCE_OHMS = 100.0  # differential
LOAD_OHMS = 50.0

# Fit
PAST_OP1DB_STEPS = 2  # gain held in dB up to this many steps past the 1-dB step
GAIN_WEIGHT = 0.03  # per dB, against the record's relative complex error
RECORD_POINTS = 1500


def _shape(drive2, knee, order):
    power = drive2 ** (order / 2)
    return power / (power + knee ** order)


def response(params, amplitude):
    """Complex output amplitude of the model at input amplitudes."""
    p = _checked(params)
    amplitude = np.asarray(amplitude, dtype=float)
    drive2 = amplitude ** 2

    knee = (1.0 + (drive2 / p["asat"] ** 2) ** p["sharpness"]) ** (-0.5 / p["sharpness"])
    gain = p["g0"] * knee * (1.0 - p["dip"] * _shape(drive2, p["adip"], 2)
                             + p["expand"] * _shape(drive2, p["aexpand"], 2))
    phase = np.radians(p["lead"] * drive2 / p["asat"] ** 2 * knee ** 2
                       - p["lag"] * _shape(drive2, p["alag"], 4))
    return amplitude * gain * np.exp(1j * phase)


def _checked(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    values = {name: float(params[name]) for name in PARAMETERS}
    if not all(math.isfinite(value) for value in values.values()):
        raise ModelError("model parameters must be finite")
    for name in ("g0", "adip", "aexpand", "asat", "alag"):
        if values[name] <= 0:
            raise ModelError(f"model parameter {name} must be positive, got {values[name]}")
    if not 0 <= values["dip"] < 1 or values["expand"] < 0 or values["sharpness"] < 1:
        raise ModelError("dip must lie in [0, 1), expand must not be negative and sharpness "
                         "must be at least 1")
    return values


def op1db(drive, gain):
    """Compression of a stepped drive, drive in peak source EMF and gain to rf_out."""
    drive = np.asarray(drive, dtype=float)
    gain = np.asarray(gain)
    available = dbm(drive ** 2 / (8.0 * SOURCE_OHMS))
    output = dbm(np.abs(drive * gain) ** 2 / (2.0 * LOAD_OHMS))
    try:
        return compression(available, output)
    except CompressionError as error:
        raise ModelError(f"stepped drive: {error}") from error


@dataclass(frozen=True)
class Fit:
    params: dict
    scale: float  # record scale at which the table gives the wanted average output
    rms_error: float  # relative complex error on the record's envelope


def fit(drive, gain, average_w, seed, oversample=OVERSAMPLE):
    """Model parameters fitted to a stepped-drive AM-AM and AM-PM table.

    The complex error is taken on the seeded OFDM record's envelope at the
    level where the table averages average_w, so every part of the curve
    counts as much as the record's power that passes through it. The gain in
    dB is also held on every step up to two past the 1-dB step, so that the
    model compresses where the table does.
    """
    drive = np.asarray(drive, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if drive.ndim != 1 or drive.shape != gain.shape or drive.size < FLAT_STEPS + 2:
        raise ModelError(f"table needs drive and gain of one length above {FLAT_STEPS + 1}, "
                         f"got {drive.shape} and {gain.shape}")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(gain))) or np.any(gain == 0):
        raise ModelError("table holds NaN, inf or a zero gain")
    if drive[0] <= 0 or np.any(np.diff(drive) <= 0):
        raise ModelError("drive must be positive and rise at every step")

    # The table's small-signal phase is taken out here, and what is left of a
    # constant phase is fitted with the parameters and then dropped, since the
    # model carries none and neither OP1dB nor EVM depends on it
    gain = gain * np.exp(-1j * np.angle(gain[:FLAT_STEPS].mean()))
    compressed = op1db(drive, gain)
    held = slice(0, min(compressed.step + PAST_OP1DB_STEPS + 1, drive.size))

    # Record envelope at the table's own level
    samples, _ = ofdm_record(seed=seed, oversample=oversample)
    envelope = np.abs(samples)
    try:
        scale = record_scale(lambda a: table_response(drive, gain, a), envelope, drive[-1],
                             average_w, LOAD_OHMS)
        amplitude = np.sort(scale * envelope)
        amplitude = amplitude[np.linspace(0, amplitude.size - 1, RECORD_POINTS).astype(int)]
    except LinearityError as error:
        raise ModelError(str(error)) from error

    # A spline in log drive, held below the first step, so that the fit is not
    # bent by the kinks of a straight-line table
    position = np.log(np.maximum(amplitude, drive[0]))
    magnitude = CubicSpline(np.log(drive), np.abs(gain))(position)
    phase = CubicSpline(np.log(drive), np.unwrap(np.angle(gain)))(position)
    wanted = amplitude * magnitude * np.exp(1j * phase)
    norm = math.sqrt(np.mean(np.abs(wanted) ** 2) * amplitude.size)
    step_gain_db = 20.0 * np.log10(np.abs(gain[held]))

    def residuals(values):
        params = dict(zip(PARAMETERS, values[:-1]))
        error = (response(params, amplitude) * np.exp(1j * values[-1]) - wanted) / norm
        model_db = 20.0 * np.log10(np.abs(response(params, drive[held])) / drive[held])
        return np.concatenate((error.real, error.imag, GAIN_WEIGHT * (model_db - step_gain_db)))

    # Bounds and starts from the table's own scale
    small = float(np.abs(gain[:FLAT_STEPS]).mean())
    knee = float(drive[compressed.step])
    low = dict(g0=0.5 * small, dip=0.0, adip=drive[0], expand=0.0, aexpand=drive[0],
               asat=0.1 * knee, sharpness=1.0, lead=-360.0, lag=-360.0,
               alag=drive[0])
    high = dict(g0=2.0 * small, dip=0.9, adip=drive[-1], expand=5.0, aexpand=drive[-1],
                asat=drive[-1], sharpness=20.0, lead=360.0, lag=360.0,
                alag=4.0 * drive[-1])
    bounds = ([low[name] for name in PARAMETERS] + [-math.pi],
              [high[name] for name in PARAMETERS] + [math.pi])
    best = None
    for expansion_knee in (0.5 * knee, knee):
        start = dict(g0=small, dip=0.1, adip=0.3 * knee, expand=0.5, aexpand=expansion_knee,
                     asat=0.8 * knee, sharpness=4.0, lead=20.0, lag=30.0,
                     alag=0.8 * knee)
        values = [start[name] for name in PARAMETERS] + [0.0]
        result = least_squares(residuals, values, bounds=bounds, x_scale="jac")
        if best is None or result.cost < best.cost:
            best = result
    if not best.success:
        raise ModelError(f"fit did not converge: {best.message}")

    params = dict(zip(PARAMETERS, (float(value) for value in best.x[:-1])))
    count = amplitude.size
    rms = math.sqrt(float(np.sum(best.fun[:2 * count] ** 2)))
    return Fit(params=params, scale=float(scale), rms_error=rms)


def model_card(params, name="khumbu_pa_fit"):
    """ngspice .model line of the OSDI device with these parameters."""
    p = _checked(params)
    values = " ".join(f"{key}={p[key]:.12g}" for key in PARAMETERS)
    return f".model {name} khumbu_pa {values}"

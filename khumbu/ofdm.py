import numpy as np

from khumbu.errors import OfdmError

FFT_SIZE = 2048
SAMPLE_RATE = 22.4e6  # Hz, before oversampling
USED_CARRIERS = 1681  # centred span -840 to +840, as in the 2048-point profile of IEEE 802.16
DATA_CARRIERS = USED_CARRIERS - 1  # the DC subcarrier inside the span is left empty
CP_FRACTION = 1 / 8
SYMBOLS = 4
OVERSAMPLE = 4
QAM_ORDER = 64


def carrier_offsets():
    """Modulated subcarrier numbers, ascending, DC excluded."""
    half = USED_CARRIERS // 2
    return np.concatenate((np.arange(-half, 0), np.arange(1, half + 1)))


def _layout(oversample):
    if not (isinstance(oversample, (int, np.integer)) and oversample >= 1):
        raise OfdmError(f"oversampling factor {oversample!r} must be a positive integer")
    size = FFT_SIZE * oversample
    prefix = int(round(FFT_SIZE * CP_FRACTION)) * oversample
    bins = np.mod(carrier_offsets(), size)
    scale = size / np.sqrt(DATA_CARRIERS)  # unit mean power for a unit-power constellation
    return size, prefix, bins, scale


def qam64(count, rng):
    """Random 64-QAM points of unit mean power."""
    index = rng.integers(0, QAM_ORDER, size=count)
    levels = 2 * np.arange(8) - 7
    return (levels[index % 8] + 1j * levels[index // 8]) / np.sqrt(42.0)


def modulate(symbols, oversample=OVERSAMPLE):
    """Baseband samples at oversample * 22.4 MS/s for symbols of shape (n, 1680)."""
    symbols = np.asarray(symbols)
    if symbols.ndim != 2 or symbols.shape[1] != DATA_CARRIERS or symbols.shape[0] < 1:
        raise OfdmError(f"symbols must have shape (n, {DATA_CARRIERS}), got {symbols.shape}")
    if not np.all(np.isfinite(symbols)):
        raise OfdmError("symbols hold NaN or inf")
    size, prefix, bins, scale = _layout(oversample)

    # Zero-padded spectrum
    spectrum = np.zeros((symbols.shape[0], size), dtype=complex)
    spectrum[:, bins] = symbols
    useful = np.fft.ifft(spectrum, axis=1) * scale
    return np.concatenate((useful[:, size - prefix:], useful), axis=1).ravel()


def ofdm_record(seed, symbols=SYMBOLS, oversample=OVERSAMPLE):
    """Seeded 64-QAM OFDM record.

    Returns (samples, transmitted), the complex baseband samples at
    oversample * 22.4 MS/s with unit mean power, and the transmitted
    constellation points of shape (symbols, 1680).
    """
    if not (isinstance(symbols, (int, np.integer)) and symbols >= 1):
        raise OfdmError(f"symbol count {symbols!r} must be a positive integer")
    rng = np.random.default_rng(seed)
    transmitted = qam64(symbols * DATA_CARRIERS, rng).reshape(symbols, DATA_CARRIERS)
    return modulate(transmitted, oversample), transmitted


def demodulate(received, symbols, oversample=OVERSAMPLE):
    """Constellation points of shape (symbols, 1680) of a received record."""
    received = np.asarray(received)
    size, prefix, bins, scale = _layout(oversample)
    length = symbols * (size + prefix)
    if received.ndim != 1:
        raise OfdmError(f"received record must be 1-D, got shape {received.shape}")
    if received.size != length:
        raise OfdmError(f"received record has {received.size} samples, "
                        f"{symbols} symbols need {length}")
    if not np.all(np.isfinite(received)):
        raise OfdmError("received record holds NaN or inf")
    frames = received.reshape(symbols, size + prefix)[:, prefix:]
    return np.fft.fft(frames, axis=1)[:, bins] / scale


def equalised(received, reference, oversample=OVERSAMPLE):
    """Received constellation with one least-squares complex gain removed."""
    reference = np.asarray(reference)
    if reference.ndim != 2 or reference.shape[1] != DATA_CARRIERS or reference.shape[0] < 1:
        raise OfdmError(f"reference must have shape (n, {DATA_CARRIERS}), got {reference.shape}")
    if not np.all(np.isfinite(reference)):
        raise OfdmError("reference holds NaN or inf")
    measured = demodulate(received, reference.shape[0], oversample)

    reference_power = np.vdot(reference, reference).real
    if reference_power == 0:
        raise OfdmError("reference constellation is all zero")
    gain = np.vdot(reference, measured) / reference_power
    if gain == 0:
        raise OfdmError("received record carries none of the reference")
    return measured / gain


def evm_db(received, reference, oversample=OVERSAMPLE):
    """RMS EVM in dB of a received record against the transmitted points.

    One complex gain, fitted by least squares, is removed first. The error
    is given relative to the RMS of the reference constellation.
    """
    points = equalised(received, reference, oversample)
    reference = np.asarray(reference)
    error = points - reference
    error_power = np.vdot(error, error).real
    if error_power == 0:
        raise OfdmError("error is exactly zero, so EVM has no value in dB")
    return float(10.0 * np.log10(error_power / np.vdot(reference, reference).real))


def papr_db(samples):
    """Peak-to-average power ratio in dB of complex baseband samples."""
    samples = np.asarray(samples)
    if samples.size == 0:
        raise OfdmError("no samples")
    if not np.all(np.isfinite(samples)):
        raise OfdmError("samples hold NaN or inf")
    power = np.abs(samples.ravel()) ** 2
    mean = power.mean()
    if mean == 0:
        raise OfdmError("samples are all zero")
    return float(10.0 * np.log10(power.max() / mean))

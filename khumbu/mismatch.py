from dataclasses import dataclass

import numpy as np

from khumbu.errors import MismatchError

MIN_SAMPLES = 5


@dataclass(frozen=True)
class Split:
    slope: float          # figure per unit of the cause
    total_3sigma: float
    cause_3sigma: float   # the part that follows the cause
    rest_3sigma: float    # the part that does not
    samples: int


def split(figure, cause):
    """Split the spread of a figure over mismatch samples by a least-squares line on one cause.

    The part that follows the cause is slope * sigma(cause); the rest is the
    spread of the residual. Each is returned as three sample standard deviations.
    """
    figure = np.asarray(figure, dtype=float)
    cause = np.asarray(cause, dtype=float)
    if figure.ndim != 1 or figure.shape != cause.shape:
        raise MismatchError(f"figure and cause must be 1-D of one length, got {figure.shape} and {cause.shape}")
    if figure.size < MIN_SAMPLES:
        raise MismatchError(f"{figure.size} samples, at least {MIN_SAMPLES} are needed")
    if not (np.all(np.isfinite(figure)) and np.all(np.isfinite(cause))):
        raise MismatchError("samples hold NaN or inf")
    if np.ptp(cause) == 0:
        raise MismatchError("the cause does not vary over the samples")

    slope, offset = np.polyfit(cause, figure, 1)
    rest = figure - (slope * cause + offset)
    return Split(slope=float(slope), total_3sigma=float(3 * np.std(figure, ddof=1)),
                 cause_3sigma=float(3 * abs(slope) * np.std(cause, ddof=1)),
                 rest_3sigma=float(3 * np.std(rest, ddof=2)), samples=int(figure.size))

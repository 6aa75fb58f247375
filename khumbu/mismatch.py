import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from khumbu.errors import FigureError, MismatchError
from khumbu.spiceio import read_figures

MIN_SAMPLES = 5
FINISHED = "Note: Simulation executed from .control section"
NGSPICE_ERROR = re.compile(r"^\s*(?:error|fatal)\b(?!\w*\s*=).*$|^.*timestep too small.*$", re.I | re.M)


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


# MISMATCH SAMPLES

def read_sample(folder, log, required=()):
    """Figures of one sample's run folder, or the reason it has none as a string.

    ngspice ends a finished batch run with a note in run.log, so a log
    without it was cut short by a crash or by signoff's time-out. The figures
    are read from log, which is run.log or the post script's post.log.
    """
    folder = Path(folder)
    if not folder.is_dir():
        return "no run folder"
    try:
        run = (folder / "run.log").read_text(errors="replace")
    except OSError:
        return "no run.log"
    error = NGSPICE_ERROR.search(run)
    if error:
        return f"ngspice: {error.group(0).strip()}"
    if FINISHED not in run:
        return "run.log ends before ngspice finished (crashed or timed out)"

    try:
        text = (folder / log).read_text(errors="replace")
    except OSError:
        return f"no {log}"
    try:
        return read_figures(text, required)
    except FigureError as error:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        said = f" ({lines[-1]})" if lines and str(error) == "no figure lines found" else ""
        return f"{log}: {error}{said}"


@dataclass(frozen=True)
class Spread:
    least: float
    greatest: float
    sigma: float   # sample standard deviation, nan under two values
    count: int


def spread(values):
    """Least, greatest and sigma of the values that a set of samples gave."""
    values = np.asarray(list(values), dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MismatchError("values must be finite and 1-D")
    if values.size == 0:
        return Spread(np.nan, np.nan, np.nan, 0)
    sigma = float(np.std(values, ddof=1)) if values.size > 1 else np.nan
    return Spread(float(values.min()), float(values.max()), sigma, int(values.size))

import csv
import shlex
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from khumbu.compress import compression
from khumbu.errors import MeasurementError, RunFolderError
from khumbu.linearity import phase_change_deg
from khumbu.post import compress, sparam
from khumbu.runs import bench_runs, run_file
from khumbu.spiceio import read_figures, read_sparams, read_wrdata
from khumbu.stability import b1, diff_to_se, mixed_mode_4port, rollett_k
from khumbu.tone import dbm

CONSTELLATION_COLUMNS = ("reference_i", "reference_q", "received_i", "received_q")


@dataclass(frozen=True)
class Compression:
    output_dbm: np.ndarray  # per step
    gain_db: np.ndarray  # output over available input power
    am_pm_deg: np.ndarray
    op1db_dbm: float
    gain_op1db_db: float


@dataclass(frozen=True)
class Sparameters:
    frequency: np.ndarray
    band: tuple  # Hz, from the post script's own arguments
    s21_db: np.ndarray  # differential input to rf_out
    s11_db: np.ndarray  # differential input
    k_dd: np.ndarray
    b1_dd: np.ndarray
    k_cc: np.ndarray  # lesser of the rf_out and the drain-port two-ports
    b1_cc: np.ndarray


@dataclass(frozen=True)
class Record:
    scale: np.ndarray
    vectors: dict
    figures: dict  # the bench's own printed figures


def post_arguments(folder, program):
    """Arguments that signoff gave the post script khumbu.post.PROGRAM in a run folder."""
    path = run_file(folder, "post.log.cmd")
    module = f"khumbu.post.{program}"
    try:
        for token in shlex.split(path.read_text()):
            words = shlex.split(token)
            if module in words:
                return words[words.index(module) + 1:]
    except (OSError, ValueError) as error:
        raise RunFolderError(f"{path}: cannot be read ({error})") from None
    raise RunFolderError(f"{path}: no command line of {module}")


def _db(values):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise RunFolderError("an S-parameter is exactly zero, so it has no value in dB")
    return 20.0 * np.log10(magnitude)


# COMPRESSION

def compression_curves(folder):
    """Gain and AM-PM against output power of one corner's compress run."""
    args = compress.arguments(post_arguments(folder, "compress"))
    data = compress.read_record(run_file(folder, args.data))
    steps = compress.step_table(data, args)
    pin, pout = dbm(steps.available_w), dbm(steps.output_w)
    result = compression(pin, pout, steps.supply_w, steps.delivered_w)
    return Compression(output_dbm=pout, gain_db=pout - pin, am_pm_deg=phase_change_deg(steps.gain),
                       op1db_dbm=result.op1db_dbm,
                       gain_op1db_db=result.op1db_dbm - result.ip1db_dbm)


# S-PARAMETERS AND STABILITY

def sparameter_curves(folder):
    """Gain, match, K and B1 of one corner's sparam run, each the worse of its supplies at every frequency."""
    args = sparam.arguments(post_arguments(folder, "sparam"))
    curves = []
    for diff, cm in zip(args.diff, args.cm):
        frequency, s3 = read_sparams(run_file(folder, diff), 3)
        cm_frequency, s4 = read_sparams(run_file(folder, cm), 4)
        if cm_frequency.shape != frequency.shape or not np.allclose(cm_frequency, frequency, rtol=1e-9):
            raise RunFolderError(f"{folder}: {diff} and {cm} have different frequencies")
        if curves and (frequency.shape != curves[0][0].shape
                       or not np.allclose(frequency, curves[0][0], rtol=1e-9)):
            raise RunFolderError(f"{folder}: {diff} and {args.diff[0]} have different frequencies")
        s_dd, s_cc3 = diff_to_se(s3)
        _, s_cc4 = mixed_mode_4port(s4)
        curves.append((frequency, _db(s_dd[:, 1, 0]), _db(s_dd[:, 0, 0]), rollett_k(s_dd), b1(s_dd),
                       np.minimum(rollett_k(s_cc3), rollett_k(s_cc4)), np.minimum(b1(s_cc3), b1(s_cc4))))
    frequency, s21, s11, k_dd, b1_dd, k_cc, b1_cc = (np.array(values) for values in zip(*curves))
    return Sparameters(frequency=frequency[0], band=tuple(args.band),
                       s21_db=s21.min(axis=0), s11_db=s11.max(axis=0),
                       k_dd=k_dd.min(axis=0), b1_dd=b1_dd.min(axis=0),
                       k_cc=k_cc.min(axis=0), b1_cc=b1_cc.min(axis=0))


# LOOP GAIN AND START-UP

def record(folder, name, vectors, figures):
    """A bench's wrdata file and the figures its log printed, both required."""
    data = read_wrdata(run_file(folder, name), required=vectors)
    try:
        printed = read_figures(run_file(folder, "run.log").read_text(), required=figures)
    except MeasurementError as error:
        raise RunFolderError(f"{Path(folder) / 'run.log'}: {error}") from None
    scale = next(iter(data.values()))
    return Record(scale=scale, vectors={name: data[name] for name in vectors},
                  figures={name: printed[name] for name in figures})


def loop_gain(folder):
    return record(folder, "loop_gain.dat", ("tl_db", "tl_deg"), ("pm_deg", "crossover_mhz"))


def startup(folder):
    return record(folder, "startup.dat", ("en", "vrail", "ipower"), ("settle_us",))


# CONSTELLATION

def model_evm(spec_folder, corners):
    """Model EVM at each corner, as the model bench printed it in command.log."""
    values = {}
    for corner in corners:
        path = run_file(Path(spec_folder) / "model" / corner, "command.log")
        try:
            values[corner] = read_figures(path.read_text(), required=("evm_db",))["evm_db"]
        except MeasurementError as error:
            raise RunFolderError(f"{path}: {error}") from None
    return values


def constellation(path):
    """Reference and received symbols of a constellation.csv, as complex arrays."""
    path = Path(path)
    if not path.is_file():
        raise RunFolderError(f"{path}: file not found")
    try:
        with path.open(newline="") as stream:
            rows = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise RunFolderError(f"{path}: cannot be read ({error})") from None
    if not rows or tuple(name.strip() for name in rows[0]) != CONSTELLATION_COLUMNS:
        raise RunFolderError(f"{path}: header must be {','.join(CONSTELLATION_COLUMNS)}")
    if len(rows) < 2:
        raise RunFolderError(f"{path}: header but no symbols")

    values = np.empty((len(rows) - 1, 4))
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 4:
            raise RunFolderError(f"{path}: line {number} has {len(row)} columns, 4 expected")
        try:
            values[number - 2] = [float(field) for field in row]
        except ValueError:
            raise RunFolderError(f"{path}: line {number} holds a field that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise RunFolderError(f"{path}: a value is not finite")
    return values[:, 0] + 1j * values[:, 1], values[:, 2] + 1j * values[:, 3]


# RUN NAME

def _stamp(paths):
    return datetime.fromtimestamp(max(path.stat().st_mtime for path in paths), timezone.utc)


def _command(spec_folder):
    return "signoff run" if (Path(spec_folder).parent / "report.json").is_file() else "signoff sim"


def run_note(spec_folder, bench, corners):
    """Footnote naming the run, its time and its netlist."""
    spec_folder = Path(spec_folder)
    runs = bench_runs(spec_folder / bench, corners)
    stamp = _stamp([run_file(run.folder, "run.log") for run in runs])
    netlist = runs[0].netlist
    return (f"{netlist[0].upper()}{netlist[1:]}. {_command(spec_folder)}, {spec_folder / bench}, "
            f"{stamp:%Y-%m-%d %H:%M} UTC. Drawn by scripts/datasheet_plots.py.")


def model_note(spec_folder, path):
    """Footnote of a figure drawn from the behavioural model's output file."""
    stamp = _stamp([Path(path)])
    return (f"Behavioural model. {_command(spec_folder)}, {Path(path).parent}, "
            f"{stamp:%Y-%m-%d %H:%M} UTC. Drawn by scripts/datasheet_plots.py.")

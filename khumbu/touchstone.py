import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from khumbu.errors import MeasurementError, TouchstoneError
from khumbu.runs import bench_runs, locked_corners, run_file
from khumbu.spiceio import read_sparams
from khumbu.stability import modal_3port, modal_4port

SINGLE_OHMS = 50.0
DIFFERENTIAL_OHMS = 100.0
COMMON_OHMS = 25.0
OPTION_LINE = re.compile(r"#\s*[kMG]?Hz\s+S\s+(RI|MA|DB)\s+R\s+\S+", re.IGNORECASE)


@dataclass(frozen=True)
class View:
    stem: str  # file name before the corner
    data: str  # wrdata file of the sparam bench, by supply
    title: str
    ports: tuple  # names in port order
    ohms: tuple  # reference impedance of each port
    modal: object  # None, or the function from single-ended to mixed-mode S


def _modal_names(pairs, singles=()):
    return (tuple(f"d({p}, {n})" for p, n in pairs) + tuple(f"c({p}, {n})" for p, n in pairs)
            + tuple(singles))


AMPLIFIER = ("rf_inp", "rf_inn", "rf_out")
DRAIN_PORTS = ("inp", "inn", "dp", "dn")

VIEWS = (
    View("khumbu", "sparam_diff_{supply}.dat", "khumbu, whole amplifier",
         AMPLIFIER, (SINGLE_OHMS,) * 3, None),
    View("khumbu_mixed", "sparam_diff_{supply}.dat", "khumbu, whole amplifier, mixed mode",
         _modal_names([("rf_inp", "rf_inn")], ["rf_out"]),
         (DIFFERENTIAL_OHMS, COMMON_OHMS, SINGLE_OHMS), modal_3port),
    View("khumbu_amp", "sparam_cm_{supply}.dat", "khumbu_amp, balun removed, drains through 1 nF bias tees",
         DRAIN_PORTS, (SINGLE_OHMS,) * 4, None),
    View("khumbu_amp_mixed", "sparam_cm_{supply}.dat",
         "khumbu_amp, balun removed, drains through 1 nF bias tees, mixed mode",
         _modal_names([("inp", "inn"), ("dp", "dn")]),
         (DIFFERENTIAL_OHMS, DIFFERENTIAL_OHMS, COMMON_OHMS, COMMON_OHMS), modal_4port),
)


# The sparam bench sweeps each instance twice
SUPPLIES = {"leads": "supplies through 0.5 ohm and 0.5 nH", "stiff": "ideal supplies"}


def network(frequency, s, ohms, comments):
    """skrf Network of S of shape (N, ports, ports) in Hz, one real reference impedance a port."""
    s = np.asarray(s, dtype=complex)
    frequency = np.asarray(frequency, dtype=float)
    ports = len(ohms)
    if s.ndim != 3 or s.shape[1:] != (ports, ports) or s.shape[0] != frequency.size:
        raise TouchstoneError(f"S of shape {s.shape} does not fit {frequency.size} frequencies "
                              f"and {ports} ports")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise TouchstoneError("frequencies must be two or more and rise")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(frequency))):
        raise TouchstoneError("S or frequency holds NaN or inf")

    # A list of impedances as long as the sweep would be read per frequency,
    # so the table is spelt out in full.
    z0 = np.tile(np.asarray(ohms, dtype=float), (frequency.size, 1))
    result = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0)
    result.comments = "\n".join(f" {line}" for line in comments)
    return result


def write_touchstone(result, path):
    """Write a Network, version 1.0 where every port has one impedance, 2.0 otherwise."""
    path = Path(path)
    if path.suffix != f".s{result.nports}p":
        raise TouchstoneError(f"{path}: a {result.nports}-port file must end in .s{result.nports}p")
    version = "1.0" if np.all(result.z0 == result.z0[0, 0]) else "2.0"
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        result.write_touchstone(str(path), form="ri", version=version, skrf_comment=False,
                                format_spec_A="{:.10e}", format_spec_B="{:.10e}",
                                format_spec_freq="{:.10e}")
    except (OSError, ValueError) as error:
        raise TouchstoneError(f"{path}: cannot be written ({error})") from None
    return path


def read_touchstone(path, ports):
    """Read a Touchstone file of the given port count back as a Network."""
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: file not found")

    # skrf reads a file without its option line as GHz and magnitude-angle
    try:
        lines = path.read_text(encoding="latin-1").splitlines()
    except OSError as error:
        raise TouchstoneError(f"{path}: cannot be read ({error})") from None
    if not any(OPTION_LINE.fullmatch(line.strip()) for line in lines):
        raise TouchstoneError(f"{path}: no option line such as '# Hz S RI R 50'")

    try:
        result = skrf.Network(str(path))
    # skrf raises many kinds of error on a garbled file
    except Exception as error:
        raise TouchstoneError(f"{path}: cannot be read as Touchstone ({error})") from None
    if result.nports != ports:
        raise TouchstoneError(f"{path}: {result.nports} ports, {ports} expected")
    if result.frequency.npoints < 2 or not np.all(np.isfinite(result.s)):
        raise TouchstoneError(f"{path}: fewer than two frequencies, or S not finite")
    return result


def corner_networks(run):
    """Every view of one corner's sparam run at each supply, as (file name, Network) pairs."""
    networks = []
    for supply, supplies in SUPPLIES.items():
        for view in VIEWS:
            try:
                frequency, s = read_sparams(run_file(run.folder, view.data.format(supply=supply)),
                                            len(view.ohms))
            except MeasurementError as error:
                raise TouchstoneError(str(error)) from None
            if view.modal is not None:
                s = view.modal(s)
            ports = ", ".join(f"{name} {ohms:g} ohm" for name, ohms in zip(view.ports, view.ohms))
            comments = [f"{view.title}, {supplies}, corner {run.corner} ({run.conditions})",
                        f"S with the ports in the order {ports}"]
            if view.modal is not None:
                comments.append("d = (p - n) / sqrt 2, c = (p + n) / sqrt 2")
            comments += [f"{run.netlist}, sp analysis of bench sparam in {run.folder}",
                         "written by python3 -m khumbu.touchstone"]
            name = f"{view.stem}_{supply}_{run.corner}.s{len(view.ohms)}p"
            result = network(frequency, s, view.ohms, comments)
            result.port_names = list(view.ports)
            networks.append((name, result))
    return networks


def main(argv=None):
    options = argparse.ArgumentParser(prog="python3 -m khumbu.touchstone",
                                      description="Touchstone files of the sparam bench, per corner.")
    options.add_argument("bench_folder", help="folder BENCH of a signoff run, holding one folder a corner")
    options.add_argument("out", help="folder for the Touchstone files")
    options.add_argument("--corners", nargs="+", help="default: the corners of the locked limits")
    args = options.parse_args(argv)

    try:
        corners = args.corners or locked_corners()
        # Every corner is read before any file is written, so a fault leaves no partial set
        networks = [pair for run in bench_runs(args.bench_folder, corners)
                    for pair in corner_networks(run)]
        written = [write_touchstone(result, Path(args.out) / name) for name, result in networks]
    except MeasurementError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1
    print("\n".join(str(path) for path in written))
    return 0


if __name__ == "__main__":
    sys.exit(main())

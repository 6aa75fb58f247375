import sys

import numpy as np

from khumbu.post.common import PostError, data_path, parser, run
from khumbu.spiceio import read_sparams
from khumbu.stability import b1, diff_to_se, mixed_mode_4port, rollett_k

EDGE_TOLERANCE = 1e-9  # relative, for rounded ngspice frequencies


def arguments(argv):
    options = parser("sparam", "Differential and common-mode gain and stability")
    options.add_argument("--diff", nargs="+", required=True, help="3-port file of each supply")
    options.add_argument("--cm", nargs="+", required=True, help="4-port file of each supply")
    options.add_argument("--supplies", nargs="+", required=True, help="name of each supply")
    options.add_argument("--band", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"))
    options.add_argument("--span", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"))
    args = options.parse_args(argv)

    for option in ("band", "span"):
        low, high = getattr(args, option)
        if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
            raise PostError(f"--{option} needs 0 < LOW < HIGH, got {low} {high}")
    if not len(args.diff) == len(args.cm) == len(args.supplies):
        raise PostError(f"{len(args.supplies)} supplies need as many --diff and --cm files, "
                        f"got {len(args.diff)} and {len(args.cm)}")
    if len(set(args.supplies)) != len(args.supplies):
        raise PostError(f"supplies named twice: {' '.join(args.supplies)}")
    return args


def _s_matrix(name, ports):
    path = data_path(name)
    frequency, s = read_sparams(path, ports)
    return path, frequency, s


def _within(path, frequency, limits, label):
    """Mask of the frequencies inside limits, which the data must cover."""
    low, high = limits
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise PostError(f"{path}: data from {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz "
                        f"does not cover the {label} {low / 1e9:.6g} to {high / 1e9:.6g} GHz")
    mask = ((frequency >= low * (1 - EDGE_TOLERANCE))
            & (frequency <= high * (1 + EDGE_TOLERANCE)))
    if np.count_nonzero(mask) < 2:
        raise PostError(f"{path}: fewer than two frequency points in the {label}")
    return mask


def _extreme(values, frequency, pick):
    index = int(np.argmin(values) if pick == "min" else np.argmax(values))
    return float(values[index]), float(frequency[index])


def _db(values, label):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise PostError(f"{label} is exactly zero, so it has no value in dB")
    return 20.0 * np.log10(magnitude)


def _supply(args, diff, cm):
    """Figures of one supply as name: (value, frequency)."""
    diff_path, diff_frequency, s3 = _s_matrix(diff, 3)
    cm_path, cm_frequency, s4 = _s_matrix(cm, 4)
    s_dd, s_cc3 = diff_to_se(s3)
    _, s_cc4 = mixed_mode_4port(s4)

    band = _within(diff_path, diff_frequency, args.band, "band")
    span = _within(diff_path, diff_frequency, args.span, "span")
    cm_span = _within(cm_path, cm_frequency, args.span, "span")

    # DIFFERENTIAL
    found = {
        "s21_min": _extreme(_db(s_dd[band, 1, 0], "Sds21"), diff_frequency[band], "min"),
        "s11_dd_max": _extreme(_db(s_dd[band, 0, 0], "Sdd11"), diff_frequency[band], "max"),
        "k_dd_min": _extreme(rollett_k(s_dd[span]), diff_frequency[span], "min"),
        "b1_dd_min": _extreme(b1(s_dd[span]), diff_frequency[span], "min"),
    }

    # COMMON MODE, BOTH BENCHES
    found["k_cc_min"] = min(_extreme(rollett_k(s_cc3[span]), diff_frequency[span], "min"),
                            _extreme(rollett_k(s_cc4[cm_span]), cm_frequency[cm_span], "min"))
    found["b1_cc_min"] = min(_extreme(b1(s_cc3[span]), diff_frequency[span], "min"),
                             _extreme(b1(s_cc4[cm_span]), cm_frequency[cm_span], "min"))
    return found


STABILITY = ("k_dd_min", "b1_dd_min", "k_cc_min", "b1_cc_min")


def measure(argv):
    """Each figure at the supply that gives its worst, then the stability figures of each supply."""
    args = arguments(argv)
    supplies = {name: _supply(args, diff, cm)
                for name, diff, cm in zip(args.supplies, args.diff, args.cm)}

    worst = {}
    for name in ("s21_min", "s11_dd_max") + STABILITY:
        values = [found[name] for found in supplies.values()]
        worst[name] = max(values) if name.endswith("_max") else min(values)

    figures = [("s21_min_db", worst["s21_min"][0]), ("s21_min_ghz", worst["s21_min"][1] / 1e9),
               ("s11_dd_max_db", worst["s11_dd_max"][0]), ("s11_dd_max_ghz", worst["s11_dd_max"][1] / 1e9)]
    for name in STABILITY:
        figures += [(name, worst[name][0]), (f"{name}_ghz", worst[name][1] / 1e9)]
    for supply, found in supplies.items():
        figures += [(f"{name}_{supply}", found[name][0]) for name in STABILITY]
    return figures


if __name__ == "__main__":
    sys.exit(run(measure, "sparam"))

import sys

import numpy as np

from khumbu.post.common import PostError, data_path, parser, run
from khumbu.spiceio import read_sparams
from khumbu.stability import b1, diff_to_se, mixed_mode_4port, rollett_k

EDGE_TOLERANCE = 1e-9  # relative, for rounded ngspice frequencies


def arguments(argv):
    options = parser("sparam", "Differential and common-mode gain and stability")
    options.add_argument("--diff", required=True)
    options.add_argument("--cm", required=True)
    options.add_argument("--band", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"))
    options.add_argument("--span", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"))
    args = options.parse_args(argv)

    for option in ("band", "span"):
        low, high = getattr(args, option)
        if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
            raise PostError(f"--{option} needs 0 < LOW < HIGH, got {low} {high}")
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


def measure(argv):
    args = arguments(argv)
    diff_path, diff_frequency, s3 = _s_matrix(args.diff, 3)
    cm_path, cm_frequency, s4 = _s_matrix(args.cm, 4)
    s_dd, s_cc3 = diff_to_se(s3)
    _, s_cc4 = mixed_mode_4port(s4)

    band = _within(diff_path, diff_frequency, args.band, "band")
    span = _within(diff_path, diff_frequency, args.span, "span")
    cm_span = _within(cm_path, cm_frequency, args.span, "span")

    # DIFFERENTIAL
    s21, s21_at = _extreme(_db(s_dd[band, 1, 0], "Sds21"), diff_frequency[band], "min")
    s11, s11_at = _extreme(_db(s_dd[band, 0, 0], "Sdd11"), diff_frequency[band], "max")
    k_dd, k_dd_at = _extreme(rollett_k(s_dd[span]), diff_frequency[span], "min")
    b1_dd, b1_dd_at = _extreme(b1(s_dd[span]), diff_frequency[span], "min")

    # COMMON MODE, BOTH BENCHES
    k_cc, k_cc_at = min(_extreme(rollett_k(s_cc3[span]), diff_frequency[span], "min"),
                        _extreme(rollett_k(s_cc4[cm_span]), cm_frequency[cm_span], "min"))
    b1_cc, b1_cc_at = min(_extreme(b1(s_cc3[span]), diff_frequency[span], "min"),
                          _extreme(b1(s_cc4[cm_span]), cm_frequency[cm_span], "min"))

    return [("s21_min_db", s21), ("s21_min_ghz", s21_at / 1e9),
            ("s11_dd_max_db", s11), ("s11_dd_max_ghz", s11_at / 1e9),
            ("k_dd_min", k_dd), ("k_dd_min_ghz", k_dd_at / 1e9),
            ("b1_dd_min", b1_dd), ("b1_dd_min_ghz", b1_dd_at / 1e9),
            ("k_cc_min", k_cc), ("k_cc_min_ghz", k_cc_at / 1e9),
            ("b1_cc_min", b1_cc), ("b1_cc_min_ghz", b1_cc_at / 1e9)]


if __name__ == "__main__":
    sys.exit(run(measure, "sparam"))

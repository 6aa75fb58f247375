import sys

import numpy as np

from khumbu.errors import ToneError
from khumbu.post.common import PostError, data_path, parser, run
from khumbu.spiceio import read_wrdata, scale_name
from khumbu.tone import dbm, tone_phasor

SOURCE_OHMS = 100.0  # differential
LOAD_OHMS = 50.0
REQUIRED = ("ediff", "vout")
WHOLE = 1e-6  # periods


def _arguments(argv):
    options = parser("twotone", "third-order intermodulation of a stepped two-tone transient")
    options.add_argument("--data", required=True)
    options.add_argument("--t0-ns", type=float, required=True)
    options.add_argument("--level-ns", type=float, required=True)
    options.add_argument("--levels", type=int, required=True)
    options.add_argument("--settle-ns", type=float, required=True)
    options.add_argument("--f0", type=float, required=True)
    options.add_argument("--spacing", type=float, required=True)
    options.add_argument("--target-dbm", type=float, required=True)
    args = options.parse_args(argv)

    numbers = [args.t0_ns, args.level_ns, args.settle_ns, args.f0, args.spacing, args.target_dbm]
    if not all(np.isfinite(numbers)):
        raise PostError("arguments must be finite numbers")
    if args.t0_ns < 0 or args.level_ns <= 0 or args.f0 <= 0 or args.spacing <= 0:
        raise PostError("--t0-ns must not be negative, --level-ns, --f0 and --spacing must be positive")
    if not 0 <= args.settle_ns < args.level_ns:
        raise PostError("--settle-ns must lie in [0, --level-ns)")
    if args.spacing * 1.5 >= args.f0:
        raise PostError("--spacing must be well below --f0")
    if args.levels < 2:
        raise PostError("--levels must be at least 2")
    return args


def _whole(duration_ns, frequency, what):
    count = duration_ns * 1e-9 * frequency
    if round(count) < 1 or abs(count - round(count)) > WHOLE:
        raise PostError(f"{what} of {duration_ns:g} ns holds {count:.6g} periods of "
                        f"{frequency / 1e6:.6g} MHz, not a whole number")


def frequencies(f0, spacing):
    """Lower tone, upper tone, lower and upper third-order products."""
    return {"tone_lower": f0 - spacing / 2, "tone_upper": f0 + spacing / 2,
            "im3_lower": f0 - 1.5 * spacing, "im3_upper": f0 + 1.5 * spacing}


def crossing(values, target):
    """Index k and fraction so that values[k] + fraction (values[k+1] - values[k]) = target."""
    values = np.asarray(values, dtype=float)
    rises = np.diff(values)
    if np.any(rises <= 0):
        level = int(np.argmax(rises <= 0))
        raise PostError(f"output per tone does not rise from level {level} to {level + 1} "
                        f"({values[level]:.3f} to {values[level + 1]:.3f} dBm)")
    if not values[0] <= target <= values[-1]:
        raise PostError(f"levels give {values[0]:.3f} to {values[-1]:.3f} dBm per tone, "
                        f"which does not bracket the {target:+g} dBm target")
    index = min(int(np.searchsorted(values, target, side="right")) - 1, values.size - 2)
    return index, (target - values[index]) / (values[index + 1] - values[index])


def measure(argv):
    args = _arguments(argv)
    tones = frequencies(args.f0, args.spacing)
    window_ns = args.level_ns - args.settle_ns

    # WHOLE PERIODS
    # Steps fall on envelope zeros only if a level is a whole number of beats,
    # and the products separate exactly only over whole periods of both tones.
    _whole(args.level_ns, args.spacing, "level")
    _whole(window_ns, args.spacing, "measured window")
    for name in ("tone_lower", "tone_upper"):
        _whole(window_ns, tones[name], "measured window")

    path = data_path(args.data)
    data = read_wrdata(path, required=REQUIRED)
    if scale_name(data) != "time":
        raise PostError(f"{path}: scale is {scale_name(data)!r}, a transient record is needed")
    for name in REQUIRED:
        if np.iscomplexobj(data[name]):
            raise PostError(f"{path}: vector {name!r} is complex in a transient record")
    time = data["time"]

    def phasor(name, frequency, level):
        stop = (args.t0_ns + (level + 1) * args.level_ns) * 1e-9
        try:
            return tone_phasor(time, data[name], frequency, stop - window_ns * 1e-9, stop)
        except ToneError as error:
            raise PostError(f"{name} at {frequency / 1e9:.6g} GHz in level {level}: {error}") from error

    # PER LEVEL POWERS
    output = {name: np.empty(args.levels) for name in tones}
    available = np.empty(args.levels)
    for level in range(args.levels):
        for name, frequency in tones.items():
            output[name][level] = abs(phasor("vout", frequency, level)) ** 2 / (2.0 * LOAD_OHMS)
        drive = [abs(phasor("ediff", tones[name], level)) ** 2 / (8.0 * SOURCE_OHMS)
                 for name in ("tone_lower", "tone_upper")]
        available[level] = np.mean(drive)

    try:
        tone_dbm = dbm((output["tone_lower"] + output["tone_upper"]) / 2.0)
        lower_dbc = dbm(output["im3_lower"]) - tone_dbm
        upper_dbc = dbm(output["im3_upper"]) - tone_dbm
        input_dbm = dbm(available)
    except ToneError as error:
        raise PostError(f"no tone or no product in a level: {error}") from error

    # AT THE TARGET OUTPUT
    index, fraction = crossing(tone_dbm, args.target_dbm)

    def at_target(values):
        return float(values[index] + fraction * (values[index + 1] - values[index]))

    lower, upper = at_target(lower_dbc), at_target(upper_dbc)
    figures = [("imd3_dbc", max(lower, upper)), ("im3_lower_dbc", lower), ("im3_upper_dbc", upper),
               ("im3_asymmetry_db", upper - lower), ("tone_dbm", at_target(tone_dbm)),
               ("input_tone_dbm", at_target(input_dbm)),
               ("gain_db", at_target(tone_dbm - input_dbm))]
    figures += [(f"level_{level}_tone_dbm", float(value)) for level, value in enumerate(tone_dbm)]
    return figures


if __name__ == "__main__":
    sys.exit(run(measure, "twotone"))

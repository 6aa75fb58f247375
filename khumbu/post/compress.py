import re
import sys
from dataclasses import dataclass

import numpy as np

from khumbu.compress import compression
from khumbu.errors import LinearityError, ToneError
from khumbu.linearity import am_pm_deg, phase_change_deg, table_evm_db
from khumbu.post.common import PostError, data_path, parser, run
from khumbu.spiceio import read_wrdata, scale_name
from khumbu.tone import dbm, tone_phasor, window_mean

SOURCE_OHMS = 50.0  # each side
LOAD_OHMS = 50.0
REQUIRED = ("esp", "esn", "vinp", "vinn", "vout", "pdc", "vgate", "igate",
            "peak_cascode_dg", "peak_lvt_gate", "peak_lvt_drain")
EXTRA = re.compile(r"(amp|peak|trough)_([A-Za-z0-9_]+)")

# Device ratings at the peak of the swing, in V
RATINGS = {"cascode_dg": 5.5, "lvt_gate": 1.8, "lvt_drain": 1.8}


@dataclass(frozen=True)
class Steps:
    available_w: np.ndarray  # per step
    delivered_w: np.ndarray
    output_w: np.ndarray
    supply_w: np.ndarray
    drive_v: np.ndarray  # differential source EMF
    gain: np.ndarray  # output over differential EMF, complex
    gate: np.ndarray  # power-gate admittance, complex


def arguments(argv):
    options = parser("compress", "1-dB compression of a stepped-drive transient")
    options.add_argument("--data", required=True)
    options.add_argument("--t0-ns", type=float, required=True)
    options.add_argument("--step-ns", type=float, required=True)
    options.add_argument("--steps", type=int, required=True)
    options.add_argument("--f0", type=float, required=True)
    options.add_argument("--settle-ns", type=float, default=4.0)
    options.add_argument("--ofdm-seed", type=int, required=True)
    options.add_argument("--average-dbm", type=float, required=True)
    options.add_argument("--table", help="also write the per-step table to this CSV file")
    args = options.parse_args(argv)

    if not all(np.isfinite([args.t0_ns, args.step_ns, args.f0, args.settle_ns, args.average_dbm])):
        raise PostError("arguments must be finite numbers")
    if args.t0_ns < 0 or args.step_ns <= 0 or args.f0 <= 0:
        raise PostError("--t0-ns must not be negative, --step-ns and --f0 must be positive")
    if not 0 <= args.settle_ns < args.step_ns:
        raise PostError("--settle-ns must lie in [0, --step-ns)")
    if args.steps < 4:
        raise PostError("--steps must be at least 4")
    return args


def _extras(data):
    probes = {"amp": [], "peak": [], "trough": []}
    for name in data:
        if not name.startswith(("amp_", "peak_", "trough_")):
            continue
        match = EXTRA.fullmatch(name)
        if not match:
            raise PostError(f"probe vector {name!r} needs a plain name after its prefix")
        probes[match.group(1)].append(match.group(2))
    return probes["amp"], probes["peak"], probes["trough"]


def read_record(path):
    """Stepped-drive record of compress.dat, checked for its vectors and scale."""
    data = read_wrdata(path, required=REQUIRED)
    if scale_name(data) != "time":
        raise PostError(f"{path}: scale is {scale_name(data)!r}, a transient record is needed")
    for name, vector in data.items():
        if np.iscomplexobj(vector):
            raise PostError(f"{path}: vector {name!r} is complex in a transient record")
    return data


def window(args, step):
    stop = (args.t0_ns + (step + 1) * args.step_ns) * 1e-9
    return stop - (args.step_ns - args.settle_ns) * 1e-9, stop


def phasor(data, args, name, step):
    try:
        return tone_phasor(data["time"], data[name], args.f0, *window(args, step))
    except ToneError as error:
        raise PostError(f"{name} in step {step}: {error}") from error


def mean(data, args, name, step):
    try:
        return window_mean(data["time"], data[name], args.f0, *window(args, step))
    except ToneError as error:
        raise PostError(f"{name} in step {step}: {error}") from error


def step_table(data, args):
    """Powers, gain and power-gate admittance of every drive step."""
    available = np.empty(args.steps)
    delivered = np.empty(args.steps)
    output = np.empty(args.steps)
    supply = np.empty(args.steps)
    drive = np.empty(args.steps)
    gain = np.empty(args.steps, dtype=complex)
    gate = np.empty(args.steps, dtype=complex)
    for step in range(args.steps):
        source_p, source_n = phasor(data, args, "esp", step), phasor(data, args, "esn", step)
        pin_p, pin_n = phasor(data, args, "vinp", step), phasor(data, args, "vinn", step)
        vout = phasor(data, args, "vout", step)
        available[step] = abs(source_p - source_n) ** 2 / (8.0 * 2.0 * SOURCE_OHMS)
        delivered[step] = sum(0.5 * (pin * np.conj((source - pin) / SOURCE_OHMS)).real
                              for source, pin in ((source_p, pin_p), (source_n, pin_n)))
        output[step] = abs(vout) ** 2 / (2.0 * LOAD_OHMS)
        supply[step] = mean(data, args, "pdc", step)
        if available[step] <= 0 or output[step] <= 0:
            raise PostError(f"step {step}: no drive or no output tone at {args.f0:.6g} Hz")
        drive[step] = abs(source_p - source_n)
        gain[step] = vout / (source_p - source_n)
        vgate = phasor(data, args, "vgate", step)
        if vgate == 0:
            raise PostError(f"step {step}: no tone on the power gate")
        gate[step] = phasor(data, args, "igate", step) / vgate
    return Steps(available_w=available, delivered_w=delivered, output_w=output, supply_w=supply,
                 drive_v=drive, gain=gain, gate=gate)


def headroom(data, inside):
    """Drain-source voltage less Vdsat at each device's own trough instant.

    A pair of vectors headroom_NAME (the device's Vds) and vdsat_NAME, over
    the samples marked by inside, gives NAME_vdsat_trough_v and
    NAME_headroom_v. Names ending in _p and _n are the two sides of one
    device, and its worse side is also printed under the shared stem.
    """
    names = sorted(name[len("headroom_"):] for name in data if name.startswith("headroom_"))
    vdsats = sorted(name[len("vdsat_"):] for name in data if name.startswith("vdsat_"))
    if names != vdsats:
        raise PostError(f"headroom vectors {names} and vdsat vectors {vdsats} do not pair up")
    if names and not np.any(inside):
        raise PostError("no sample inside the OP1dB step for the headroom probes")
    figures, sides = [], {}
    for name in names:
        vds = data[f"headroom_{name}"][inside]
        vdsat = data[f"vdsat_{name}"][inside]
        if not (np.all(np.isfinite(vds)) and np.all(np.isfinite(vdsat))):
            raise PostError(f"headroom_{name} or vdsat_{name} holds NaN or inf")
        if np.any(vdsat <= 0):
            raise PostError(f"vdsat_{name} is not positive in the OP1dB step")
        trough = int(np.argmin(vds))
        margin, saturation = float(vds[trough] - vdsat[trough]), float(vdsat[trough])
        figures += [(f"{name}_vdsat_trough_v", saturation), (f"{name}_headroom_v", margin)]
        if name.endswith(("_p", "_n")):
            sides.setdefault(name[:-2], []).append((margin, saturation))
    for stem, pair in sides.items():
        if len(pair) == 2:
            margin, saturation = min(pair)
            figures += [(f"{stem}_vdsat_trough_v", saturation), (f"{stem}_headroom_v", margin)]
    return figures


def measure(argv):
    args = arguments(argv)
    path = data_path(args.data)
    data = read_record(path)
    time = data["time"]

    # DEVICE RATINGS
    # Judged on the whole record, so that no figure is printed for a circuit
    # that overstresses a device anywhere in the sweep.
    for name, rating in RATINGS.items():
        peak = float(np.max(data[f"peak_{name}"]))
        if peak > rating:
            raise PostError(f"peak_{name}_v is {peak:.4g} V, past its {rating:g} V rating")

    # PER STEP POWERS AND PHASORS
    steps = step_table(data, args)
    available, output, drive = steps.available_w, steps.output_w, steps.drive_v
    gain, gate = steps.gain, steps.gate

    result = compression(dbm(available), dbm(output), steps.supply_w, steps.delivered_w)
    figures = [("op1db_dbm", result.op1db_dbm), ("pae_pct", result.pae_pct),
               ("psat_dbm", result.psat_dbm), ("gain_ss_db", result.gain_ss_db),
               ("ip1db_dbm", result.ip1db_dbm)]

    # AM-PM AND TABLE EVM
    try:
        phase = phase_change_deg(gain)
        figures.append(("am_pm_deg", am_pm_deg(gain, result.step)))
        figures.append(("am_pm_max_deg", float(np.max(np.abs(phase[:result.step + 1])))))
        average_w = 1e-3 * 10.0 ** (args.average_dbm / 10.0)
        figures.append(("table_evm_db", table_evm_db(drive, gain, average_w, LOAD_OHMS,
                                                     args.ofdm_seed)))
    except LinearityError as error:
        raise PostError(str(error)) from error

    # POWER-GATE ADMITTANCE
    omega = 2.0 * np.pi * args.f0
    small = gate[:3].mean()
    for label, admittance in (("ss", small), ("op1db", gate[result.step])):
        figures.append((f"gate_c_{label}_ff", 1e15 * admittance.imag / omega))
        figures.append((f"gate_r_{label}_ohm", 1.0 / admittance.real if admittance.real else np.inf))

    # OPTIONAL PROBES
    if "vrail" in data:
        drift = mean(data, args, "vrail", result.step) - mean(data, args, "vrail", 0)
        figures.append(("rail_drift_mv", 1e3 * drift))
    amplitudes, peaks, troughs = _extras(data)
    for name in amplitudes:
        figures.append((f"{name}_amp_mv", 1e3 * abs(phasor(data, args, f"amp_{name}", result.step))))
    for name in peaks:
        figures.append((f"peak_{name}_v", float(np.max(data[f"peak_{name}"]))))

    # Troughs are taken in the OP1dB step only, where headroom is judged.
    start, stop = window(args, result.step)
    inside = (time >= start) & (time <= stop)
    for name in troughs:
        figures.append((f"trough_{name}_v", float(np.min(data[f"trough_{name}"][inside]))))
    figures += headroom(data, inside)

    if args.table:
        _write_table(data_path(args.table), available, output, phase, gate, omega)
    return figures


def _write_table(path, available, output, phase, gate, omega):
    lines = ["step,available_dbm,output_dbm,phase_deg,gate_c_ff,gate_r_ohm"]
    for step, values in enumerate(zip(dbm(available), dbm(output), phase, gate)):
        pin, pout, degrees, admittance = values
        resistance = 1.0 / admittance.real if admittance.real else float("inf")
        lines.append(f"{step},{pin:.3f},{pout:.3f},{degrees:.3f},"
                     f"{1e15 * admittance.imag / omega:.2f},{resistance:.2f}")
    try:
        path.write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise PostError(f"{path}: cannot be written ({error})") from error


if __name__ == "__main__":
    sys.exit(run(measure, "compress"))

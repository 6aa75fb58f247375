import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from khumbu import burst_bench, model
from khumbu.errors import ModelError
from khumbu.linearity import am_pm_deg, record_scale, table_evm_db
from khumbu.ofdm import OVERSAMPLE, SAMPLE_RATE, equalised, evm_db, ofdm_record
from khumbu.post.common import run
from khumbu.spiceio import read_wrdata
from khumbu.transistors import COMPRESS_ARGS, SPICEINIT, environment, ngspice, transistor_steps

OSDI = Path("build/model/khumbu_pa.osdi")
STEP_NS = 1.0  # model steps; the model has no memory, so any length will do
EDGE_NS = 0.1
AVERAGE_TOLERANCE_DB = 0.02


def _pwl(name, node, times, values):
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(times), 4):
        pairs = zip(times[start:start + 4], values[start:start + 4])
        lines.append("+ " + " ".join(f"{time:.12e} {value:.12e}" for time, value in pairs))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# MODEL RUNS

def model_steps(folder, root, drive):
    times, values = [0.0], [0.0]
    for step, level in enumerate(drive):
        start = step * STEP_NS * 1e-9
        times += [start + EDGE_NS * 1e-9, start + STEP_NS * 1e-9]
        values += [level, level]
    text = _pwl("vi", "iin", times, values) + f".csparam tstop = {times[-1]:.12e}\n"
    (folder / "steps.inc").write_text(text)
    (folder / "model_steps.spice").write_text((root / "bench/model_steps.spice").read_text())
    ngspice(folder, "model_steps.spice", "model_steps.log")

    data = read_wrdata(folder / "steps.dat", required=("drive_i", "out_i", "out_q"))
    time = data["time"]
    gain = np.empty(len(drive), dtype=complex)
    for step, level in enumerate(drive):
        start = (step * STEP_NS + 2 * EDGE_NS) * 1e-9
        stop = (step + 1 - EDGE_NS) * STEP_NS * 1e-9
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise ModelError(f"steps.dat holds no point inside step {step}")
        if np.ptp(data["drive_i"][inside]) > 1e-9 * level:
            raise ModelError(f"drive of step {step} is not flat in steps.dat")
        output = data["out_i"][inside] + 1j * data["out_q"][inside]
        gain[step] = output.mean() / level
    return gain


def model_record(folder, root, params, largest, average_w, seed):
    samples, symbols = ofdm_record(seed=seed)
    envelope = np.abs(samples)
    scale = record_scale(lambda amplitude: model.response(params, amplitude), envelope, largest,
                         average_w, model.LOAD_OHMS)
    drive = scale * samples
    period = 1.0 / (SAMPLE_RATE * OVERSAMPLE)
    times = np.arange(drive.size) * period
    text = (_pwl("vi", "iin", times, drive.real) + _pwl("vq", "qin", times, drive.imag)
            + f".csparam tsample = {period:.12e}\n.csparam tstop = {times[-1] + period:.12e}\n")
    (folder / "record.inc").write_text(text)
    (folder / "model_ofdm.spice").write_text((root / "bench/model_ofdm.spice").read_text())
    ngspice(folder, "model_ofdm.spice", "model_ofdm.log")

    # Sample instants are breakpoints, so each is a simulated point
    data = read_wrdata(folder / "record.dat", required=("in_i", "in_q", "out_i", "out_q"))
    index = np.rint(data["time"] / period)
    on_sample = np.abs(data["time"] - index * period) <= 1e-4 * period
    picked = {}
    for row in np.flatnonzero(on_sample):
        picked.setdefault(int(index[row]), row)
    if sorted(picked) != list(range(drive.size)):
        raise ModelError(f"record.dat holds {len(picked)} of the {drive.size} sample instants")
    rows = np.array([picked[sample] for sample in range(drive.size)])
    given = data["in_i"][rows] + 1j * data["in_q"][rows]
    if np.max(np.abs(given - drive)) > 1e-6 * np.max(np.abs(drive)):
        raise ModelError("record.dat does not carry the record that was written")
    received = data["out_i"][rows] + 1j * data["out_q"][rows]
    return received, symbols


def _write_constellation(path, reference, received):
    points = equalised(received, reference)
    with open(path, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["reference_i", "reference_q", "received_i", "received_q"])
        for sent, got in zip(reference.ravel(), points.ravel()):
            writer.writerow([f"{sent.real:.6g}", f"{sent.imag:.6g}", f"{got.real:.6g}",
                             f"{got.imag:.6g}"])


# BENCH

def measure(argv):
    if argv:
        raise ModelError(f"the model bench takes no arguments, got {' '.join(argv)}")
    root = Path.cwd()
    if not (root / OSDI).is_file():
        raise ModelError(f"{OSDI} not found; make model compiles it")
    folder, header, netlist = environment()
    (folder / ".spiceinit").write_text(SPICEINIT + f"osdi {(root / OSDI).resolve()}\n")
    seed = int(COMPRESS_ARGS[COMPRESS_ARGS.index("--ofdm-seed") + 1])
    average_w = 1e-3 * 10.0 ** (float(COMPRESS_ARGS[COMPRESS_ARGS.index("--average-dbm") + 1]) / 10)

    # Transistors, then the fit to their table
    drive, gain = transistor_steps(folder, header, netlist, root)
    transistor = model.op1db(drive, gain)
    table_evm = table_evm_db(drive, gain, average_w, model.LOAD_OHMS, seed)
    fitted = model.fit(drive, gain, average_w, seed)
    (folder / "model_card.inc").write_text(model.model_card(fitted.params) + "\n")

    # Same steps through the compiled model
    model_gain = model_steps(folder, root, drive)
    behaviour = model.op1db(drive, model_gain)

    # OFDM record through the compiled model
    received, symbols = model_record(folder, root, fitted.params, drive[-1], average_w, seed)
    average_dbm = 10.0 * math.log10(np.mean(np.abs(received) ** 2) / (2 * model.LOAD_OHMS) / 1e-3)
    target_dbm = 10.0 * math.log10(average_w / 1e-3)
    if abs(average_dbm - target_dbm) > AVERAGE_TOLERANCE_DB:
        raise ModelError(f"the model's output averages {average_dbm:.3f} dBm in ngspice, "
                         f"not the {target_dbm:.3f} dBm it was scaled for")
    evm = evm_db(received, symbols)
    _write_constellation(folder / "constellation.csv", symbols, received)

    figures = [("op1db_error_db", abs(behaviour.op1db_dbm - transistor.op1db_dbm)),
               ("evm_db", evm),
               ("op1db_transistor_dbm", transistor.op1db_dbm),
               ("op1db_model_dbm", behaviour.op1db_dbm),
               ("table_evm_db", table_evm),
               ("evm_against_table_db", evm - table_evm),
               ("am_pm_deg", am_pm_deg(model_gain, behaviour.step)),
               ("output_average_dbm", average_dbm),
               ("fit_error_pct", 100.0 * fitted.rms_error)]
    units = {"adip": "_v", "aexpand": "_v", "asat": "_v", "alag": "_v",
             "lead": "_deg", "lag": "_deg"}
    figures += [(f"fit_{name}{units.get(name, '')}", value) for name, value in fitted.params.items()]

    # OFDM burst on the transistors, against the table and the fitted model
    burst = burst_bench.measure_burst(folder, header, netlist, root, drive, gain, average_w)
    burst_evm = dict(burst.figures)["burst_evm_db"]
    model_evm = burst_bench.response_evm_db(burst, lambda amplitude: model.response(fitted.params, amplitude))
    figures += burst.figures
    figures += [("burst_model_evm_db", model_evm), ("model_burst_error_db", burst_evm - model_evm)]
    return figures


def main():
    try:
        return run(measure, "model")
    except (OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

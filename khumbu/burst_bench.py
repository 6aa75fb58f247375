import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from khumbu.burst import BurstError, envelope, in_band_evm, ripple
from khumbu.errors import LinearityError, ModelError, ToneError
from khumbu.linearity import record_scale, table_response
from khumbu.ofdm import OVERSAMPLE, SAMPLE_RATE, ofdm_record
from khumbu.post.common import parser, run
from khumbu.spiceio import read_wrdata
from khumbu.tone import window_mean
from khumbu.transistors import SPICEINIT, compress_value, environment, ngspice, transistor_steps

LOAD_OHMS = 50.0
F0 = float(compress_value("--f0"))
SEED = int(compress_value("--ofdm-seed"))
AVERAGE_DBM = float(compress_value("--average-dbm"))

# BURST TIMING
# Quiet lead-in, raised-cosine ramp, settling, then the measured window. The
# tail lets the envelope filters and the delay search see past the window.
LEAD_S = 20e-9
RAMP_S = 200e-9
SETTLE_S = 400e-9
WINDOW_S = 2e-6
TAIL_S = 20e-9
LARGEST_STEP_S = 10e-12
ENVELOPE_REACH_S = 12e-9  # beyond the window, for the delay search of khumbu.burst
RIPPLE_MARGIN_S = 10e-9
LEVEL_TOLERANCE_DB = 1.0
NODES = ("esp", "esn", "vout", "vrail", "vcas", "gsense", "pdc_vdd", "pdc_vdd_pa")


@dataclass(frozen=True)
class Burst:
    figures: list  # (name, value) pairs of the transistors and the table
    grid: np.ndarray  # uniform, one point a carrier period
    source: np.ndarray  # differential source EMF envelope on grid, peak volts
    start: float  # measured window
    stop: float


def window():
    start = LEAD_S + RAMP_S + SETTLE_S
    return start, start + WINDOW_S


def _b_source(name, node, times, values):
    lines = [f"{name} {node} 0 v = pwl(time,"]
    pairs = [f"{time:.12e}, {value:.12e}" for time, value in zip(times, values)]
    for first in range(0, len(pairs), 4):
        lines.append("+ " + ", ".join(pairs[first:first + 4])
                     + ("," if first + 4 < len(pairs) else ")"))
    return "\n".join(lines) + "\n"


def record(drive, gain, average_w, backoff_db):
    """Sample times from the ramp's start and the scaled record, in source EMF volts.

    The scale is the one at which compress's table averages average_w over
    the measured window, lowered by backoff_db.
    """
    period = 1.0 / (SAMPLE_RATE * OVERSAMPLE)
    count = math.ceil((RAMP_S + SETTLE_S + WINDOW_S + TAIL_S) / period) + 2
    samples, _ = ofdm_record(seed=SEED)
    if samples.size < count:
        raise ModelError(f"the OFDM record holds {samples.size} samples, the burst needs {count}")
    samples = samples[:count]
    times = np.arange(count) * period
    start, stop = window()
    inside = (times >= start - LEAD_S) & (times <= stop - LEAD_S)
    try:
        scale = record_scale(lambda amplitude: table_response(drive, gain, amplitude),
                             np.abs(samples[inside]), drive[-1], average_w, LOAD_OHMS)
    except LinearityError as error:
        raise ModelError(f"burst scale: {error}") from error
    return times, scale * 10.0 ** (-backoff_db / 20.0) * samples


def simulate(folder, header, netlist, root, times, values):
    stop = LEAD_S + RAMP_S + SETTLE_S + WINDOW_S + TAIL_S
    text = (f".param t0 = {LEAD_S:.6e}\n.param tramp = {RAMP_S:.6e}\n.param f0 = {F0:.6e}\n"
            f".csparam tmax = {LARGEST_STEP_S:.6e}\n.csparam tstop = {stop:.12e}\n"
            + _b_source("bi", "burst_i", LEAD_S + times, values.real)
            + _b_source("bq", "burst_q", LEAD_S + times, values.imag))
    (folder / "burst_record.inc").write_text(text)
    deck = (f"burst: seeded OFDM burst through the transistors\n"
            f".include {header}\n.include {netlist}\n"
            f".include {root / 'spice/khumbu.spice'}\n.include {root / 'bench/burst.inc'}\n"
            f".include {folder / 'burst_record.inc'}\n.end\n")
    (folder / "burst.spice").write_text(deck)
    ngspice(folder, "burst.spice", "burst.log")

    data = read_wrdata(folder / "burst.dat", required=NODES)
    if data["time"][-1] < stop * (1 - 1e-9):
        raise ModelError(f"burst.dat stops at {data['time'][-1] * 1e9:.4g} ns, "
                         f"short of {stop * 1e9:.4g} ns")
    return data


def measure_burst(folder, header, netlist, root, drive, gain, average_w, backoff_db=0.0):
    """The burst on the transistors and compress's table played on its source."""
    times, values = record(drive, gain, average_w, backoff_db)
    data = simulate(folder, header, netlist, root, times, values)
    return analyse(data, drive, gain, 10.0 * math.log10(average_w / 1e-3) - backoff_db)


def analyse(data, drive, gain, target_dbm):
    """Figures of a burst record (the vectors of NODES against time)."""
    time = data["time"]
    start, stop = window()

    try:
        # Envelopes and fits
        reach = (start - ENVELOPE_REACH_S, stop + ENVELOPE_REACH_S)
        grid, source = envelope(time, data["esp"] - data["esn"], F0, *reach)
        _, output = envelope(time, data["vout"], F0, *reach)
        fit = in_band_evm(grid, source, output, start, stop)
        inside = (grid >= start) & (grid <= stop)

        # Below its first step the table is one gain, and its EVM is rounding
        table_evm = None
        if np.max(np.abs(source[inside])) > drive[0]:
            table_evm = _played_evm_db(grid, source, start, stop,
                                       lambda amplitude: table_response(drive, gain, amplitude))

        # Level and supplies
        output_dbm = 10.0 * math.log10(np.mean(np.abs(output[inside]) ** 2) / (2 * LOAD_OHMS) / 1e-3)
        supplies = [window_mean(time, data[name], F0, start, stop) for name in ("pdc_vdd", "pdc_vdd_pa")]
        ripples = [ripple(time, data[name], F0, start, stop, RIPPLE_MARGIN_S)
                   for name in ("vrail", "vcas", "gsense")]
    except (LinearityError, ToneError) as error:
        raise BurstError(f"burst: {error}") from error

    if abs(output_dbm - target_dbm) > LEVEL_TOLERANCE_DB:
        raise BurstError(f"the burst's output averages {output_dbm:.3f} dBm, more than "
                         f"{LEVEL_TOLERANCE_DB:g} dB from the {target_dbm:.3f} dBm it was scaled for")

    figures = [("burst_evm_db", fit.evm_db)]
    if table_evm is not None:
        figures += [("burst_table_evm_db", table_evm), ("burst_memory_db", fit.evm_db - table_evm)]
    figures += [("rail_ripple_mv", 1e3 * ripples[0]),
                ("vcas_ripple_mv", 1e3 * ripples[1]),
                ("gsense_ripple_mv", 1e3 * ripples[2]),
                ("burst_pdc_vdd_mw", 1e3 * supplies[0]),
                ("burst_pdc_vdd_pa_mw", 1e3 * supplies[1]),
                ("burst_output_dbm", output_dbm),
                ("burst_tilt_db", fit.tilt_db),
                ("burst_delay_ns", 1e9 * fit.delay_s)]
    return Burst(figures=figures, grid=grid, source=source, start=start, stop=stop)


def _played_evm_db(grid, source, start, stop, response):
    played = response(np.abs(source)) * np.exp(1j * np.angle(source))
    return in_band_evm(grid, source, played, start, stop).evm_db


def response_evm_db(result, response):
    """In-band EVM of a memoryless response played on the burst's own source."""
    return _played_evm_db(result.grid, result.source, result.start, result.stop, response)


# BENCH

def measure(argv):
    options = parser("burst_bench", "seeded OFDM burst through the transistors")
    options.prog = "python3 -m khumbu.burst_bench"
    options.add_argument("--backoff-db", type=float, default=0.0,
                         help="below the +5 dBm average output of the model bench")
    args = options.parse_args(argv)
    if not (math.isfinite(args.backoff_db) and args.backoff_db >= 0):
        raise ModelError(f"--backoff-db {args.backoff_db!r} must be a number not below 0")
    root = Path.cwd()
    folder, header, netlist = environment()
    (folder / ".spiceinit").write_text(SPICEINIT)
    average_w = 1e-3 * 10.0 ** (AVERAGE_DBM / 10)

    drive, gain = transistor_steps(folder, header, netlist, root)
    return measure_burst(folder, header, netlist, root, drive, gain, average_w, args.backoff_db).figures


def main():
    try:
        return run(measure, "burst")
    except (OSError, subprocess.SubprocessError) as error:
        print(f"burst: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

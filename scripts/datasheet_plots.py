#!/usr/bin/env python3
import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khumbu import datasheet  # noqa: E402
from khumbu.corners import worst  # noqa: E402
from khumbu.errors import MeasurementError  # noqa: E402
from khumbu.post import compress  # noqa: E402
from khumbu.runs import locked_corners  # noqa: E402

SIZE = (5.0, 3.5)  # inches
BAND_BENCHES = ("compress", "compress_2496", "compress_2600", "compress_2690")
BAND_EDGES = (2.496e9, 2.69e9)
BAND_OP1DB_DBM = 14.0
DPI = 100
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e"]

plt.rcParams.update({"font.size": 7, "axes.titlesize": 7, "axes.labelsize": 7, "legend.fontsize": 6,
                     "xtick.labelsize": 6, "ytick.labelsize": 6, "lines.linewidth": 1.0,
                     "axes.grid": True, "grid.linewidth": 0.3, "grid.alpha": 0.6})


def figure(rows, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, squeeze=False, **options)


def finish(fig, note, path):
    fig.text(0.01, 0.005, note, fontsize=5, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1), pad=0.4, h_pad=0.3, w_pad=0.6)
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return path


def band(axes, low, high):
    axes.axvspan(low / 1e9, high / 1e9, color="0.85", linewidth=0, zorder=0)


def gigahertz(axes):
    axes.set_xscale("log")
    axes.set_xticks([0.1, 0.3, 1, 3, 10], labels=["0.1", "0.3", "1", "3", "10"])


# PLOTS

def gain_am_pm(spec, corners, path):
    note = datasheet.run_note(spec, "compress", corners)
    fig, axes = figure(2, sharex=True)
    for corner, colour in zip(corners, COLOURS):
        curve = datasheet.compression_curves(spec / "compress" / corner)
        axes[0, 0].plot(curve.output_dbm, curve.gain_db, color=colour,
                        label=f"{corner}, OP1dB {curve.op1db_dbm:.1f} dBm")
        axes[0, 0].plot(curve.op1db_dbm, curve.gain_op1db_db, "o", color=colour, markersize=3)
        axes[1, 0].plot(curve.output_dbm, curve.am_pm_deg, color=colour)
    axes[0, 0].set_title("Gain and AM-PM at 2.5 GHz, stepped drive, 50 ohm load")
    axes[0, 0].set_ylabel("gain (dB)")
    axes[0, 0].legend(loc="lower left", ncol=2)
    axes[1, 0].set_ylabel("phase change (deg)")
    axes[1, 0].set_xlabel("output power (dBm)")
    return finish(fig, note, path)


def s21_s11(spec, corners, path):
    note = datasheet.run_note(spec, "sparam", corners)
    fig, axes = figure(2, sharex=True)
    for corner, colour in zip(corners, COLOURS):
        curve = datasheet.sparameter_curves(spec / "sparam" / corner)
        axes[0, 0].plot(curve.frequency / 1e9, curve.s21_db, color=colour, label=corner)
        axes[1, 0].plot(curve.frequency / 1e9, curve.s11_db, color=colour)
    for row in axes[:, 0]:
        band(row, *curve.band)
    gigahertz(axes[0, 0])
    axes[0, 0].set_title("Differential input to rf_out, band shaded")
    axes[0, 0].set_ylabel("S21 (dB)")
    axes[0, 0].legend(loc="lower center", ncol=5)
    axes[1, 0].set_ylabel("S11, differential (dB)")
    axes[1, 0].set_xlabel("frequency (GHz)")
    return finish(fig, note, path)


def stability(spec, corners, path):
    note = datasheet.run_note(spec, "sparam", corners)
    fig, axes = figure(2, 2, sharex=True)
    for corner, colour in zip(corners, COLOURS):
        curve = datasheet.sparameter_curves(spec / "sparam" / corner)
        ghz = curve.frequency / 1e9
        axes[0, 0].plot(ghz, curve.k_dd, color=colour, label=corner)
        axes[0, 1].plot(ghz, curve.b1_dd, color=colour)
        axes[1, 0].plot(ghz, curve.k_cc, color=colour)
        axes[1, 1].plot(ghz, curve.b1_cc, color=colour)
    for row, mode in ((0, "differential"), (1, "common mode")):
        axes[row, 0].set_yscale("log")
        axes[row, 0].axhline(1.0, color="k", linewidth=0.6)
        axes[row, 1].axhline(0.0, color="k", linewidth=0.6)
        axes[row, 0].set_ylabel(f"K, {mode}")
        axes[row, 1].set_ylabel(f"B1, {mode}")
        for column in range(2):
            band(axes[row, column], *curve.band)
    gigahertz(axes[0, 0])
    axes[0, 0].legend(loc="lower left", ncol=2)
    fig.suptitle("Stability, the lesser of supply leads and stiff supplies; common mode also\n"
                 "the lesser of the rf_out and drain-port two-ports", fontsize=7)
    for column in range(2):
        axes[1, column].set_xlabel("frequency (GHz)")
    return finish(fig, note, path)


def bias_loop(spec, corners, path):
    note = datasheet.run_note(spec, "loop", corners)
    fig, axes = figure(2, sharex=True)
    for corner, colour in zip(corners, COLOURS):
        loop = datasheet.loop_gain(spec / "loop" / corner)
        label = (f"{corner}, PM {loop.figures['pm_deg']:.0f} deg "
                 f"at {loop.figures['crossover_mhz']:.1f} MHz")
        axes[0, 0].plot(loop.scale, loop.vectors["tl_db"], color=colour, label=label)
        axes[1, 0].plot(loop.scale, loop.vectors["tl_deg"], color=colour)
    axes[0, 0].axhline(0.0, color="k", linewidth=0.6)
    axes[1, 0].axhline(-180.0, color="k", linewidth=0.6)
    axes[0, 0].set_xscale("log")
    axes[0, 0].set_title("Bias-loop gain, broken at the replica drain")
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[0, 0].legend(loc="lower left")
    axes[1, 0].set_ylabel("phase (deg)")
    axes[1, 0].set_xlabel("frequency (Hz)")
    return finish(fig, note, path)


def startup(spec, corners, path):
    note = datasheet.run_note(spec, "idle", corners)
    fig, axes = figure(3, sharex=True)
    for corner, colour in zip(corners, COLOURS):
        record = datasheet.startup(spec / "idle" / corner)
        microseconds = record.scale * 1e6
        axes[0, 0].plot(microseconds, record.vectors["en"], color=colour)
        axes[1, 0].plot(microseconds, record.vectors["vrail"], color=colour,
                        label=f"{corner}, settles in {record.figures['settle_us']:.2f} us")
        axes[2, 0].plot(microseconds, 1e3 * record.vectors["ipower"], color=colour)
    axes[0, 0].set_xlim(0.0, 1.5)
    axes[0, 0].set_title("Start-up from en with no drive, power-stage current of both sides")
    axes[0, 0].set_ylabel("en (V)")
    axes[1, 0].set_ylabel("driver rail (V)")
    axes[2, 0].set_ylabel("power stage (mA)")
    axes[2, 0].set_xlabel("time (us)")
    axes[1, 0].legend(loc="lower right", ncol=2)
    return finish(fig, note, path)


def band_runs(crossings, corners):
    """OP1dB against carrier frequency at each corner, from make crossings' compress runs.

    Each bench's runs lie in CROSSINGS/GROUP/spec/BENCH/CORNER, and the carrier is
    read from the post script's own --f0.
    """
    points = {corner: [] for corner in corners}
    folders = {}
    for bench in BAND_BENCHES:
        found = sorted(Path(crossings).glob(f"*/spec/{bench}"))
        if len(found) != 1:
            raise MeasurementError(f"{crossings}: {len(found)} run folders of {bench}, one needed")
        folders[bench] = found[0]
        for corner in corners:
            folder = found[0] / corner
            args = compress.arguments(datasheet.post_arguments(folder, "compress"))
            points[corner].append((args.f0, datasheet.compression_curves(folder).op1db_dbm))
    return {corner: sorted(values) for corner, values in points.items()}, folders


def band_op1db(crossings, corners, path):
    points, folders = band_runs(crossings, corners)
    last = folders[BAND_BENCHES[-1]]
    note = datasheet.run_note(last.parent, last.name, corners)
    note = note.replace(f"signoff sim, {last}", f"make crossings, {crossings}")
    fig, axes = figure(1)
    lowest = min(value for values in points.values() for _, value in values)
    for corner, colour in zip(corners, COLOURS):
        ghz = [frequency / 1e9 for frequency, _ in points[corner]]
        op1db = [value for _, value in points[corner]]
        axes[0, 0].plot(ghz, op1db, "o-", color=colour, markersize=3,
                        label=f"{corner}, least {min(op1db):.1f} dBm")
    axes[0, 0].axhline(BAND_OP1DB_DBM, color="k", linewidth=0.6)
    band(axes[0, 0], *BAND_EDGES)
    axes[0, 0].set_xlim(2.47, 2.72)
    # room under the curves for the legend
    axes[0, 0].set_ylim(bottom=min(lowest, BAND_OP1DB_DBM) - 3.0)
    axes[0, 0].set_title("OP1dB across the band (shaded), stepped drive, 50 ohm load")
    axes[0, 0].set_xlabel("frequency (GHz)")
    axes[0, 0].set_ylabel("OP1dB (dBm)")
    axes[0, 0].legend(loc="lower left", ncol=3)
    return finish(fig, note, path)


def constellation(spec, corner, evm, path):
    source = spec / "model" / corner / "constellation.csv"
    reference, received = datasheet.constellation(source)
    fig, axes = figure(1)
    axes[0, 0].plot(received.real, received.imag, ".", color=COLOURS[0], markersize=1.5,
                    label="received")
    axes[0, 0].plot(reference.real, reference.imag, "+", color="k", markersize=4, label="reference")
    axes[0, 0].set_aspect("equal")
    axes[0, 0].set_title(f"OFDM constellation through the behavioural model, {corner}, "
                         f"EVM {evm:.1f} dB at +5 dBm average")
    axes[0, 0].set_xlabel("in phase")
    axes[0, 0].set_ylabel("quadrature")
    axes[0, 0].legend(loc="upper right", bbox_to_anchor=(1.45, 1.0))
    return finish(fig, datasheet.model_note(spec, source), path)


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from the run folders of a signoff run.")
    parser.add_argument("spec", nargs="?", default="build/signoff/khumbu/spec",
                        help="folder spec/ of the run, holding BENCH/CORNER/")
    parser.add_argument("--out", default="doc/datasheet")
    parser.add_argument("--corners", nargs="+", help="default: the corners of the locked limits")
    parser.add_argument("--worst-corner",
                        help="corner of the constellation; default: the model's worst EVM")
    parser.add_argument("--no-constellation", action="store_true",
                        help="leave out the constellation, which needs the model bench's run")
    parser.add_argument("--band", help="folder of a make crossings run, for OP1dB across the band")
    args = parser.parse_args()

    spec = Path(args.spec)
    out = Path(args.out)
    try:
        if not spec.is_dir():
            raise MeasurementError(f"{spec}: run folder not found")
        corners = args.corners or locked_corners()
        if len(corners) > len(COLOURS):
            raise MeasurementError(f"{len(corners)} corners, at most {len(COLOURS)} can be drawn")
        if not args.no_constellation:
            try:
                evm = datasheet.model_evm(spec, corners)
            except MeasurementError as error:
                raise MeasurementError(f"{error}; the model bench writes it, "
                                       "or --no-constellation leaves this plot out") from None
            worst_corner = args.worst_corner or worst(evm, "max")[0]
            source = spec / "model" / worst_corner / "constellation.csv"
        if not args.no_constellation and not source.is_file():
            raise MeasurementError(f"{source}: file not found; the model bench writes it, "
                                   "or --no-constellation leaves this plot out")
        out.mkdir(parents=True, exist_ok=True)

        # Drawn into a staging folder first, so that a failure leaves the set in out untouched
        with tempfile.TemporaryDirectory(dir=out) as staging:
            drawn = [plot(spec, corners, Path(staging) / f"{plot.__name__}.png")
                     for plot in (gain_am_pm, s21_s11, stability, bias_loop, startup)]
            if not args.no_constellation:
                drawn.append(constellation(spec, worst_corner, evm[worst_corner],
                                           Path(staging) / "constellation.png"))
            if args.band:
                drawn.append(band_op1db(args.band, corners, Path(staging) / "band_op1db.png"))
            written = [path.replace(out / path.name) for path in drawn]
    except MeasurementError as error:
        sys.exit(f"datasheet_plots: {error}")

    if args.no_constellation:
        print("datasheet_plots: constellation left out (--no-constellation)")
    for path in written:
        print(f"{path} {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from khumbu.errors import MeasurementError  # noqa: E402
from khumbu.runs import locked_corners  # noqa: E402
from khumbu.simlog import sim_results  # noqa: E402
from khumbu.spiceio import read_figures  # noqa: E402

CONFIG = "mk/crossings.toml"

# SHORTEST BENCH OF EACH BLOCK
# bias cell and regulator: idle and loop; driver, core and output: compress and sparam
FIGURES = {
    "idle": ["settle_us", "pdc_mw", "iq_ma", "vrail_v", "vref_v", "rail_peak_mv", "gate_peak_v",
             "spike_ratio", "shift_step_pct", "drift_5ms_pct", "lvt_drain_off_v", "idis_vdd_ua", "idis_vdd_pa_ua"],
    "loop": ["pm_deg", "crossover_mhz", "slow_crossover_khz", "gm_db", "vref_v", "tail_v", "rail_z_max_ohm", "rail_z_min_ohm",
             "vcas_z_max_ohm"],
    "compress": ["op1db_dbm", "pae_pct", "psat_dbm", "am_pm_deg", "table_evm_db", "rail_drift_mv",
                 "peak_cascode_dg_v", "peak_lvt_gate_v", "peak_lvt_drain_v", "trough_driver_drain_v",
                 "driver_headroom_v"],
    "sparam": ["s21_min_db", "k_dd_min", "b1_dd_min", "k_cc_min", "b1_cc_min"],
    "burst_floor": ["burst_evm_db", "burst_output_dbm", "burst_tilt_db", "burst_delay_ns",
                    "rail_ripple_mv", "vcas_ripple_mv", "gsense_ripple_mv"],
}

# SUPPLY SEQUENCES
ORDERS = {"together": "both in 2 us", "pa_first": "vdd_pa 5 us ahead",
          "vdd_first": "vdd 5 us ahead", "together_100us": "both in 100 us"}
SEQUENCE = ["enable_us", "rail_peak_v", "rail_final_v", "ipa_peak_ma", "ipa_final_ma", "gate_peak_v",
            "lvt_drain_peak_v", "cascode_dg_peak_v"]
RAIL_RISE_V = 0.1
CURRENT_RATIO = 2.0
# Each order's final vdd_pa current against that of the first order at the same
# corner: a slow ramp must end on the same bias as a fast one.
FINAL_ERROR = 0.05
# Printed by the slow ramp only, whose record runs past the loop's gear shift
SHIFT = "shift_us"

# SUPPLY STEP
# A 50 mV step of vdd in the slow gear, against the same run without it; the
# design target is the 5 % budget for a burst at each instant after the step.
SUPPLY_STEP = ["shift_us", "iq_ma", "step_10us_pct", "step_100us_pct", "step_500us_pct", "rail_10us_mv"]
STEP_MOVES = ["step_10us_pct", "step_100us_pct", "step_500us_pct"]
STEP_BUDGET_PCT = 5.0

# BAND
# Carrier of each band bench, in GHz; compress itself runs at 2.5 GHz.
BAND = {"compress_2496": 2.496, "compress_2600": 2.6, "compress_2690": 2.69}
BAND_FIGURES = ["op1db_dbm", "pae_pct", "psat_dbm", "peak_cascode_dg_v", "peak_lvt_gate_v",
                "peak_lvt_drain_v"]
BAND_OP1DB_DBM = 14.0

# Benches run at the locked corners only, the others at every corner of CONFIG,
# except the crossings where sparam alone runs
LOCKED_ONLY = ["compress_32ns", "burst_floor", "supply_step"] + list(BAND)
SPARAM_ONLY = ["ss_cold_high_highrc", "tt_cold_high"]
GROUPS = {"idle": ["idle"], "loop": ["loop"], "compress": ["compress"], "sparam": ["sparam"],
          "sequence": ["sequence"], "compress_32ns": ["compress_32ns"], "band": list(BAND),
          "burst_floor": ["burst_floor"], "supply_step": ["supply_step"]}


def simulate(benches, corners, jobs, out):
    # Mismatch samples are left out: with --corner they would run at every corner
    command = ["signoff", "sim", CONFIG, *benches, "--samples", "0", "-j", str(jobs), "--out", out]
    if corners:
        command += ["--corner", ",".join(corners)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


# signoff sim shows 30 figures of a run and then "and N more"
TRUNCATED = re.compile(r".*=\S+ and \d+ more")


def complete(runs, spec):
    """Runs whose shown figures signoff cut short, read whole from their run.log."""
    whole = {}
    for corner, result in runs.items():
        if isinstance(result, str) and TRUNCATED.fullmatch(result):
            path = os.path.join(spec, corner, "run.log")
            try:
                with open(path) as log:
                    result = {name: f"{value:g}" for name, value in read_figures(log.read()).items()}
            except (OSError, MeasurementError) as error:
                result = f"{path}: {error}"
        whole[corner] = result
    return whole


def number(figures, name):
    """A printed figure as a float, or None where it is missing or no number."""
    try:
        return float(figures[name])
    except (KeyError, TypeError, ValueError):
        return None


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def corner_table(bench, runs):
    names = FIGURES[bench]
    rows = []
    for corner, result in runs.items():
        if isinstance(result, str):
            rows.append([corner, f"failed: {result}"] + [""] * (len(names) - 1))
        else:
            rows.append([corner] + [result.get(name, "not printed") for name in names])
    return list_table(["corner"] + names, rows)


def sequence_verdict(figures, reference_final):
    """Rail rise over its final value (V), current peak over final, final current
    over the reference order's final less one, and the verdict."""
    peak, final = number(figures, "rail_peak_v"), number(figures, "rail_final_v")
    current, current_final = number(figures, "ipa_peak_ma"), number(figures, "ipa_final_ma")
    if None in (peak, final, current, current_final, number(figures, "enable_us")):
        return None, None, None, "not decided"
    rise = peak - final
    if current_final <= 0:
        return rise, None, None, "not decided"
    ratio = current / current_final
    if reference_final is None or reference_final <= 0:
        return rise, ratio, None, "not decided"
    error = current_final / reference_final - 1
    met = rise <= RAIL_RISE_V and ratio <= CURRENT_RATIO and abs(error) <= FINAL_ERROR
    return rise, ratio, error, "met" if met else "missed"


def sequence_table(runs):
    header = ["corner", "order"] + SEQUENCE + [SHIFT, "rail rise (V)", "current ratio",
                                              "final against first order (%)", "targets"]
    rows = []
    first = next(iter(ORDERS))
    for corner, result in runs.items():
        if isinstance(result, str):
            rows.append([corner, "", f"failed: {result}"] + [""] * (len(SEQUENCE) + 4))
            continue
        reference = number(result, f"{first}_ipa_final_ma")
        for order, label in ORDERS.items():
            figures = {name: result.get(f"{order}_{name}") for name in SEQUENCE}
            rise, ratio, error, verdict = sequence_verdict(figures, reference)
            rows.append([corner, label] + [figures[name] or "not printed" for name in SEQUENCE]
                        + [result.get(f"{order}_{SHIFT}", ""),
                           "" if rise is None else f"{rise:.3f}",
                           "" if ratio is None else f"{ratio:.2f}",
                           "" if error is None else f"{100 * error:+.1f}", verdict])
    return list_table(header, rows)


def supply_step_verdict(figures):
    """Largest move of the quiescent current after the step (%), and the verdict."""
    moves = [number(figures, name) for name in STEP_MOVES]
    if None in moves:
        return None, "not decided"
    worst = max(moves, key=abs)
    return worst, "met" if abs(worst) <= STEP_BUDGET_PCT else "missed"


def supply_step_table(runs):
    header = ["corner"] + SUPPLY_STEP + ["largest move (%)", "target"]
    rows = []
    for corner, result in runs.items():
        if isinstance(result, str):
            rows.append([corner, f"failed: {result}"] + [""] * (len(SUPPLY_STEP) + 1))
            continue
        worst, verdict = supply_step_verdict(result)
        rows.append([corner] + [result.get(name, "not printed") for name in SUPPLY_STEP]
                    + ["" if worst is None else f"{worst:+.1f}", verdict])
    return list_table(header, rows)


def step_comparison(short, long, name):
    """Figure of the 8 ns and 32 ns records and their difference (32 ns less 8 ns)."""
    first, second = number(short, name), number(long, name)
    if first is None or second is None:
        return [short.get(name, "not run"), long.get(name, "not run"), ""]
    return [f"{first:.2f}", f"{second:.2f}", f"{second - first:+.2f}"]


def steps_table(compress, slow, corners):
    header = ["corner", "table_evm_db, 8 ns", "32 ns", "difference (dB)",
              "op1db_dbm, 8 ns", "32 ns", "difference (dB)"]
    rows = []
    for corner in corners:
        short, long = compress.get(corner, {}), slow.get(corner, {})
        if isinstance(short, str) or isinstance(long, str):
            reason = short if isinstance(short, str) else long
            rows.append([corner, f"failed: {reason}"] + [""] * 5)
            continue
        rows.append([corner] + step_comparison(short, long, "table_evm_db")
                    + step_comparison(short, long, "op1db_dbm"))
    return list_table(header, rows)


def band_rows(compress, band, corners):
    """Rows of corner, frequency (GHz) and figures, and the least OP1dB of each corner.

    A corner with a run missing, failed or without its OP1dB has None.
    """
    rows, least = [], {}
    carriers = [(2.5, compress)] + [(BAND[bench], band.get(bench, {})) for bench in
                                    sorted(BAND, key=BAND.get)]
    for corner in corners:
        values = []
        for ghz, runs in carriers:
            result = runs.get(corner)
            if result is None or isinstance(result, str):
                reason = "not run" if result is None else f"failed: {result}"
                rows.append([corner, f"{ghz:g}", reason] + [""] * (len(BAND_FIGURES) - 1))
                values.append(None)
                continue
            rows.append([corner, f"{ghz:g}"] + [result.get(name, "not printed") for name in BAND_FIGURES])
            values.append(number(result, "op1db_dbm"))
        least[corner] = None if None in values else min(values)
    return rows, least


def band_table(compress, band, corners):
    rows, least = band_rows(compress, band, corners)
    lines = list_table(["corner", "GHz"] + BAND_FIGURES, rows) + [""]
    for corner in corners:
        value = least.get(corner)
        if value is None:
            lines.append(f"- {corner}: least OP1dB not decided, a run failed or was not made")
        else:
            verdict = "met" if value >= BAND_OP1DB_DBM else "missed"
            lines.append(f"- {corner}: least OP1dB {value:.2f} dBm across the band, "
                         f"target {BAND_OP1DB_DBM:g} dBm {verdict}")
    return lines


INTRO = {
    "sparam": ["sparam at the five locked corners and every crossing, among them two where only",
               f"sparam runs ({', '.join(SPARAM_ONLY)}). Each stability figure is the lesser of",
               "two sweeps of the same operating point, one with the bench's 0.5 ohm and 0.5 nH",
               "supply leads and one with stiff supplies, and the figures of each sweep follow in",
               "the run folders' post logs."],
    "burst_floor": ["The model bench's OFDM burst 20 dB lower (-15 dBm average), at the locked",
                    "corners, where the transistors are linear and the in-band EVM is the floor set",
                    "by the gain's tilt across the occupied band. The table's figures are not",
                    "printed here, because the burst stays under the first step of compress's table."],
    "compress_32ns": ["The compress stimulus with 32 ns steps at the locked corners, beside the",
                      "8 ns bench of the same make crossings run."],
    "band": ["compress at 2.496, 2.6 and 2.69 GHz at the locked corners, with steps and start",
             "on whole carrier periods, beside the 2.5 GHz bench of the same run. The device",
             "ratings are judged by the post script in every run (cascode drain to gate 5.5 V,",
             "LVT gate and drain 1.8 V), and a run past one fails."],
    "supply_step": ["A 50 mV step of vdd with a 1 us edge, 10 us after en and so after the loop's",
                    "gear shift (shift_us), at the locked corners. Each figure is the quiescent",
                    "current of the run with the step against the same run without it, 10, 100 and",
                    "500 us after the step, so the slow gear's own settling drops out. The design",
                    f"target is the {STEP_BUDGET_PCT:g} % budget for a burst at each of the three instants."],
    "sequence": ["Supply ramps with en tied high and no drive. The design targets are a rail",
                 f"peak at most {RAIL_RISE_V:g} V over its final value, a vdd_pa current peak at",
                 f"most {CURRENT_RATIO:g} times its final value, and a final vdd_pa current within",
                 f"{100 * FINAL_ERROR:g} % of the first order's at the same corner. enable_us is the time at",
                 "which the qualified enable of the bias and regulator rises. The supply hold keeps",
                 "the loop in its fast gear until some 0.2-0.8 ms after the supplies stop, so the",
                 "2 us orders end in the fast gear, and the 100 us order runs on past its gear",
                 "shift (shift_us) and ends in the slow gear."],
}


def main():
    parser = argparse.ArgumentParser(description="Shortest benches at the crossings, supply sequences, "
                                                 "32 ns steps and the band.")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--groups", nargs="+", default=list(GROUPS), choices=list(GROUPS))
    args = parser.parse_args()
    try:
        locked = locked_corners()
        crossing = locked_corners(os.path.join(ROOT, CONFIG))
    except MeasurementError as error:
        sys.exit(f"crossings: {error}")
    missing = [corner for corner in SPARAM_ONLY if corner not in crossing]
    if missing:
        sys.exit(f"crossings: {CONFIG} lacks the corners {', '.join(missing)}")
    shortest = locked + [corner for corner in crossing if corner not in SPARAM_ONLY]

    results, notes, failed = {}, {}, False
    for group in args.groups:
        benches = GROUPS[group]
        corners = locked if benches[0] in LOCKED_ONLY else None if group == "sparam" else shortest
        code, text = simulate(benches, corners, args.jobs, os.path.join(args.out, group))
        for bench in benches:
            try:
                runs, rows = sim_results(text, bench)
            except MeasurementError as error:
                runs, rows = {}, [str(error)]
            runs = complete(runs, os.path.join(args.out, group, "spec", bench))
            if not runs:
                failed = True
                notes[bench] = [f"No run was read. signoff sim exited {code}:", "", "::", ""] + \
                    ["   " + line for line in text.splitlines()]
            failed |= code != 0 or any(isinstance(result, str) for result in runs.values())
            results[bench] = runs
            if rows:
                notes.setdefault(bench, []).extend(
                    ["", "signoff's reading of the locked rows:", ""] + [f"- {row}" for row in rows])
        print(f"crossings: {group} done")

    sections = []
    for group in args.groups:
        if group in FIGURES:
            body = corner_table(group, results[group]) if results[group] else []
        elif group == "sequence":
            body = sequence_table(results["sequence"]) if results["sequence"] else []
        elif group == "supply_step":
            body = supply_step_table(results["supply_step"]) if results["supply_step"] else []
        elif group == "compress_32ns":
            body = steps_table(results.get("compress", {}), results["compress_32ns"], locked)
        else:
            body = band_table(results.get("compress", {}), {bench: results[bench] for bench in BAND},
                              locked)
        if group in INTRO:
            body = INTRO[group] + [""] + body
        for bench in GROUPS[group]:
            body += notes.get(bench, [])
        sections.append((group, body))

    lines = ["Crossings and supply sequences",
             "==============================", "",
             "Generated by scripts/crossings.py (make crossings) from `signoff sim "
             f"{CONFIG}`: the shortest benches at the five locked corners and the crossings",
             "that configuration adds, the supply sequences, compress with 32 ns steps and",
             "compress across the band and the burst's linear floor at the locked corners. The",
             "whole amplifier is simulated as the models configuration has it (schematic, or",
             "the extracted core where its layout key is set). Failed runs are kept in the",
             "tables.", ""]
    for group, body in sections:
        lines += [group, "-" * len(group), ""] + body + [""]
    with open(os.path.join(ROOT, args.doc), "w") as out:
        out.write("\n".join(lines))
    print(f"crossings: wrote {args.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

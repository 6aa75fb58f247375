#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khumbu.errors import FigureError  # noqa: E402
from khumbu.simlog import sim_results  # noqa: E402

CONFIG = "mk/imd3.toml"
LIMITS = "signoff/khumbu.limits.toml"
INCLUDE = "bench/twotone.inc"
ROW = "imd3"
ROW_BENCH = "twotone"
# Bench of each tone spacing, in MHz
SPACINGS = {5: "twotone_5mhz", 10: "twotone", 20: "twotone_20mhz"}
FIGURES = ["imd3_dbc", "im3_lower_dbc", "im3_upper_dbc", "im3_asymmetry_db",
           "tone_dbm", "input_tone_dbm", "gain_db"]
PARAM = re.compile(r"^\.param (\w+) = (\S+)$", re.M)


def locked_row():
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = [spec for spec in limits.get("spec", []) if spec.get("name") == ROW]
    if not corners or len(rows) != 1:
        sys.exit(f"imd3: {LIMITS} has no corners or no single row {ROW}")
    row = rows[0]
    if row.get("figure") != f"{ROW_BENCH}.imd3_dbc" or "max" not in row:
        sys.exit(f"imd3: row {ROW} of {LIMITS} does not set a max on {ROW_BENCH}.imd3_dbc")
    return corners, float(row["max"])


def bench_params(bench):
    """Level parameters of one bench: its deck's .param lines over those of the include."""
    benches = {entry.get("name"): entry for entry in tomllib.loads((ROOT / CONFIG).read_text()).get("bench", [])}
    if bench not in benches:
        sys.exit(f"imd3: {CONFIG} has no bench {bench}")
    deck = benches[bench].get("deck", "")
    params = dict(PARAM.findall((ROOT / INCLUDE).read_text()))
    params.update(PARAM.findall((ROOT / deck).read_text()))
    settle = re.search(r"--settle-ns (\S+)", benches[bench].get("post", ""))
    try:
        return {"p_first": float(params["p_first"]), "levels": int(params["levels"]),
                "tlevel_ns": float(params["tlevel"].removesuffix("n")),
                "fspace_mhz": float(params["fspace"]) / 1e6,
                "settle_ns": float(settle.group(1)) if settle else None}
    except (KeyError, ValueError) as error:
        sys.exit(f"imd3: cannot read the level parameters of {deck} ({error})")


def simulate(bench, corner, out):
    """Run one bench at one corner and return (exit code, output, CPU seconds, wall seconds).

    The CPU time is that of signoff and everything it waited for: ngspice and
    the post script.
    """
    folder = ROOT / out / bench / corner
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = ROOT / out / bench / f"{corner}.txt"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    start = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    return process.returncode, log.read_text(), usage.ru_utime + usage.ru_stime, wall


def result_of(bench, corner, code, text):
    """Figures of one bench at one corner as floats, or the reason there are none."""
    try:
        runs, rows = sim_results(text, bench)
    except FigureError as error:
        return str(error), []
    found = runs.get(corner)
    if found is None:
        return f"no result line for {bench} at {corner} (signoff sim exited {code})", rows
    if isinstance(found, str):
        return found, rows
    missing = [name for name in FIGURES if name not in found]
    if missing:
        return f"not printed: {', '.join(missing)}", rows
    try:
        return {name: float(found[name]) for name in FIGURES}, rows
    except ValueError:
        return f"a figure is not a number: {found}", rows


def table(results, limit):
    header = ["Corner", "IMD3 (dBc)", "Lower IM3 (dBc)", "Upper IM3 (dBc)", "Asymmetry (dB)",
              "Drive per tone (dBm)", "Gain (dB)", "Limit (dBc)", "Result", "CPU (s)"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - " + header[0]] + [f"     - {name}" for name in header[1:]]
    for corner, (result, cpu) in results.items():
        lines.append(f"   * - {corner}")
        if isinstance(result, str):
            cells = ["failed"] + [""] * 5 + [f"<= {limit:g}", f"failed: {result}", f"{cpu:.0f}"]
        else:
            verdict = "pass" if result["imd3_dbc"] <= limit else "miss"
            cells = [f"{result[name]:.2f}" for name in
                     ("imd3_dbc", "im3_lower_dbc", "im3_upper_dbc", "im3_asymmetry_db",
                      "input_tone_dbm", "gain_db")]
            cells += [f"<= {limit:g}", verdict, f"{cpu:.0f}"]
        lines += [f"     - {cell}".rstrip() for cell in cells]
    return lines


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=88, break_on_hyphens=False).splitlines() + [""]


def summary(results, limit):
    """Misses, worst corner and the spread of the asymmetry of one spacing."""
    measured = {corner: result for corner, (result, _) in results.items() if isinstance(result, dict)}
    if not measured:
        return paragraph("No corner gave figures at this spacing.")
    worst = max(measured, key=lambda corner: measured[corner]["imd3_dbc"])
    misses = sum(result["imd3_dbc"] > limit for result in measured.values())
    upper = sum(result["im3_asymmetry_db"] > 0 for result in measured.values())
    asymmetry = [abs(result["im3_asymmetry_db"]) for result in measured.values()]
    return paragraph(f"""
        IMD3 misses the limit at {misses} of {len(results)} corners, and the worst is
        {worst} at {measured[worst]['imd3_dbc']:.2f} dBc. The upper product is the
        stronger at {upper} of {len(measured)} corners, and the two sides differ by
        {min(asymmetry):.2f} to {max(asymmetry):.2f} dB.""")


def document(spacings, rows, limit):
    """The record of every spacing run; spacings maps MHz to (params, results)."""
    settle = {params["settle_ns"] for params, _ in spacings.values()}
    p_first = {(params["p_first"], params["levels"]) for params, _ in spacings.values()}
    if len(settle) != 1 or len(p_first) != 1:
        raise ValueError("the spacings differ in settling time or levels")
    settle, (first, levels) = settle.pop(), p_first.pop()
    cpu = [seconds for _, results in spacings.values() for _, seconds in results.values()]
    timing = ", ".join(f"{params['tlevel_ns']:g} ns at {mhz:g} MHz" for mhz, (params, _) in spacings.items())
    listed = [f"{mhz:g}" for mhz in spacings]
    listed = listed[0] if len(listed) == 1 else ", ".join(listed[:-1]) + " and " + listed[-1]

    lines = ["Two-tone intermodulation", "========================", ""]
    lines += paragraph(f"""
        Generated by scripts/imd3.py (make imd3). Every figure below comes from one run of
        `signoff sim {CONFIG} BENCH --corner CORNER` for each tone spacing and corner, on
        transistors with the extracted core: the merged extraction of the drawn power core,
        and the other blocks as schematics with their estimated route loads.""")
    lines += ["Bench", "-----", ""]
    lines += paragraph(f"""
        The testbench drives rf_inp and rf_inn with two equal tones centred on 2.5 GHz, from
        the settled quiescent bias, {listed} MHz apart.
        Every spacing's beat lies above the 2-3 MHz bias-loop crossover and within the OFDM
        envelope's spectrum. The drive rises in 1 dB levels from {first:g} to
        {first + levels - 1:g} dBm available per tone. Each level starts at a zero of the
        envelope and is held for a whole number of beats ({timing}), the first {settle:g} ns
        to settle and the rest measured, a period over which both tones and their
        third-order products repeat.""")
    lines += paragraph("""
        The post script measures each tone and each product at rf_out over the measured
        window, refers each product to the mean power of the two tones, and interpolates
        linearly in dB between the two levels that bracket +4 dBm per tone. IMD3 is the
        worse of the two products. A memoryless amplifier gives equal products at every
        spacing, so the asymmetry (upper product less lower) and its change with spacing
        bound the envelope-rate memory that a memoryless model leaves out. Drive and gain
        are per tone, from available input power to output power, at the interpolated
        point.""")
    lines += ["Results", "-------", ""]
    lines += paragraph(f"""
        The limit is the stretch row {ROW}, IMD3 at most {limit:g} dBc at +4 dBm per tone at
        the output, which signoff reads from the 10 MHz bench. The other spacings are held
        to the same limit here. A failed run is kept in the table with its reason.""")
    for mhz, (_, results) in spacings.items():
        title = f"{mhz:g} MHz spacing"
        lines += [title, "~" * len(title), ""] + table(results, limit) + [""] + summary(results, limit)
    if cpu:
        lines += paragraph(f"""
            CPU time is that of signoff sim with ngspice and the post script, on one core a
            run, {min(cpu):.0f} to {max(cpu):.0f} s a corner.""")
    if rows:
        lines += paragraph("""
            signoff's own reading of the locked row follows. It calls the run the schematic
            because only the power core has a layout.""")
        lines += [f"- {row}" for row in rows] + [""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Two-tone IMD3 at every locked corner and tone spacing.")
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--out", default="build/imd3")
    parser.add_argument("--doc", default="doc/imd3.rst")
    parser.add_argument("--spacings", nargs="+", type=int, default=list(SPACINGS), choices=list(SPACINGS),
                        help="tone spacings in MHz")
    parser.add_argument("--corners", nargs="+", help="default: the corners of the locked limits")
    args = parser.parse_args()
    if args.jobs < 1:
        sys.exit("imd3: --jobs must be at least 1")

    corners, limit = locked_row()
    corners = args.corners or corners
    params = {mhz: bench_params(SPACINGS[mhz]) for mhz in args.spacings}
    for mhz, values in params.items():
        if values["settle_ns"] is None:
            sys.exit(f"imd3: the post of {SPACINGS[mhz]} in {CONFIG} sets no --settle-ns")
        if values["fspace_mhz"] != mhz:
            sys.exit(f"imd3: {SPACINGS[mhz]} spaces its tones {values['fspace_mhz']:g} MHz apart, not {mhz}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = {(mhz, corner): pool.submit(simulate, SPACINGS[mhz], corner, args.out)
                for mhz in args.spacings for corner in corners}

    spacings, rows, failures = {}, [], []
    for mhz in args.spacings:
        results = {}
        for corner in corners:
            code, text, cpu, wall = runs[mhz, corner].result()
            result, corner_rows = result_of(SPACINGS[mhz], corner, code, text)
            rows += corner_rows
            results[corner] = (result, cpu)
            if isinstance(result, str):
                failures.append(f"{mhz} MHz, {corner}: {result}")
                print(f"imd3: {mhz} MHz, {corner} FAILED after {wall:.0f} s: {result}", file=sys.stderr)
            else:
                print(f"imd3: {mhz} MHz, {corner} {result['imd3_dbc']:.2f} dBc, "
                      f"{cpu:.0f} s CPU, {wall:.0f} s wall")
        spacings[mhz] = (params[mhz], results)

    (ROOT / args.doc).write_text(document(spacings, rows, limit))
    print(f"imd3: wrote {args.doc}")
    if failures:
        print(f"imd3: {len(failures)} of {len(runs)} runs gave no figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import ratio_mismatch  # noqa: E402
from khumbu.errors import MeasurementError  # noqa: E402
from khumbu.mismatch import MIN_SAMPLES, read_sample, spread  # noqa: E402
from khumbu.runs import LIMITS, corner_run, locked_corners  # noqa: E402

CONFIG = "signoff/khumbu.toml"
SAMPLES = 20
COMPRESS_FIGURES = ("op1db_dbm", "pae_pct", "gain_ss_db", "table_evm_db")
IDLE_FIGURES = ("iq_ma", "pdc_mw", "ratio_error_pct", "shift_step_pct", "drift_5ms_pct")
# Bench, the log its figures are printed in, and the figures kept
BENCHES = {"compress": ("post.log", COMPRESS_FIGURES), "idle": ("run.log", IDLE_FIGURES)}

# Where the limits file has no mismatch row, the every-corner row of the same
# figure sets the bound, and the record names the row it used.
LIMIT_ROWS = {"op1db_dbm": ("op1db_mismatch", "op1db"), "pae_pct": ("pae_mismatch", "pae")}

FAILED_RUNS = re.compile(r"^(\w+) (\S+) mismatch: (\d+) of \d+ runs failed: (.*?)(?:; see (\S+))?$", re.M)
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)/")


def limits(path=LIMITS):
    """{figure: (row, least value, unit)} of the compress figures that the record counts against."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"mismatch: {path}: cannot be read ({error})")
    rows = {row.get("name"): row for row in table.get("spec", [])}
    found = {}
    for figure, names in LIMIT_ROWS.items():
        for name in names:
            row = rows.get(name, {})
            if row.get("figure") == f"compress.{figure}" and "min" in row:
                found[figure] = (name, float(row["min"]), row.get("unit", ""))
                break
        else:
            sys.exit(f"mismatch: {path} has no row {' or '.join(names)} with a min on compress.{figure}")
    return found


def command(corner, samples, jobs, out):
    return ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", str(samples),
            "-j", str(jobs), "--out", f"{out}/{corner}"]


def simulate(corner, samples, jobs, out):
    """Run both benches' samples at one corner; signoff's output is kept beside the run folder."""
    log = ROOT / out / f"{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        subprocess.run(command(corner, samples, jobs, out), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    return log.read_text()


def signoff_failures(output, bench, corner):
    """Failed runs that signoff counted among one bench's samples, and the one it named: (count, {sample: fault})."""
    for match in FAILED_RUNS.finditer(output):
        if match.group(1) == bench and match.group(2) == corner:
            named = SAMPLE_FOLDER.search(match.group(5) or "")
            return int(match.group(3)), ({int(named.group(1)): match.group(4)} if named else {})
    return 0, {}


def corner_samples(corner, count, folder, output):
    """Samples 1 to count of one corner, each {bench: figures or reason}, and notes on runs not placed.

    signoff names only the first failed run of a bench, so the rest are told
    from their run folders, and a count that the folders do not bear out
    becomes a note.
    """
    samples = {number: {} for number in range(1, count + 1)}
    notes = []
    for bench, (log, figures) in BENCHES.items():
        counted, named = signoff_failures(output, bench, corner)
        for number, sample in samples.items():
            result = read_sample(Path(folder) / "spec" / bench / f"{corner}_sample_{number}", log, figures)
            if number in named:
                result = f"signoff: {named[number]}"
            sample[bench] = result
        found = sum(isinstance(sample[bench], str) for sample in samples.values())
        if counted > found:
            notes.append(f"signoff counted {counted} failed {bench} runs, and the run folders show {found}")
    return samples, notes


def failures(sample):
    return [f"{bench}: {result}" for bench, result in sample.items() if isinstance(result, str)]


def value(sample, figure):
    for bench, (_, figures) in BENCHES.items():
        if figure in figures and isinstance(sample.get(bench), dict):
            return sample[bench][figure]
    return None


def meets(sample, figure, least):
    found = value(sample, figure)
    return found is not None and found >= least


def summary(samples, bounds):
    """Rows (figure, Spread, samples meeting its limit or None) and the count meeting every limit."""
    rows = []
    for _, figures in BENCHES.values():
        for figure in figures:
            values = [value(sample, figure) for sample in samples.values()]
            meeting = None
            if figure in bounds:
                meeting = sum(meets(sample, figure, bounds[figure][1]) for sample in samples.values())
            rows.append((figure, spread(found for found in values if found is not None), meeting))
    both = sum(all(meets(sample, figure, bound[1]) for figure, bound in bounds.items())
               for sample in samples.values())
    return rows, both


def formatted(found, style=".4g"):
    return "n/a" if found is None or (isinstance(found, float) and math.isnan(found)) else f"{found:{style}}"


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=88, break_on_hyphens=False).splitlines() + [""]


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def corner_section(corner, where, samples, notes, bounds):
    rows, both = summary(samples, bounds)
    failed = [number for number, sample in samples.items() if failures(sample)]
    lines = [corner, "-" * len(corner), ""]
    lines += paragraph(f"""
        Run at {where}. {both} of {len(samples)} samples meet both limits, and
        {len(failed)} failed.""")
    lines += [f"- {note}" for note in notes] + [""] * bool(notes)

    table = []
    for figure, found, meeting in rows:
        cells = [figure, formatted(found.least), formatted(found.greatest), formatted(found.sigma, ".3g"),
                 f"{found.count} of {len(samples)}"]
        if meeting is None:
            cells.append("")
        else:
            _, least, unit = bounds[figure]
            cells.append(f"{meeting} of {len(samples)} at least {least:g} {unit}")
        table.append(cells)
    lines += list_table(["Figure", "Least", "Greatest", "Sigma", "Samples read", "Meeting the limit"], table)

    figures = [figure for _, names in BENCHES.values() for figure in names]
    table = []
    for label, sample in samples.items():
        reasons = failures(sample)
        if reasons:
            result = "failed: " + "; ".join(reasons)
        else:
            missed = [figure for figure, bound in bounds.items() if not meets(sample, figure, bound[1])]
            result = "missed: " + ", ".join(missed) if missed else "met"
        table.append([str(label), *(formatted(value(sample, figure)) for figure in figures), result])
    lines += ["Every sample, by its number:", ""]
    lines += list_table(["Sample", *figures, "Both limits"], table)
    return lines


def document(corners, samples, jobs, out, bounds):
    """The record; corners maps each corner to (conditions, samples, notes)."""
    shown = " ".join(command("CORNER", samples, jobs, out))
    limits_text = " and ".join(f"{'OP1dB' if figure == 'op1db_dbm' else 'PAE'} of at least {least:g} {unit} "
                               f"(row {row})" for figure, (row, least, unit) in bounds.items())
    lines = ["Compress and idle under mismatch", "================================", ""]
    lines += paragraph(f"""
        Generated by scripts/mismatch.py (make mismatch), which ran `{shown}` for each
        corner below. Every figure is read from the sample's own run folder,
        {out}/CORNER/spec/BENCH/CORNER_sample_N.""")
    lines += paragraph("""
        The whole amplifier is simulated under the PDK's mismatch models with fixed seeds at
        the corners of the locked limits. Compress gives OP1dB, PAE at OP1dB, the small-signal
        gain and the table EVM from its post script. Idle gives the quiescent current a side,
        the quiescent DC power of both supplies and the replica ratio error. Sigma is the
        sample standard deviation.""")
    missing = [LIMIT_ROWS[figure][0] for figure, (row, _, _) in bounds.items() if row != LIMIT_ROWS[figure][0]]
    judged = ("signoff judges both rows on every sample at tt, and at the other corners the counts gate nothing."
              if not missing else
              f"The limits file of this revision has no row {' or '.join(missing)}, so the every-corner "
              "row of the same figure sets the bound there, and the counts gate nothing.")
    lines += paragraph(f"""
        We count the samples that meet {limits_text}. {judged} A sample whose run crashed,
        timed out or printed no figure stays in its table with the reason, and its figures
        are left out of the summary. The tt idle samples also give the split of the replica
        ratio's spread by its causes (Replica ratio under mismatch).""")
    for corner, (where, found, notes) in corners.items():
        lines += corner_section(corner, where, found, notes, bounds)
    return "\n".join(lines).rstrip() + "\n"


def conditions(folder, corner):
    for bench in BENCHES:
        try:
            run = corner_run(Path(folder) / "spec" / bench / f"{corner}_sample_1")
            return f"{run.conditions}, on the {run.netlist}"
        except MeasurementError:
            continue
    return f"{corner} (conditions not read, no first sample)"


def main():
    corners = locked_corners()
    parser = argparse.ArgumentParser(description="Compress and idle under mismatch at the locked corners.")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--corners", nargs="+", choices=corners, default=corners)
    parser.add_argument("--out", default="build/mismatch")
    parser.add_argument("--doc", default="doc/mismatch.rst")
    parser.add_argument("--ratio-doc", default="doc/ratio_mismatch.rst")
    parser.add_argument("--no-run", action="store_true", help="read the runs already in --out")
    args = parser.parse_args()
    if args.jobs < 1 or args.samples < 2:
        sys.exit("mismatch: --jobs must be at least 1 and --samples at least 2")

    bounds = limits()
    for figure, (row, _, _) in bounds.items():
        if row != LIMIT_ROWS[figure][0]:
            print(f"mismatch: the limits have no row {LIMIT_ROWS[figure][0]}, so {row} sets its bound",
                  file=sys.stderr)

    # RUNS
    records, status = {}, 0
    for corner in args.corners:
        log = ROOT / args.out / f"{corner}.log"
        if args.no_run:
            output = log.read_text() if log.is_file() else ""
        else:
            print(f"mismatch: {' '.join(command(corner, args.samples, args.jobs, args.out))}", flush=True)
            output = simulate(corner, args.samples, args.jobs, args.out)
        folder = ROOT / args.out / corner
        samples, notes = corner_samples(corner, args.samples, folder, output)
        records[corner] = (conditions(folder, corner), samples, notes)

        failed = {number: failures(sample) for number, sample in samples.items() if failures(sample)}
        for number, reasons in failed.items():
            print(f"mismatch: {corner} sample {number} FAILED: {'; '.join(reasons)}", file=sys.stderr)
        for note in notes:
            print(f"mismatch: {corner}: {note}", file=sys.stderr)
        status |= bool(failed or notes)
        rows, both = summary(samples, bounds)
        ranges = ", ".join(f"{figure} {formatted(found.least)}..{formatted(found.greatest)}"
                           for figure, found, _ in rows)
        print(f"mismatch: {corner}: {both} of {args.samples} meet both limits, {len(failed)} failed; {ranges}")

    doc = ROOT / args.doc
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(document(records, args.samples, args.jobs, args.out, bounds))
    print(f"mismatch: wrote {args.doc}")

    # REPLICA RATIO AT TT
    if "tt" in records and args.samples < MIN_SAMPLES:
        print(f"mismatch: replica ratio split left out, it needs at least {MIN_SAMPLES} samples")
    elif "tt" in records:
        tt = " ".join(command("tt", args.samples, args.jobs, args.out))
        idle = {number: sample["idle"] for number, sample in records["tt"][1].items()}
        source = f"Generated by scripts/mismatch.py (make mismatch) from the tt idle samples of `{tt}`."
        try:
            text, result, _ = ratio_mismatch.record(idle, source)
        except MeasurementError as error:
            print(f"mismatch: replica ratio split not written: {error}", file=sys.stderr)
            status = 1
        else:
            (ROOT / args.ratio_doc).parent.mkdir(parents=True, exist_ok=True)
            (ROOT / args.ratio_doc).write_text(text)
            print(f"mismatch: replica ratio 3 sigma {result.total_3sigma:.3g} %, drain offset "
                  f"{result.cause_3sigma:.3g} %, rest {result.rest_3sigma:.3g} %; wrote {args.ratio_doc}")
    return status


if __name__ == "__main__":
    sys.exit(main())

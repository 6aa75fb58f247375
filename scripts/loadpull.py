#!/usr/bin/env python3

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
KIT_INIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/ngspice/spinit")

FREQ = 2.5e9
PERIOD = 1 / FREQ
OMEGA = 2 * np.pi * FREQ
QUIESCENT = 5e-3                        # per side
ROUTE_CAP = 60e-15                      # core-to-balun route, as in the top level
CORE = os.path.join(ROOT, "spice", "khumbu_pa_core.spice")
SUPPLY_R = 0.5
SUPPLY_L = 0.5e-9

# DRIVE SCHEDULE
DRIVE = [0.01, 0.03] + list(0.05 * 10 ** (np.arange(27) / 20))      # gate amplitude per side, V
SETTLE = 12                                                          # periods per step
MEASURE = 4
SAMPLES = 64                                                         # per period in the analysis
TSTEP = PERIOD / 64

# LOAD GRID
RESISTANCE = [60, 70, 80, 90, 100, 115, 130, 150, 170, 200, 230, 260]
REACTANCE = [-60, -45, -30, -15, 0, 15, 30, 45, 60, 75, 90, 105, 120]
HARMONIC_Q = 2                          # differential tank, sets the third-harmonic termination

# vcas is the bias cell's at each corner (idle bench)
CORNERS = {
    "tt": dict(fet="tt", res="nom", cap="nom", rescap="typical", temp=27, vdd_pa=3.3, vcas=1.947),
    "ss_hot": dict(fet="ss", res="high", cap="high", rescap="high", temp=85, vdd_pa=3.0, vcas=1.939),
    "ss_hot_lowrc": dict(fet="ss", res="low", cap="low", rescap="low", temp=85, vdd_pa=3.0, vcas=1.940),
}

COLUMNS = ["corner", "r_ohm", "x_ohm", "op1db_dbm", "eta_pct", "op1db_balun_dbm",
           "psat_dbm", "idc_ma", "vmin_v", "drive_v"]


def header(corner):
    c = CORNERS[corner]
    # The kit's ss section carries nominal resistors and capacitors, so the corner files are
    # included one by one, in the order of the kit's own sections.
    files = [f"continuous/parameters_fet_{c['fet']}.spice",
             f"continuous/parameters_res_{c['res']}.spice",
             f"continuous/parameters_cap_{c['cap']}.spice",
             "continuous/models_global.spice",
             "continuous/models_fet.spice",
             "continuous/models_bjt.spice",
             "continuous/models_diodes.spice",
             "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{c['fet']}.spice",
             f"corners/{c['fet']}/specialized_cells.spice",
             f"rescap/res_{c['rescap']}__cap_{c['rescap']}.spice",
             f"rescap/res_{c['rescap']}__cap_{c['rescap']}__lin.spice"]
    lines = [f"* load-pull at {corner}"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {KIT}/{name}" for name in files]
    lines += [f".temp {c['temp']}", f".param vdd_pa={c['vdd_pa']}"]
    return "\n".join(lines) + "\n"


def feed_cell(build):
    """Copy the DRAIN FEED section of khumbu_output into a cell of its own."""
    text = open(os.path.join(ROOT, "spice", "khumbu_output.spice")).read()
    match = re.search(r"^\* DRAIN FEED[^\n]*\n(.*?)(?:\n\s*\n|\n\*|\n\.ends)", text, re.S | re.M)
    if not match:
        sys.exit("loadpull: no DRAIN FEED section in spice/khumbu_output.spice")
    path = os.path.join(build, "feed.spice")
    with open(path, "w") as out:
        out.write(".subckt khumbu_feed dp dn vdd_pa vss\n" + match.group(1) + "\n.ends\n")
    return path


def feed():
    return f"""xfeed dp dn vdd_pa 0 khumbu_feed
cdp dp 0 {ROUTE_CAP}
cdn dn 0 {ROUTE_CAP}
vsup sup 0 {{vdd_pa}}
rsup sup sup1 {SUPPLY_R}
lsup sup1 vdd_pa {SUPPLY_L}
"""


def fixture(build, gate, corner):
    return f"""
.include {CORE}
.include {build}/feed.spice
xcore gp gn dpc dnc vcas gb rep 0 khumbu_pa_core
vmp dpc dp 0
vmn dnc dn 0
""" + feed() + f"""vcas vcas 0 {CORNERS[corner]['vcas']}
vrep rep 0 0.9
vgb gb 0 {gate}
"""


def run(deck, path):
    with open(path, "w") as out:
        out.write(deck)
    log = path[:-3] + ".log"
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=os.path.dirname(path))
    with open(log, "w") as out:
        out.write(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


# BIAS AND FIXTURE

def gate_bias(build, corner):
    deck = header(corner) + fixture(build, 0.6, corner) + f"""
bgp gp 0 v=v(gb)
bgn gn 0 v=v(gb)
.control
set num_threads=1
dc vgb 0.4 0.9 0.5m
let side = -i(vmp)
meas dc vgate when side={QUIESCENT}
.endc
.end
"""
    code, text = run(deck, os.path.join(build, f"bias_{corner}.sp"))
    match = re.search(r"^vgate\s*=\s*(\S+)", text, re.M)
    if code or not match:
        sys.exit(f"loadpull: gate bias search failed at {corner}, see build/loadpull/bias_{corner}.log")
    return float(match.group(1))


def fixture_admittance(build, corner):
    """Differential admittance of feed and route at 2.5 GHz, with the core absent."""
    deck = header(corner) + f"""
.include {build}/feed.spice
""" + feed() + f"""itest dn dp dc 0 ac 1
.control
set num_threads=1
ac lin 1 {FREQ} {FREQ}
let z = v(dp) - v(dn)
print real(z) imag(z)
.endc
.end
"""
    code, text = run(deck, os.path.join(build, f"fixture_{corner}.sp"))
    real = re.search(r"^real\(z\)\s*=\s*(\S+)", text, re.M)
    imag = re.search(r"^imag\(z\)\s*=\s*(\S+)", text, re.M)
    if code or not real or not imag:
        sys.exit(f"loadpull: fixture AC failed at {corner}, see build/loadpull/fixture_{corner}.log")
    return 1 / complex(float(real.group(1)), float(imag.group(1)))


# LOAD SYNTHESIS

def load_elements(resistance, reactance, fixture_y):
    """Ideal R, C and L across the drains that, with the fixture, present R + jX at 2.5 GHz.

    The capacitor is sized to a loaded Q of HARMONIC_Q at least, so the third harmonic sees
    a near short, and the inductor sets the reactance at the fundamental.
    """
    y = 1 / complex(resistance, reactance) - fixture_y
    if y.real <= 0:
        return None
    cap = (HARMONIC_Q * y.real + max(y.imag, 0)) / OMEGA
    ind = 1 / (OMEGA * (OMEGA * cap - y.imag))
    return 1 / y.real, cap, ind


def drive_source():
    points, time = ["0 0"], 0.0
    for amplitude in DRIVE:
        points.append(f"{time + PERIOD:.6e} {amplitude:.6f}")
        time += (SETTLE + MEASURE) * PERIOD
        points.append(f"{time:.6e} {amplitude:.6f}")
    return " ".join(points), time


def row_deck(build, corner, gate, resistance, loads):
    pwl, stop = drive_source()
    first = loads[0][1]
    lines = [header(corner) + fixture(build, gate, corner),
             f"vamp amp 0 pwl({pwl})",
             f"bgp gp 0 v=v(gb)+v(amp)*sin({OMEGA}*time)",
             f"bgn gn 0 v=v(gb)-v(amp)*sin({OMEGA}*time)",
             f"rl dp dn {first[0]:.6g}",
             f"cl dp dn {first[1]:.6g}",
             f"ll dp dn {first[2]:.6g}",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "save v(dp) v(dn) i(vmp) i(vmn) i(vsup)"]
    for reactance, (res, cap, ind) in loads:
        lines += [f"alter rl = {res:.6g}",
                  f"alter cl = {cap:.6g}",
                  f"alter ll = {ind:.6g}",
                  f"tran {TSTEP:.4e} {stop:.6e} 0 {TSTEP:.4e}",
                  f"wrdata {point_file(build, corner, resistance, reactance)} v(dp) v(dn) i(vmp) i(vmn) i(vsup)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def point_file(build, corner, resistance, reactance):
    return os.path.join(build, f"{corner}_r{resistance:g}_x{reactance:g}.txt")


# ANALYSIS

def fundamental(time, signal, start):
    grid = start + np.arange(MEASURE * SAMPLES) * PERIOD / SAMPLES
    value = np.interp(grid, time, signal)
    return 2 * np.mean(value * np.exp(-1j * OMEGA * grid)), np.mean(value), value.min()


def analyse(path, vdd_pa, load_res, target):
    data = np.loadtxt(path)
    time = data[:, 0]
    steps = []
    for index, amplitude in enumerate(DRIVE):
        start = (index * (SETTLE + MEASURE) + SETTLE) * PERIOD
        vp, _, vmin_p = fundamental(time, data[:, 1], start)
        vn, _, vmin_n = fundamental(time, data[:, 2], start)
        ip, _, _ = fundamental(time, data[:, 3], start)
        im, _, _ = fundamental(time, data[:, 4], start)
        _, supply, _ = fundamental(time, data[:, 5], start)
        drain = 0.5 * np.real(vp * np.conj(ip) + vn * np.conj(im))
        balun = abs(vp - vn) ** 2 / (2 * load_res)
        steps.append((amplitude, drain, balun, -supply * vdd_pa, -supply, min(vmin_p, vmin_n),
                      (vp - vn) / ((ip - im) / 2)))
    amp, drain, balun, pdc, idc, vmin, zin = (np.array(column) for column in zip(*steps))
    if abs(zin[0] - target) > 0.03 * abs(target):
        print(f"loadpull: {os.path.basename(path)} presents {zin[0]:.1f} ohm, not {target:.1f}", file=sys.stderr)
    power = 10 * np.log10(drain * 1e3)
    gain = power - 20 * np.log10(amp)
    below = np.nonzero(gain < gain[0] - 1)[0]
    result = dict(psat_dbm=power.max())
    if below.size == 0 or below[0] == 0:
        return result
    i = below[0]
    frac = (gain[i - 1] - (gain[0] - 1)) / (gain[i - 1] - gain[i])

    def at(values):
        return values[i - 1] + frac * (values[i] - values[i - 1])

    result.update(op1db_dbm=at(power), eta_pct=100 * at(drain) / at(pdc),
                  op1db_balun_dbm=10 * np.log10(at(balun) * 1e3), idc_ma=1e3 * at(idc),
                  vmin_v=at(vmin), drive_v=at(amp))
    return result


def sweep_row(build, corner, gate, fixture_y, resistance):
    loads = []
    for reactance in REACTANCE:
        elements = load_elements(resistance, reactance, fixture_y)
        if elements:
            loads.append((reactance, elements))
    deck = row_deck(build, corner, gate, resistance, loads)
    code, _ = run(deck, os.path.join(build, f"{corner}_r{resistance:g}.sp"))
    rows = []
    for reactance, elements in loads:
        path = point_file(build, corner, resistance, reactance)
        row = dict(corner=corner, r_ohm=resistance, x_ohm=reactance)
        if os.path.exists(path):
            row.update(analyse(path, CORNERS[corner]["vdd_pa"], elements[0], complex(resistance, reactance)))
            os.remove(path)
        rows.append(row)
    if code:
        print(f"loadpull: ngspice failed at {corner} R {resistance}, see build/loadpull", file=sys.stderr)
    return rows


# OPTIMUM

def pick_optimum(rows, corner, margin):
    """Highest OP1dB reaching the balun port, then the most efficient point within margin dB of it.

    The balun-port power is judged rather than the drain power because a lower load resistance
    loses more in the feed inductors.
    """
    valid = [row for row in rows if row["corner"] == corner and "op1db_balun_dbm" in row]
    best = max(row["op1db_balun_dbm"] for row in valid)
    close = [row for row in valid if row["op1db_balun_dbm"] >= best - margin]
    return max(close, key=lambda row: row["eta_pct"])


# OUTPUT

def write_csv(path, rows, settings):
    with open(path, "w") as out:
        out.write(f"# generated by scripts/loadpull.py: {settings}\n")
        out.write(",".join(COLUMNS) + "\n")
        for row in rows:
            cells = []
            for name in COLUMNS:
                value = row.get(name, "")
                cells.append(f"{value:.3f}" if isinstance(value, float) else str(value))
            out.write(",".join(cells) + "\n")


def plot(path, rows, optimum):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(CORNERS)
    figure, axes = plt.subplots(1, len(corners), figsize=(4 * len(corners), 3.4), sharey=True, squeeze=False)
    axes = axes[0]
    for axis, corner in zip(axes, corners):
        grid_op = np.full((len(REACTANCE), len(RESISTANCE)), np.nan)
        grid_eta = np.full_like(grid_op, np.nan)
        for row in rows:
            if row["corner"] == corner and "op1db_dbm" in row:
                j = RESISTANCE.index(row["r_ohm"])
                i = REACTANCE.index(row["x_ohm"])
                grid_op[i, j] = row["op1db_dbm"]
                grid_eta[i, j] = row["eta_pct"]
        filled = axis.contourf(RESISTANCE, REACTANCE, grid_op, levels=12, cmap="viridis")
        lines = axis.contour(RESISTANCE, REACTANCE, grid_eta, levels=6, colors="white", linewidths=0.7)
        axis.clabel(lines, fmt="%.0f%%", fontsize=6)
        figure.colorbar(filled, ax=axis, label="OP1dB at drains (dBm)")
        axis.plot(optimum["r_ohm"], optimum["x_ohm"], "r*", markersize=9)
        axis.set_title(f"{corner}, {CORNERS[corner]['vdd_pa']} V", fontsize=9)
        axis.set_xlabel("R diff (ohm)")
    axes[0].set_ylabel("X diff (ohm)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    global CORE, CORNERS
    parser = argparse.ArgumentParser(description="Load-pull of khumbu_pa_core at 2.5 GHz.")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "loadpull"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "loadpull"))
    parser.add_argument("--core", default=CORE,
                        help="netlist of khumbu_pa_core: the schematic, or an extraction with its drain capacitance")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--margin", type=float, default=0.1,
                        help="balun-port OP1dB given up at ss_hot for efficiency, dB")
    args = parser.parse_args()
    CORE = os.path.abspath(args.core)
    CORNERS = {name: CORNERS[name] for name in args.corners}
    if "ss_hot" not in CORNERS:
        sys.exit("loadpull: the optimum is picked at ss_hot, so --corners must name it")
    os.makedirs(args.build, exist_ok=True)
    os.makedirs(args.out, exist_ok=True)
    # ngspice reads .spiceinit from its working folder. The kit's init selects the hsa behaviour
    # that its models need for w and nf; without it the gate bias comes out about 11 mV low.
    shutil.copy(KIT_INIT, os.path.join(args.build, ".spiceinit"))
    feed_cell(args.build)

    gates, fixtures = {}, {}
    for corner in CORNERS:
        gates[corner] = gate_bias(args.build, corner)
        fixtures[corner] = fixture_admittance(args.build, corner)
        z = 1 / fixtures[corner]
        print(f"{corner}: gate {gates[corner]:.4f} V for {QUIESCENT * 1e3:g} mA a side, "
              f"feed and route {z.real:.1f}{z.imag:+.1f}j ohm differential")

    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(sweep_row, args.build, corner, gates[corner], fixtures[corner], resistance)
                for corner in CORNERS for resistance in RESISTANCE]
        for job in jobs:
            rows += job.result()

    optimum = pick_optimum(rows, "ss_hot", args.margin)
    conditions = ", ".join(f"{name} {c['fet']} {c['temp']} C {c['vdd_pa']} V res and cap {c['rescap']} "
                           f"vcas {c['vcas']} V" for name, c in CORNERS.items())
    settings = (f"{FREQ / 1e9:g} GHz, core {os.path.relpath(CORE, ROOT)}, {QUIESCENT * 1e3:g} mA a side quiescent, "
                f"{conditions}, "
                f"supply {SUPPLY_R} ohm {SUPPLY_L * 1e9:g} nH, route {ROUTE_CAP * 1e15:g} fF a side, "
                f"harmonics on a differential tank of Q {HARMONIC_Q} and the real drain feed, "
                f"{SETTLE}+{MEASURE} periods a drive step")
    write_csv(os.path.join(args.out, "loadpull.csv"), rows, settings)
    plot(os.path.join(args.out, "loadpull.png"), rows, optimum)

    for corner in CORNERS:
        best = max((row for row in rows if row["corner"] == corner and "op1db_dbm" in row),
                   key=lambda row: row["op1db_dbm"])
        print(f"{corner}: best drain OP1dB {best['op1db_dbm']:.2f} dBm at {best['r_ohm']}{best['x_ohm']:+}j ohm, "
              f"eta {best['eta_pct']:.1f} %")
        same = [row for row in rows if row["corner"] == corner
                and row["r_ohm"] == optimum["r_ohm"] and row["x_ohm"] == optimum["x_ohm"]][0]
        print(f"{corner} at the optimum {optimum['r_ohm']}{optimum['x_ohm']:+}j ohm: "
              f"OP1dB {same['op1db_dbm']:.2f} dBm, balun port {same['op1db_balun_dbm']:.2f} dBm, "
              f"eta {same['eta_pct']:.1f} %, Psat {same['psat_dbm']:.2f} dBm, Idc {same['idc_ma']:.1f} mA, "
              f"drain min {same['vmin_v']:.2f} V")


if __name__ == "__main__":
    main()

from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def jittered_time(t_stop, f0, per_period, rng, jitter=0.4):
    """Non-uniform time grid from 0 to t_stop, about per_period points a period."""
    step = 1.0 / (f0 * per_period)
    count = int(round(t_stop / step))
    t = np.arange(count + 1) * step
    t[1:-1] += rng.uniform(-jitter, jitter, count - 1) * step
    return t


def write_wrdata(path, scale, vectors):
    """Write vectors the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    scale_name, scale_values = scale
    names = [scale_name]
    columns = [np.asarray(scale_values, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    table = np.column_stack(columns)
    with open(path, "w") as stream:
        stream.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in table:
            stream.write("".join(f" {value: .8e}" for value in row) + " \n")


# STEPPED-DRIVE RECORD

A1 = 8.0  # differential input volts to output volts
A3 = 3.0
INPUT_OHMS = 100.0  # each side, so two thirds of the EMF reaches the pin
DRIVE_PHASE = 0.3

# Power gate: a fixed fraction of the input, loaded by a capacitance that falls
# with drive and a parallel resistance
GATE_GAIN = 0.3
GATE_FF = 1400.0  # at step 0
GATE_FF_STEP = -4.0  # fF a step
GATE_OHMS = 600.0


def gate_ff(steps):
    return GATE_FF + GATE_FF_STEP * np.asarray(steps)


def stepped_drive(drive_dbm, t0_ns=20.0, step_ns=8.0, f0=2.5e9, seed=0, phase_deg=None):
    """Waveforms of a cubic amplifier driven in steps of available power.

    phase_deg, one value a step, shifts the output phase (AM-PM).
    """
    drive_dbm = np.asarray(drive_dbm, dtype=float)
    rng = np.random.default_rng(seed)
    time = jittered_time((t0_ns + drive_dbm.size * step_ns) * 1e-9, f0, 25, rng)
    step = np.clip(np.floor((time * 1e9 - t0_ns) / step_ns), 0, drive_dbm.size - 1).astype(int)
    shift = np.zeros(drive_dbm.size) if phase_deg is None else np.radians(phase_deg)

    emf = np.sqrt(800.0 * 1e-3 * 10 ** (drive_dbm / 10))  # |E_diff|^2 / 800 ohm
    omega = 2 * np.pi * f0
    carrier = np.cos(omega * time + DRIVE_PHASE)
    ripple = np.cos(2 * omega * time + 0.2)
    esp = 0.5 * emf[step] * carrier
    esn = -esp
    divider = INPUT_OHMS / (INPUT_OHMS + 50.0)
    vinp, vinn = divider * esp, divider * esn
    vd = vinp - vinn
    shifted = divider * emf[step] * np.cos(omega * time + DRIVE_PHASE + shift[step])
    vout = A1 * shifted - A3 * shifted ** 3

    # Gate current worked analytically, C dv/dt + v/R
    gate_ac = GATE_GAIN * vd
    gate_slope = -GATE_GAIN * divider * emf[step] * omega * np.sin(omega * time + DRIVE_PHASE)
    vectors = {
        "esp": esp, "esn": esn, "vinp": vinp, "vinn": vinn, "vout": vout,
        "pdc": 0.15 + 0.02 * step + 0.05 * ripple,
        "vgate": 0.6 + gate_ac,
        "igate": 1e-15 * gate_ff(step) * gate_slope + gate_ac / GATE_OHMS,
        "vrail": 1.8 - 1e-3 * step + 3e-3 * ripple,
        "amp_drv": 0.25 * vd + 0.1,
        "peak_drain": 3.3 + 0.5 * vout,
        "peak_cascode_dg": 2.0 + 0.5 * vout,
        "peak_lvt_gate": 0.6 + gate_ac,
        "peak_lvt_drain": 0.8 + 0.1 * np.abs(vd),
        "trough_gate": 0.7 - 0.3 * vd,
    }
    return time, vectors


def stepped_drive_expected(drive_dbm, phase_deg=None):
    """Per-step powers and gains of stepped_drive worked from the circuit by hand."""
    drive_dbm = np.asarray(drive_dbm, dtype=float)
    emf = np.sqrt(800.0 * 1e-3 * 10 ** (drive_dbm / 10))
    vd = emf * INPUT_OHMS / (INPUT_OHMS + 50.0)
    vout = A1 * vd - 0.75 * A3 * vd ** 3
    shift = np.zeros(drive_dbm.size) if phase_deg is None else np.radians(phase_deg)
    return {
        "emf": emf,
        "gain": vout / emf * np.exp(1j * shift),
        "pin_dbm": drive_dbm,
        "pout_dbm": 10 * np.log10(vout ** 2 / 100.0 / 1e-3),
        "delivered_w": emf ** 2 / 900.0,  # two sides of 100 ohm behind 50 ohm
        "pdc_w": 0.15 + 0.02 * np.arange(drive_dbm.size),
        "vd": vd,
    }


# S-PARAMETER FILES

def modal_sparams(frequency):
    """Differential, common-mode and 4-port common-mode two-ports, no mode conversion."""
    g = frequency / 1e9
    one = np.ones_like(g)
    dd = np.empty((g.size, 2, 2), dtype=complex)
    dd[:, 0, 0] = (0.3 - 0.05 * (g - 2.55) ** 2) * np.exp(-0.5j * g)
    dd[:, 0, 1] = 0.05 * np.exp(1j * g)
    dd[:, 1, 0] = 8.0 * (1 - 0.1 * (g - 2.6) ** 2) * np.exp(-1j * g)
    dd[:, 1, 1] = (-0.2 + 0.1j) * one
    cc = np.empty_like(dd)
    cc[:, 0, 0] = 0.2 * np.exp(-0.3j * g)
    cc[:, 0, 1] = 0.02 * one
    cc[:, 1, 0] = 0.02 * g * np.exp(-1j * g)
    cc[:, 1, 1] = dd[:, 1, 1]
    cc4 = np.empty_like(dd)
    cc4[:, 0, 0] = 0.7 * np.exp(-1j * g)
    cc4[:, 0, 1] = 0.05 * one
    cc4[:, 1, 0] = 0.3 * (1 + 0.05 * g)
    cc4[:, 1, 1] = 0.5 * one
    return dd, cc, cc4


def single_ended(dd, cc, cc4):
    """3-port (inp, inn, out) and 4-port (inp, inn, dp, dn) from the modal two-ports."""
    r = 1 / np.sqrt(2)
    s3 = np.empty((dd.shape[0], 3, 3), dtype=complex)
    s3[:, 0, 0] = s3[:, 1, 1] = (dd[:, 0, 0] + cc[:, 0, 0]) / 2
    s3[:, 0, 1] = s3[:, 1, 0] = (cc[:, 0, 0] - dd[:, 0, 0]) / 2
    s3[:, 0, 2] = r * (dd[:, 0, 1] + cc[:, 0, 1])
    s3[:, 1, 2] = r * (cc[:, 0, 1] - dd[:, 0, 1])
    s3[:, 2, 0] = r * (dd[:, 1, 0] + cc[:, 1, 0])
    s3[:, 2, 1] = r * (cc[:, 1, 0] - dd[:, 1, 0])
    s3[:, 2, 2] = dd[:, 1, 1]

    # S(i, j) = (sign_i sign_j Sdd + Scc) / 2 within a pair of pairs, sign -1 on the N port
    s4 = np.empty((dd.shape[0], 4, 4), dtype=complex)
    sign = np.array([1, -1])
    for row in range(2):
        for column in range(2):
            block = (sign[:, None] * sign[None, :] * dd[:, row, column][:, None, None]
                     + cc4[:, row, column][:, None, None]) / 2
            s4[:, 2 * row:2 * row + 2, 2 * column:2 * column + 2] = block
    return s3, s4


def write_sparams(path, frequency, s):
    ports = s.shape[1]
    vectors = {f"S_{row + 1}_{column + 1}": s[:, row, column]
               for row in range(ports) for column in range(ports)}
    write_wrdata(path, ("frequency", frequency), vectors)

import importlib.util
import math
import re
import shlex
import tomllib

import numpy as np
import pytest

from khumbu.post.common import PostError
from khumbu.post.twotone import crossing
from synth import ROOT, jittered_time, write_wrdata
from test_bench_copies import elements
from test_post import assert_failed, figures_of, run_post

F0 = 2.5e9
SPACING = 10e6
T0_NS = 20.0
LEVEL_NS = 400.0
SETTLE_NS = 200.0
TARGET_DBM = 4.0

# Per-tone amplitude that gives +4 dBm into 50 ohm
TARGET_V = math.sqrt(2 * 50.0 * 1e-3 * 10 ** (TARGET_DBM / 10))


def arguments(levels, **changes):
    values = {"--data": "twotone.dat", "--t0-ns": T0_NS, "--level-ns": LEVEL_NS, "--levels": levels,
              "--settle-ns": SETTLE_NS, "--f0": F0, "--spacing": SPACING, "--target-dbm": TARGET_DBM}
    values.update(changes)
    return [str(item) for pair in values.items() for item in pair]


def stepped_record(drive_dbm, shape, seed=3, spacing=SPACING, level_ns=LEVEL_NS):
    """Time, differential EMF and output of a two-tone drive stepped at envelope zeros.

    drive_dbm is the available power per tone of each level; shape maps the
    EMF, the level's per-tone amplitude and tau to the output voltage.
    """
    drive_dbm = np.asarray(drive_dbm, dtype=float)
    rng = np.random.default_rng(seed)
    stop = (T0_NS + drive_dbm.size * level_ns) * 1e-9
    time = jittered_time(stop, F0, 20, rng)
    tau = time - T0_NS * 1e-9
    level = np.clip(np.floor(tau / (level_ns * 1e-9)), 0, drive_dbm.size - 1).astype(int)
    amplitude = np.where(tau > 0, np.sqrt(800.0 * 1e-3 * 10 ** (drive_dbm[level] / 10)), 0.0)
    lower, upper = F0 - spacing / 2, F0 + spacing / 2
    emf = amplitude * (np.cos(2 * np.pi * lower * tau) - np.cos(2 * np.pi * upper * tau))
    return time, emf, shape(emf, amplitude, tau)


def write_record(folder, time, emf, vout, reverse=False):
    vectors = {"ediff": emf, "vout": vout}
    if reverse:
        vectors = dict(reversed(vectors.items()))
    write_wrdata(folder / "twotone.dat", ("time", time), vectors)


# CUBIC

A1 = 10.0
A3 = -50.0
CUBIC_DRIVE = [-27.0, -26.0, -25.0, -24.0]


def cubic(emf, amplitude, tau):
    return A1 * emf + A3 * emf ** 3


def cubic_at_target():
    # Each tone comes out at a1 A + 9/4 a3 A^3 and each product at 3/4 a3 A^3
    roots = np.roots([2.25 * A3, 0.0, A1, -TARGET_V])
    amplitude = min(root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0)
    im3_dbc = 20 * math.log10(0.75 * abs(A3) * amplitude ** 3 / TARGET_V)
    input_dbm = 10 * math.log10(amplitude ** 2 / 800.0 / 1e-3)
    return im3_dbc, input_dbm


def test_cubic(tmp_path):
    write_record(tmp_path, *stepped_record(CUBIC_DRIVE, cubic))
    figures = figures_of(run_post("twotone", arguments(4), tmp_path))
    im3_dbc, input_dbm = cubic_at_target()

    # 3/4 a3 A^2 / a1 is -40.5 dB at 50 mV, and compression asks 3 % more drive
    assert im3_dbc == pytest.approx(-39.72, abs=0.01)
    assert figures["tone_dbm"] == pytest.approx(TARGET_DBM, abs=1e-9)
    assert figures["im3_lower_dbc"] == pytest.approx(im3_dbc, abs=0.02)
    assert figures["im3_upper_dbc"] == pytest.approx(im3_dbc, abs=0.02)
    assert figures["imd3_dbc"] == pytest.approx(im3_dbc, abs=0.02)
    assert figures["im3_asymmetry_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["input_tone_dbm"] == pytest.approx(input_dbm, abs=0.01)
    assert figures["gain_db"] == pytest.approx(TARGET_DBM - input_dbm, abs=0.01)

    for level, drive in enumerate(CUBIC_DRIVE):
        amplitude = math.sqrt(800.0 * 1e-3 * 10 ** (drive / 10))
        tone = A1 * amplitude + 2.25 * A3 * amplitude ** 3
        expected = 10 * math.log10(tone ** 2 / 100.0 / 1e-3)
        assert figures[f"level_{level}_tone_dbm"] == pytest.approx(expected, abs=0.005)


# ASYMMETRIC PRODUCTS

GAIN = 10.0
STRONG = 40.0  # product amplitude over A^3
WEAK = 20.0


def products(lower, upper, spacing=SPACING):
    """Linear tones with products of lower A^3 and upper A^3, zero at the steps at 10 MHz."""
    def shape(emf, amplitude, tau):
        return (GAIN * emf + lower * amplitude ** 3 * np.sin(2 * np.pi * (F0 - 1.5 * spacing) * tau)
                + upper * amplitude ** 3 * np.sin(2 * np.pi * (F0 + 1.5 * spacing) * tau))
    return shape


def product_dbc(coefficient):
    amplitude = TARGET_V / GAIN
    return 20 * math.log10(coefficient * amplitude ** 2 / GAIN)


@pytest.mark.parametrize("lower, upper, reverse", [(STRONG, WEAK, False), (WEAK, STRONG, True)])
def test_asymmetric_products(tmp_path, lower, upper, reverse):
    write_record(tmp_path, *stepped_record(CUBIC_DRIVE, products(lower, upper)), reverse=reverse)
    figures = figures_of(run_post("twotone", arguments(4), tmp_path))

    # 40 A^2 / 10 at 50.1 mV is -39.96 dB, and the weaker side is 6.02 dB lower
    assert product_dbc(STRONG) == pytest.approx(-39.96, abs=0.01)
    assert figures["im3_lower_dbc"] == pytest.approx(product_dbc(lower), abs=0.01)
    assert figures["im3_upper_dbc"] == pytest.approx(product_dbc(upper), abs=0.01)
    assert figures["im3_asymmetry_db"] == pytest.approx(20 * math.log10(upper / lower), abs=0.01)
    assert figures["imd3_dbc"] == pytest.approx(product_dbc(STRONG), abs=0.01)


# OTHER SPACINGS
# 5 MHz tones repeat only every 400 ns, so its levels hold 600 ns.

SPACED = [(5e6, 600.0), (20e6, 400.0)]


def spaced(spacing, level_ns):
    return {"--spacing": spacing, "--level-ns": level_ns}


@pytest.mark.parametrize("spacing, level_ns", SPACED)
def test_cubic_at_other_spacings(tmp_path, spacing, level_ns):
    write_record(tmp_path, *stepped_record(CUBIC_DRIVE, cubic, spacing=spacing, level_ns=level_ns))
    figures = figures_of(run_post("twotone", arguments(4, **spaced(spacing, level_ns)), tmp_path))
    im3_dbc, input_dbm = cubic_at_target()

    # A memoryless cubic gives the same products at every spacing
    assert figures["imd3_dbc"] == pytest.approx(-39.72, abs=0.02)
    assert figures["im3_lower_dbc"] == pytest.approx(im3_dbc, abs=0.02)
    assert figures["im3_upper_dbc"] == pytest.approx(im3_dbc, abs=0.02)
    assert figures["im3_asymmetry_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["input_tone_dbm"] == pytest.approx(input_dbm, abs=0.01)


@pytest.mark.parametrize("spacing, level_ns", SPACED)
def test_asymmetric_products_at_other_spacings(tmp_path, spacing, level_ns):
    record = stepped_record(CUBIC_DRIVE, products(STRONG, WEAK, spacing), spacing=spacing, level_ns=level_ns)
    write_record(tmp_path, *record)
    figures = figures_of(run_post("twotone", arguments(4, **spaced(spacing, level_ns)), tmp_path))
    assert figures["im3_lower_dbc"] == pytest.approx(product_dbc(STRONG), abs=0.01)
    assert figures["im3_upper_dbc"] == pytest.approx(product_dbc(WEAK), abs=0.01)
    assert figures["im3_asymmetry_db"] == pytest.approx(-6.02, abs=0.01)


def test_window_of_broken_periods_fails_at_5_mhz(tmp_path):
    write_record(tmp_path, *stepped_record(CUBIC_DRIVE, cubic, spacing=5e6, level_ns=600.0))
    changes = spaced(5e6, 400.0)
    assert_failed(run_post("twotone", arguments(4, **changes), tmp_path),
                  "measured window of 200 ns holds 499.5 periods of 2497.5 MHz")


# FAILURES

@pytest.fixture(scope="module")
def cubic_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic")
    write_record(folder, *stepped_record(CUBIC_DRIVE, cubic))
    return folder


@pytest.mark.parametrize("drive", [[-35.0, -34.0, -33.0], [-20.0, -19.0, -18.0]])
def test_levels_that_miss_the_target_fail(tmp_path, drive):
    write_record(tmp_path, *stepped_record(drive, cubic))
    assert_failed(run_post("twotone", arguments(3), tmp_path), "does not bracket the \\+4 dBm target")


def test_output_that_falls_fails(tmp_path):
    write_record(tmp_path, *stepped_record([-27.0, -25.0, -26.0, -24.0], cubic))
    assert_failed(run_post("twotone", arguments(4), tmp_path), "does not rise from level 1 to 2")


def test_truncated_row_fails(tmp_path, cubic_folder):
    text = (cubic_folder / "twotone.dat").read_text()
    (tmp_path / "twotone.dat").write_text(text[:-30])
    assert_failed(run_post("twotone", arguments(4), tmp_path), "truncated row")


def test_record_ending_early_fails(tmp_path, cubic_folder):
    lines = (cubic_folder / "twotone.dat").read_text().splitlines(keepends=True)
    (tmp_path / "twotone.dat").write_text("".join(lines[:int(len(lines) * 0.9)]))
    assert_failed(run_post("twotone", arguments(4), tmp_path), "level 3: .*not inside the record")


def test_missing_vector_fails(tmp_path):
    time, emf, vout = stepped_record(CUBIC_DRIVE, cubic)
    write_wrdata(tmp_path / "twotone.dat", ("time", time), {"ediff": emf})
    assert_failed(run_post("twotone", arguments(4), tmp_path), "missing vectors vout")


def test_missing_file_fails(tmp_path):
    assert_failed(run_post("twotone", arguments(4), tmp_path), "file not found")


@pytest.mark.parametrize("changes, reason", [
    ({"--settle-ns": 250}, "measured window of 150 ns holds 1.5 periods of 10 MHz"),
    ({"--settle-ns": 300}, "measured window of 100 ns holds 249.5 periods of 2495 MHz"),
    ({"--level-ns": 450, "--settle-ns": 250}, "level of 450 ns holds 4.5 periods of 10 MHz"),
    ({"--spacing": 7e6}, "level of 400 ns holds 2.8 periods of 7 MHz"),
])
def test_window_of_broken_periods_fails(cubic_folder, changes, reason):
    assert_failed(run_post("twotone", arguments(4, **changes), cubic_folder), reason)


def test_crossing():
    assert crossing([1.0, 3.0, 4.0, 7.0], 5.5) == (2, pytest.approx(0.5))
    assert crossing([1.0, 3.0, 4.0], 1.0) == (0, 0.0)
    assert crossing([1.0, 3.0, 4.0], 4.0) == (1, 1.0)
    with pytest.raises(PostError, match="does not bracket"):
        crossing([1.0, 3.0, 4.0], 4.01)


# BENCHES AND THEIR POSTS

def test_bench_follows_compress():
    compress = elements((ROOT / "bench/compress.inc").read_text())
    bench_text = (ROOT / "bench/twotone.inc").read_text()
    bench = elements(bench_text)
    for name in ("vvdd", "rvdd", "lvdd", "vvdd_pa", "rvdd_pa", "lvdd_pa", "iiref", "riref", "ven",
                 "xbuf", "rsp", "rsn", "rload", "xdut"):
        assert bench[name] == compress[name], name
    nodeset = re.compile(r"^\.nodeset .*$", re.M)
    assert nodeset.findall(bench_text) == nodeset.findall((ROOT / "bench/compress.inc").read_text())
    assert "set num_threads=1" in bench_text.splitlines()


PARAM = re.compile(r"^\.param (\w+) = (\S+)$", re.M)


@pytest.mark.parametrize("name, spacing", [("twotone", 10e6), ("twotone_5mhz", 5e6), ("twotone_20mhz", 20e6)])
def test_post_follows_bench(name, spacing):
    config = tomllib.loads((ROOT / "mk/imd3.toml").read_text())
    (bench,) = [entry for entry in config["bench"] if entry["name"] == name]
    deck = (ROOT / bench["deck"]).read_text()
    assert deck.splitlines()[1:3] == [".include spice/khumbu.spice", ".include bench/twotone.inc"]
    params = dict(PARAM.findall((ROOT / "bench/twotone.inc").read_text()))
    params.update(PARAM.findall(deck))
    words = shlex.split(bench["post"])
    post = dict(zip(words[3::2], words[4::2]))
    assert words[:3] == ["python3", "-m", "khumbu.post.twotone"]

    def seconds(value):
        return float(value.replace("n", "e-9"))

    assert float(post["--t0-ns"]) * 1e-9 == pytest.approx(seconds(params["t0"]))
    assert float(post["--level-ns"]) * 1e-9 == pytest.approx(seconds(params["tlevel"]))
    assert int(post["--levels"]) == int(params["levels"])
    assert float(post["--f0"]) == float(params["f0"])
    assert float(post["--spacing"]) == float(params["fspace"]) == spacing
    assert float(post["--target-dbm"]) == 4.0
    # levels change on envelope zeros, one every beat
    beats = seconds(params["tlevel"]) * spacing
    assert beats == pytest.approx(round(beats)) and round(beats) >= 2


def test_main_configuration_leaves_twotone_out():
    config = tomllib.loads((ROOT / "signoff/khumbu.toml").read_text())
    assert not [entry["name"] for entry in config["bench"] if entry["name"].startswith("twotone")]


# TABLE OF CORNERS

@pytest.fixture(scope="module")
def table_script():
    spec = importlib.util.spec_from_file_location("imd3_table", ROOT / "scripts/imd3.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GOOD = ("twotone tt: imd3_dbc=-36.2, im3_lower_dbc=-39.3, im3_upper_dbc=-36.2, im3_asymmetry_db=3.1, "
        "tone_dbm=4, input_tone_dbm=-18.4, gain_db=22.4, level_0_tone_dbm=-0.97\n"
        "row imd3, missed: -36.2 dBc (at most -40) at tt\n")


def test_table_reads_a_corner(table_script):
    result, rows = table_script.result_of("twotone", "tt", 0, GOOD)
    assert result["imd3_dbc"] == -36.2 and result["im3_asymmetry_db"] == 3.1
    assert rows == ["row imd3, missed: -36.2 dBc (at most -40) at tt"]


@pytest.mark.parametrize("text, reason", [
    (GOOD.replace("twotone tt", "twotone ss_hot"), "no result line for twotone at tt"),
    (GOOD.replace("twotone tt", "twotone_5mhz tt"), "no result line for twotone at tt"),
    (GOOD.replace("im3_upper_dbc=-36.2, ", ""), "not printed: im3_upper_dbc"),
    ("twotone tt: ngspice: exit code 1; see run.log\n", "ngspice: exit code 1"),
    (GOOD + GOOD, "reported twice"),
])
def test_table_corner_without_figures(table_script, text, reason):
    result, _ = table_script.result_of("twotone", "tt", 1, text)
    assert isinstance(result, str) and reason in result


def test_table_keeps_failures(table_script):
    good, _ = table_script.result_of("twotone", "tt", 0, GOOD)
    results = {"tt": (good, 250.0), "ss_hot": ("ngspice: exit code 1", 12.0)}
    params = {"p_first": -23.0, "levels": 11, "tlevel_ns": 400.0, "fspace_mhz": 10.0, "settle_ns": 200.0}
    wide = dict(params, tlevel_ns=600.0, fspace_mhz=5.0)
    text = table_script.document({5: (wide, {"tt": ("timestep too small", 40.0)}), 10: (params, results)},
                                 [], -40.0)
    assert text.startswith("Two-tone intermodulation\n")
    assert "Generated by scripts/imd3.py" in text.splitlines()[3]
    assert "600 ns at 5 MHz, 400 ns at 10 MHz" in " ".join(text.split())
    five, ten = text.split("5 MHz spacing\n")[1], text.split("10 MHz spacing\n")[1]
    assert "failed: timestep too small" in five.split("10 MHz spacing")[0]
    assert "No corner gave figures at this spacing." in " ".join(five.split("10 MHz spacing")[0].split())
    rows = ten.split("   * - ")[2:]
    assert rows[0].split("\n     - ")[1:4] == ["-36.20", "-39.30", "-36.20"]
    assert "     - miss" in rows[0]
    assert rows[1].startswith("ss_hot") and "failed: ngspice: exit code 1" in rows[1]
    assert "misses the limit at 1 of 2 corners, and the worst is tt at -36.20 dBc" in " ".join(ten.split())


def test_table_reads_the_locked_row(table_script):
    corners, limit = table_script.locked_row()
    assert corners == ["tt", "ss_hot", "ss_cold", "ss_hot_lowrc", "ff_cold"]
    assert limit == -40.0
    params = table_script.bench_params("twotone")
    assert params == {"p_first": -23.0, "levels": 11, "tlevel_ns": 400.0, "fspace_mhz": 10.0,
                      "settle_ns": 200.0}
    assert table_script.bench_params("twotone_5mhz") == dict(params, tlevel_ns=600.0, fspace_mhz=5.0)
    assert table_script.bench_params("twotone_20mhz") == dict(params, fspace_mhz=20.0)
    assert set(table_script.SPACINGS) == {5, 10, 20}

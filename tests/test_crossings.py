import importlib.util
import tomllib

import pytest

from synth import ROOT


@pytest.fixture(scope="module")
def crossings():
    spec = importlib.util.spec_from_file_location("crossings_script", ROOT / "scripts/crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# SUPPLY SEQUENCES

def order(enable="8.1", peak="0.70", final="0.63", current="15.0", current_final="10.5"):
    return {"enable_us": enable, "rail_peak_v": peak, "rail_final_v": final,
            "ipa_peak_ma": current, "ipa_final_ma": current_final}


def test_sequence_met(crossings):
    rise, ratio, error, verdict = crossings.sequence_verdict(order(), 10.2)
    assert rise == pytest.approx(0.07) and ratio == pytest.approx(15.0 / 10.5)
    assert error == pytest.approx(10.5 / 10.2 - 1)
    assert verdict == "met"


@pytest.mark.parametrize("changes", [{"peak": "0.74"}, {"current": "21.5"}, {"current": "2.2", "current_final": "1.0"}])
def test_sequence_missed(crossings, changes):
    assert crossings.sequence_verdict(order(**changes), 10.5)[3] == "missed"


@pytest.mark.parametrize("reference", [10.0 / 1.051, 10.5 / 0.949, 3.6])
def test_sequence_final_missed(crossings, reference):
    """A slow ramp that ends on another bias than the fast one misses, however small its peaks."""
    figures = order(current="10.6", current_final="10.5")
    assert crossings.sequence_verdict(figures, reference)[3] == "missed"


@pytest.mark.parametrize("changes", [{"enable": None}, {"final": "n/a"}, {"current_final": "0"}])
def test_sequence_undecided(crossings, changes):
    assert crossings.sequence_verdict(order(**changes), 10.5)[3] == "not decided"


@pytest.mark.parametrize("reference", [None, 0.0])
def test_sequence_undecided_without_reference(crossings, reference):
    rise, ratio, error, verdict = crossings.sequence_verdict(order(), reference)
    assert verdict == "not decided" and error is None and ratio == pytest.approx(15.0 / 10.5)


def test_sequence_orders_follow_bench(crossings):
    text = (ROOT / "bench/sequence.spice").read_text()
    assert f"foreach order {' '.join(crossings.ORDERS)}" in text
    for name in crossings.SEQUENCE + [crossings.SHIFT]:
        assert f'echo "{{$order}}_{name} = ' in text, name


def test_sequence_table_rows(crossings):
    figures = {f"{name}_{key}": value for name in crossings.ORDERS for key, value in order().items()}
    figures.update({f"{name}_{key}": "1.0" for name in crossings.ORDERS
                    for key in ("gate_peak_v", "lvt_drain_peak_v", "cascode_dg_peak_v")})
    figures["vdd_first_rail_peak_v"] = "0.89"
    figures["together_100us_ipa_final_ma"] = "12.0"
    figures["together_100us_shift_us"] = "506.8"
    lines = crossings.sequence_table({"tt": figures, "ss_cold": "ngspice: exit code 1"})
    rows = "\n".join(lines).split("   * - ")[2:]
    assert len(rows) == 5
    assert rows[2].startswith("tt\n     - vdd 5 us ahead") and rows[2].rstrip().endswith("- missed")
    assert "0.260" in rows[2]
    assert rows[0].rstrip().endswith("- met") and "- +0.0\n" in rows[0]
    assert "- 506.8\n" in rows[3] and "- +14.3\n" in rows[3] and rows[3].rstrip().endswith("- missed")
    assert "failed: ngspice: exit code 1" in rows[4]


# SUPPLY STEP

def test_supply_step_met(crossings):
    figures = {"step_10us_pct": "4.2", "step_100us_pct": "-4.9", "step_500us_pct": "1.0"}
    assert crossings.supply_step_verdict(figures) == (pytest.approx(-4.9), "met")


def test_supply_step_missed_at_any_instant(crossings):
    figures = {"step_10us_pct": "1.0", "step_100us_pct": "0.5", "step_500us_pct": "-5.2"}
    assert crossings.supply_step_verdict(figures) == (pytest.approx(-5.2), "missed")


@pytest.mark.parametrize("missing", ["step_10us_pct", "step_500us_pct"])
def test_supply_step_undecided(crossings, missing):
    figures = {"step_10us_pct": "1.0", "step_100us_pct": "0.5", "step_500us_pct": "0.2"}
    figures[missing] = "n/a"
    assert crossings.supply_step_verdict(figures) == (None, "not decided")


def test_supply_step_bench_prints_figures(crossings):
    text = (ROOT / "bench/supply_step.spice").read_text()
    printed = [line for line in text.splitlines() if line.startswith("print ")]
    assert printed == ["print " + " ".join(crossings.SUPPLY_STEP)]


def test_supply_step_table(crossings):
    figures = {name: "1.0" for name in crossings.SUPPLY_STEP}
    figures["step_10us_pct"] = "12.26"
    lines = crossings.supply_step_table({"tt": figures, "ss_hot": "ngspice: exit code 1"})
    rows = "\n".join(lines).split("   * - ")[2:]
    assert rows[0].rstrip().endswith("- +12.3\n     - missed")
    assert "failed: ngspice: exit code 1" in rows[1]


# STEP LENGTH

def test_step_comparison(crossings):
    short, long = {"table_evm_db": "-28.4"}, {"table_evm_db": "-26.0"}
    assert crossings.step_comparison(short, long, "table_evm_db") == ["-28.40", "-26.00", "+2.40"]
    assert crossings.step_comparison(short, {}, "table_evm_db") == ["-28.4", "not run", ""]


# BAND

def test_band_rows(crossings):
    compress = {"tt": {"op1db_dbm": "18.5"}, "ss_hot": {"op1db_dbm": "15.9"}}
    band = {"compress_2496": {"tt": {"op1db_dbm": "18.4"}, "ss_hot": {"op1db_dbm": "15.8"}},
            "compress_2600": {"tt": {"op1db_dbm": "17.9"}, "ss_hot": "ngspice: exit code 1"},
            "compress_2690": {"tt": {"op1db_dbm": "16.1"}, "ss_hot": {"op1db_dbm": "13.0"}}}
    rows, least = crossings.band_rows(compress, band, ["tt", "ss_hot"])
    assert [row[:3] for row in rows[:4]] == [["tt", "2.5", "18.5"], ["tt", "2.496", "18.4"],
                                             ["tt", "2.6", "17.9"], ["tt", "2.69", "16.1"]]
    assert rows[6][2] == "failed: ngspice: exit code 1"
    assert least == {"tt": 16.1, "ss_hot": None}
    lines = crossings.band_table(compress, band, ["tt", "ss_hot"])
    assert "- tt: least OP1dB 16.10 dBm across the band, target 14 dBm met" in lines
    assert "- ss_hot: least OP1dB not decided, a run failed or was not made" in lines


def test_band_benches_follow_decks(crossings):
    config = tomllib.loads((ROOT / "mk/crossings.toml").read_text())
    benches = {entry["name"]: entry for entry in config["bench"]}
    for name, ghz in crossings.BAND.items():
        words = benches[name]["post"].split()
        post = dict(zip(words[3::2], words[4::2]))
        frequency = float(post["--f0"])
        assert frequency == pytest.approx(ghz * 1e9)
        deck = (ROOT / benches[name]["deck"]).read_text()
        assert f".param f0 = {post['--f0']}" in deck.splitlines()
        # start and steps on whole carrier periods, as the deck sets them
        for option, param in (("--t0-ns", "t0"), ("--step-ns", "tstep")):
            periods = float(post[option]) * 1e-9 * frequency
            assert periods == pytest.approx(round(periods), abs=1e-6)
            assert f".param {param} = {{{round(periods)}/f0}}" in deck.splitlines()


# SHORTENED LINES

def test_truncated_line_is_read_from_the_log(crossings, tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text("Circuit: sequence\nvdd_first_rail_peak_v = 0.6256\n"
                                             "vdd_first_ipa_peak_ma = 10.616\n")
    runs = {"tt": "vdd_first_rail_peak_v=0.6256 and 1 more", "ss_hot": "ngspice: exit code 1",
            "ss_cold": "vdd_first_rail_peak_v=0.7 and 1 more", "ff_cold": {"a": "1"}}
    whole = crossings.complete(runs, str(tmp_path))
    assert whole["tt"] == {"vdd_first_rail_peak_v": "0.6256", "vdd_first_ipa_peak_ma": "10.616"}
    assert whole["ss_hot"] == "ngspice: exit code 1" and whole["ff_cold"] == {"a": "1"}
    assert "ss_cold/run.log" in whole["ss_cold"]


def test_sparam_only_corners_are_crossings(crossings):
    table = tomllib.loads((ROOT / crossings.CONFIG).read_text())
    names = [corner["name"] for corner in table["corner"]]
    assert set(crossings.SPARAM_ONLY) <= set(names)
    assert "sparam" in crossings.GROUPS and "sparam" not in crossings.LOCKED_ONLY

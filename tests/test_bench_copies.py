import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def elements(text):
    """Element name (less any instance suffix) -> its value words, comments dropped."""
    table = {}
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line[0] in "*.+":
            continue
        words = line.split()
        table[words[0].lower()] = words
    return table


def section(path, subckt):
    text = (ROOT / path).read_text()
    match = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.S | re.M)
    assert match, f"{subckt} not found in {path}"
    return elements(match.group(0))


# SPARAM DRAIN-PORT INSTANCE

FEED = {"lfp": "lfp2", "rfp": "rfp2", "lfn": "lfn2", "rfn": "rfn2", "lhp": "lhp2", "rhp": "rhp2",
        "lhn": "lhn2", "rhn": "rhn2", "xsp": "xsp2", "xsn": "xsn2", "xcd": "xcd2"}


@pytest.mark.parametrize("cell, copy", FEED.items())
def test_sparam_feed_follows_output_cell(cell, copy):
    original = section("spice/khumbu_output.spice", "khumbu_output")[cell]
    bench = elements((ROOT / "bench/sparam.spice").read_text())[copy]
    # Values and models, not node names
    assert original[3:] == bench[3:], f"{copy} differs from khumbu_output's {cell}"


# LOOP BENCH WIRING

ROUTES = ["rrail", "lrail", "crail", "rvcas", "lvcas", "cvcas", "rvss", "lvss", "rgp", "rgn", "rgcas",
          "cgp", "cgn", "cgs", "crep", "cvref", "cvbd", "cenq", "cin1", "cin2", "xrrg", "xcrg", "xcrp"]


@pytest.mark.parametrize("name", ROUTES)
def test_loop_routes_follow_top_cell(name):
    top = section("spice/khumbu.spice", "khumbu_amp")[name]
    bench = elements((ROOT / "bench/loop.spice").read_text())[name]
    assert top[-1] == bench[-1], f"{name} is {bench[-1]} in the loop bench, {top[-1]} in khumbu_amp"


def test_loop_drain_loads_follow_top_cell():
    top = section("spice/khumbu.spice", "khumbu")
    bench = elements((ROOT / "bench/loop.spice").read_text())
    for name in ("cdp", "cdn", "cout"):
        assert top[name][-1] == bench[name][-1], name


# MISMATCH DRAWS AND THE OPERATING-POINT FALLBACK

def test_hold_cell_is_the_last_instance():
    """khumbu_hold draws its mismatch after every other block only while no
    subcircuit instance follows it in khumbu_amp."""
    names = [name for name in section("spice/khumbu.spice", "khumbu_amp") if name.startswith("x")]
    assert names[-1] == "xhold", names


OP_BENCHES = ["bench/compress.inc", "bench/burst.inc", "bench/twotone.inc", "bench/idle.spice",
              "bench/sparam.spice"]


@pytest.mark.parametrize("path", OP_BENCHES)
def test_fallback_runs_past_the_hold(path):
    """Each bench that starts from an operating point lets ngspice's transient
    fallback run 1 ms, past the supply hold, with the usual steps still tried first."""
    lines = (ROOT / path).read_text().splitlines()
    control = lines.index(".control")
    optran = [line for line in lines if line.startswith("optran")]
    assert optran == ["optran 1 1 1 100n 1m 0"]
    first_analysis = next(i for i, line in enumerate(lines)
                          if line.split()[:1] in (["op"], ["tran"], ["ac"], ["sp"]))
    assert control < lines.index(optran[0]) < first_analysis


# SPARAM STIFF PASS

def test_stiff_pass_shorts_every_supply_pin():
    """Each supply pin of both instances carries a capacitor that is open for the
    leads' sweep and a short for the stiff one, so the DC circuit never changes."""
    text = (ROOT / "bench/sparam.spice").read_text()
    table = elements(text)
    # vdd and vdd_pa by the pin order of khumbu and of khumbu_amp
    pins = {*table["xdut"][6:8], *table["xamp2"][7:9]}
    assert pins == {"vdd", "vdd_pa", "vdd2", "vdd_pa2"}

    shorts = {words[1]: name for name, words in table.items() if name.startswith("c")
              and words[2] == "0" and re.fullmatch(r"1e-21", words[3])}
    assert pins <= set(shorts), f"supply pins without an open short: {pins - set(shorts)}"

    loop = text[text.index("foreach supply leads stiff"):text.index("\nend\n")]
    altered = set(re.findall(r"^\s*alter (\w+) = 1u$", loop, re.M))
    assert altered == {shorts[pin] for pin in pins}
    assert loop.index("wrdata sparam_cm_") < min(loop.index(f"alter {name}") for name in altered)
    assert not re.search(r"alter [rl]", loop), "the stiff pass must not change the DC circuit"

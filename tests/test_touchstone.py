import numpy as np
import pytest
import skrf

from khumbu.errors import TouchstoneError
from khumbu.spiceio import read_sparams
from khumbu.stability import FOUR_PORT, THREE_PORT, modal_3port, modal_4port
from khumbu.touchstone import VIEWS, main, network, read_touchstone, write_touchstone
from synth import modal_sparams, single_ended, write_sparams

FREQUENCY = np.logspace(8, 10, 81)
CORNERS = ("tt", "ss_hot")
VIEW = {view.stem: view for view in VIEWS}
TITLE = "* run at ss, 1.62 V, 85 C, res high, cap high\n.param vdd_pa=3.0\n"
EXTRACTED = "* The cells of bench sparam\n* khumbu_pa_core, extracted by the project\n"


def constructed(ports, count=3):
    """S with every entry distinct and S(i, j) != S(j, i), varying with frequency."""
    row, column = np.indices((ports, ports))
    base = 0.1 * (row + 1) + 0.03 * column ** 2 + 1j * (0.05 * column - 0.02 * row ** 2)
    scale = np.exp(-0.4j * np.arange(count))[:, None, None]
    return base[None] * scale * (1 + 0.1 * np.arange(count))[:, None, None]


def scikit_mixed(s, pairs):
    result = skrf.Network(frequency=skrf.Frequency.from_f(np.arange(1, s.shape[0] + 1) * 1e9, unit="Hz"),
                          s=s, z0=50)
    result.se2gmm(p=pairs)
    return result


# MIXED MODE AGAINST SCIKIT-RF

def test_three_port_agrees_with_scikit_rf():
    s = constructed(3)
    reference = scikit_mixed(s, 1)
    np.testing.assert_allclose(modal_3port(s), reference.s, rtol=0, atol=1e-12)
    np.testing.assert_allclose(reference.z0[0].real, VIEW["khumbu_mixed"].ohms)

    # The test network tells apart a swapped pair, a sign and a factor of 2
    swapped = THREE_PORT[:, [1, 0, 2]]
    flipped = np.diag([1.0, -1.0, 1.0]) @ THREE_PORT
    for wrong in (swapped @ s @ swapped.T, flipped @ s @ flipped.T, 2 * modal_3port(s)):
        assert np.max(np.abs(wrong - reference.s)) > 0.01


def test_four_port_agrees_with_scikit_rf():
    s = constructed(4)
    reference = scikit_mixed(s, 2)
    np.testing.assert_allclose(modal_4port(s), reference.s, rtol=0, atol=1e-12)
    np.testing.assert_allclose(reference.z0[0].real, VIEW["khumbu_amp_mixed"].ohms)

    swapped = FOUR_PORT[:, [0, 1, 3, 2]]
    flipped = np.diag([1.0, 1.0, -1.0, 1.0]) @ FOUR_PORT
    for wrong in (swapped @ s @ swapped.T, flipped @ s @ flipped.T, 2 * modal_4port(s)):
        assert np.max(np.abs(wrong - reference.s)) > 0.01


# ROUND TRIP

@pytest.mark.parametrize("ohms", [(50.0, 50.0, 50.0), (100.0, 25.0, 50.0)])
def test_write_then_read(tmp_path, ohms):
    s = constructed(3, FREQUENCY.size)
    written = network(FREQUENCY, s, ohms, ["khumbu, corner tt", "S of a, b, c"])
    path = write_touchstone(written, tmp_path / "round.s3p")
    result = read_touchstone(path, 3)
    np.testing.assert_allclose(result.f, FREQUENCY, rtol=1e-10)
    np.testing.assert_allclose(result.s, s, rtol=1e-9, atol=1e-12)
    np.testing.assert_allclose(result.z0.real, np.tile(ohms, (FREQUENCY.size, 1)))
    assert "khumbu, corner tt" in result.comments
    assert "S of a, b, c" in result.comments


def test_port_count_and_suffix_must_match(tmp_path):
    written = network(FREQUENCY, constructed(3, FREQUENCY.size), (50.0,) * 3, ["three"])
    with pytest.raises(TouchstoneError, match="must end in .s3p"):
        write_touchstone(written, tmp_path / "round.s4p")
    path = write_touchstone(written, tmp_path / "round.s3p")
    with pytest.raises(TouchstoneError, match="3 ports, 4 expected"):
        read_touchstone(path, 4)


@pytest.mark.parametrize("change, reason", [
    (lambda text: "", "no option line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("#")),
     "no option line"),
    (lambda text: text[:len(text) // 2], "cannot be read as Touchstone"),
    (lambda text: text.replace("e-01", "x-01", 1), "cannot be read as Touchstone"),
])
def test_garbled_touchstone_fails(tmp_path, change, reason):
    written = network(FREQUENCY, constructed(3, FREQUENCY.size), (50.0,) * 3, ["three"])
    path = write_touchstone(written, tmp_path / "good.s3p")
    path.write_text(change(path.read_text()))
    with pytest.raises(TouchstoneError, match=reason):
        read_touchstone(path, 3)


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(TouchstoneError, match="file not found"):
        read_touchstone(tmp_path / "none.s3p", 3)


# FROM A SPARAM RUN

def sparam_run(folder, corners=CORNERS):
    s3, s4 = single_ended(*modal_sparams(FREQUENCY))
    for corner in corners:
        run = folder / corner
        run.mkdir(parents=True)
        (run / "run.sp").write_text(TITLE)
        (run / "cells.spice").write_text(EXTRACTED)
        # the stiff supply's sweep differs, so the two sets cannot be swapped unseen
        for supply, scale in (("leads", 1.0), ("stiff", 0.5)):
            write_sparams(run / f"sparam_diff_{supply}.dat", FREQUENCY, s3 * scale)
            write_sparams(run / f"sparam_cm_{supply}.dat", FREQUENCY, s4 * scale)
    return s3, s4


def test_sparam_run_to_files(tmp_path, capsys):
    sparam_run(tmp_path / "sparam")
    _, s3 = read_sparams(tmp_path / "sparam" / "ss_hot" / "sparam_diff_leads.dat", 3)
    _, s4 = read_sparams(tmp_path / "sparam" / "tt" / "sparam_cm_leads.dat", 4)
    assert main([str(tmp_path / "sparam"), str(tmp_path / "out"), "--corners", *CORNERS]) == 0
    assert len(capsys.readouterr().out.split()) == 2 * 4 * len(CORNERS)

    _, stiff3 = read_sparams(tmp_path / "sparam" / "ss_hot" / "sparam_diff_stiff.dat", 3)
    np.testing.assert_allclose(stiff3, 0.5 * s3, rtol=1e-6)
    stiff = read_touchstone(tmp_path / "out" / "khumbu_stiff_ss_hot.s3p", 3)
    np.testing.assert_allclose(stiff.s, stiff3, rtol=1e-9, atol=1e-12)
    assert "ideal supplies" in stiff.comments

    single = read_touchstone(tmp_path / "out" / "khumbu_leads_ss_hot.s3p", 3)
    np.testing.assert_allclose(single.s, s3, rtol=1e-9, atol=1e-12)
    assert "supplies through 0.5 ohm and 0.5 nH" in single.comments
    assert "corner ss_hot (ss, 1.62 V, 85 C, res high, cap high, vdd_pa 3.0 V)" in single.comments
    assert "ports in the order rf_inp 50 ohm, rf_inn 50 ohm, rf_out 50 ohm" in single.comments
    assert single.port_names == ["rf_inp", "rf_inn", "rf_out"]
    assert "schematic with the extracted core" in single.comments

    drains = read_touchstone(tmp_path / "out" / "khumbu_amp_leads_tt.s4p", 4)
    np.testing.assert_allclose(drains.s, s4, rtol=1e-9, atol=1e-12)
    assert drains.port_names == ["inp", "inn", "dp", "dn"]

    single = read_touchstone(tmp_path / "out" / "khumbu_leads_tt.s3p", 3)
    for stem, ports, pairs, single_ended_network, first in (
            ("khumbu_mixed", 3, 1, single, "d(rf_inp, rf_inn)"),
            ("khumbu_amp_mixed", 4, 2, drains, "d(inp, inn)")):
        mixed = read_touchstone(tmp_path / "out" / f"{stem}_leads_tt.s{ports}p", ports)
        assert mixed.port_names[0] == first
        reference = single_ended_network.copy()
        reference.se2gmm(p=pairs)
        np.testing.assert_allclose(mixed.s, reference.s, rtol=1e-9, atol=1e-12)
        np.testing.assert_allclose(mixed.z0, reference.z0)


@pytest.mark.parametrize("fault, reason", [
    ("no_folder", "run folder not found"),
    ("no_cm", "sparam_cm_stiff.dat: file not found"),
    ("garbled", "sparam_diff_leads.dat: line 3"),
    ("no_title", "title"),
])
def test_sparam_run_faults(tmp_path, capsys, fault, reason):
    sparam_run(tmp_path / "sparam", corners=["tt"])
    run = tmp_path / "sparam" / "tt"
    corners = ["tt", "ff_cold"] if fault == "no_folder" else ["tt"]
    if fault == "no_cm":
        (run / "sparam_cm_stiff.dat").unlink()
    if fault == "garbled":
        lines = (run / "sparam_diff_leads.dat").read_text().splitlines(keepends=True)
        lines[2] = lines[2].replace("e", "q", 1)
        (run / "sparam_diff_leads.dat").write_text("".join(lines))
    if fault == "no_title":
        (run / "run.sp").write_text("sparam deck\n")
    assert main([str(tmp_path / "sparam"), str(tmp_path / "out"), "--corners", *corners]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert reason in captured.err

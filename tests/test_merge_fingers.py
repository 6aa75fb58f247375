import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import MergeError, main, merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(text):
    table = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Xm"):
            table[words[5]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return table


def test_fingers_merge_by_node():
    text, count, fingers, dummies = merge(CASE.read_text())
    assert (count, fingers, dummies) == (2, 5, 1)
    found = devices(text)

    # three LVT fingers, one of them written source first, become one finger repeated three times
    nodes, values = found["sky130_fd_pr__nfet_01v8_lvt"]
    assert nodes == ["sp", "gp", "vss", "vss"]
    assert float(values["w"]) == pytest.approx(4)
    assert int(values["m"]) == 3 and int(values["mult"]) == 3
    assert "nf" not in values
    assert float(values["ad"]) == pytest.approx(0.58)
    assert float(values["as"]) == pytest.approx(0.3)
    assert float(values["pd"]) == pytest.approx(4.58)
    assert float(values["ps"]) == pytest.approx(2)

    nodes, values = found["sky130_fd_pr__nfet_g5v0d10v5"]
    assert sorted([nodes[0], nodes[2]]) == ["dp", "sp"]
    assert float(values["w"]) == pytest.approx(10)
    assert float(values["l"]) == pytest.approx(0.5)
    assert int(values["m"]) == 2


def test_unequal_areas_are_averaged():
    # an end finger with a wider source strip: the repeated finger carries the mean
    case = CASE.read_text().replace(
        "X0 sp gp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.3 ps=2 w=4 l=0.15",
        "X0 sp gp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.6 ps=2 w=4 l=0.15")
    values = devices(merge(case)[0])["sky130_fd_pr__nfet_01v8_lvt"][1]
    assert float(values["as"]) == pytest.approx((0.6 + 0.3 + 0.3) / 3)
    assert float(values["ad"]) == pytest.approx(0.58)


def test_widths_are_not_merged():
    case = CASE.read_text().replace(
        "X2 sp gp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.3 ps=2\n+ w=4 l=0.15",
        "X2 sp gp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.3 ps=2\n+ w=2 l=0.15")
    assert merge(case)[1] == 3


def test_multiplied_finger_fails():
    case = CASE.read_text().replace("w=10 l=0.5", "w=10 l=0.5 m=2", 1)
    with pytest.raises(MergeError):
        merge(case)


def test_wires_and_other_devices_kept():
    text = merge(CASE.read_text())[0]
    assert "Cw0 dp vss 12.5f" in text
    assert "Cw1 gp sp 3.2e-15" in text
    assert "X6 vcas vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40" in text
    assert text.splitlines()[0].startswith(".subckt core")


def test_lengths_are_not_merged():
    case = CASE.read_text().replace(
        "X2 sp gp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.3 ps=2\n+ w=4 l=0.15",
        "X2 sp gp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.3 ps=2\n+ w=4 l=0.3")
    assert merge(case)[1] == 3


@pytest.mark.parametrize("damage", [
    lambda text: text.replace(".ends core\n", ""),
    lambda text: text.replace("w=10 l=0.5", "w=1x0 l=0.5", 1),
    lambda text: text.replace("X4 dp vcas sp vss", "X4 dp vcas sp", 1),
    lambda text: "+ w=1\n" + text,
])
def test_garbled_extraction_fails(damage):
    with pytest.raises(MergeError):
        merge(damage(CASE.read_text()))


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1


# SIMULATED AGAINST THE FINGERS

PRINTED = re.compile(r"^(\S+)\((i\(v\w+\))\) = (\S+)$|^(i\(v\w+\)) = (\S+)$", re.M)


def simulate(folder, merged_text):
    assert shutil.which("ngspice"), "ngspice must be on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set"
    for name in ("fingers_ac.spice", "sixteen_fingers.spice"):
        shutil.copy(ROOT / "tests" / "cases" / name, folder / name)
    (folder / "merged.spice").write_text(merged_text)
    # the kit's models are read in HSPICE compatibility, as its own ngspice set-up does
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "fingers_ac.spice").write_text(
        (folder / "fingers_ac.spice").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
    done = subprocess.run(["ngspice", "-b", "fingers_ac.spice"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for part, name, value, plain, plain_value in PRINTED.findall(done.stdout):
        values[f"{part}({name})" if part else plain] = float(value or plain_value)
    assert len(values) == 6, done.stdout
    return values


def test_merged_fingers_simulate_alike(tmp_path):
    text = (ROOT / "tests" / "cases" / "sixteen_fingers.spice").read_text()
    merged, count, fingers, _ = merge(text.replace(".subckt fingers", ".subckt merged")
                                      .replace(".ends fingers", ".ends merged"))
    assert (count, fingers) == (1, 16)
    values = simulate(tmp_path, merged)

    # same drain current and, with each finger's own body network, the same loss at 10 GHz
    for name in ("i(vfingers)", "real(i(vfingers))", "imag(i(vfingers))"):
        assert values[name.replace("fingers", "merged")] == pytest.approx(values[name], rel=1e-6)

    # one device of 16 fingers by nf keeps one finger's body network and reads some 7 % more loss,
    # which the comparison above would catch
    as_nf = ("* one device of nf fingers\n.subckt merged d g s b\nXm0 d g s b sky130_fd_pr__nfet_01v8_lvt "
             "w=64 l=0.15 nf=16 ad=8.96 as=8.96 pd=68.48 ps=68.48\n.ends merged\n")
    (tmp_path / "nf").mkdir()
    wrong = simulate(tmp_path / "nf", as_nf)
    assert wrong["i(vmerged)"] == pytest.approx(values["i(vfingers)"], rel=1e-4)
    assert abs(wrong["real(i(vmerged))"] / values["real(i(vfingers))"] - 1) > 0.03

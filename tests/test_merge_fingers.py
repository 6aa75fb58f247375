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

    # three LVT fingers, one of them written source first
    nodes, values = found["sky130_fd_pr__nfet_01v8_lvt"]
    assert nodes == ["sp", "gp", "vss", "vss"]
    assert float(values["w"]) == pytest.approx(12)
    assert int(values["nf"]) == 3
    assert float(values["ad"]) == pytest.approx(3 * 0.58)
    assert float(values["as"]) == pytest.approx(3 * 0.3)
    assert float(values["pd"]) == pytest.approx(3 * 4.58)

    nodes, values = found["sky130_fd_pr__nfet_g5v0d10v5"]
    assert sorted([nodes[0], nodes[2]]) == ["dp", "sp"]
    assert float(values["w"]) == pytest.approx(20)
    assert float(values["l"]) == pytest.approx(0.5)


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

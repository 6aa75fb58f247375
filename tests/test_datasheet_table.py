import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet_table", ROOT / "scripts/datasheet_table.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)

CORNERS = ["tt", "ss_hot"]
HEADER = "row,where,value,unit,netlist\n"


def write(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text(text)
    return folder


def test_rows_at_every_corner(tmp_path):
    folder = write(tmp_path, HEADER + "op1db,tt,18.06,dBm,schematic\nop1db,ss_hot,13.9,dBm,schematic\n"
                   "evm,tt,-31.9,dB,schematic\nevm,ss_hot,-28.3,dB,schematic\n")
    measured, _ = table.values(folder)
    specs = [dict(name="op1db", figure="compress.op1db_dbm", min=14, unit="dBm", about="OP1dB"),
             dict(name="evm", figure="model.evm_db", max=-28, unit="dB", about="EVM"),
             dict(name="psat", figure="compress.psat_dbm", min=17, unit="dBm", about="Psat",
                  corners=["tt"], stretch=True)]
    lines = table.lines_for("signoff/x.toml", CORNERS, specs, measured, "run")
    assert lines[0][4:] == ["18.06", "13.9", "schematic, extracted core", "run", "missed"]
    assert lines[1][4:] == ["-31.9", "-28.3", "model", "run", "met"]
    assert lines[2][4:] == ["not in this run", "not in this run", "", "", "not measured"]


def test_samples_and_layout(tmp_path):
    folder = write(tmp_path, HEADER + "core_op1db,tt,17.4,dBm,layout\n"
                   "power,tt sample 1,44.2,mW,schematic\npower,tt sample 2,56.8,mW,schematic\n")
    measured, _ = table.values(folder)
    specs = [dict(name="core_op1db", figure="core.op1db_dbm", min=14, about="core"),
             dict(name="power", figure="idle.pdc_mw", max=170, about="power", samples=2)]
    lines = table.lines_for("c", CORNERS, specs, measured, "run")
    assert lines[0][6] == "extracted layout"
    assert lines[1][4:6] == ["44.2 to 56.8 (2 samples)", "-"]
    assert lines[1][-1] == "met"


@pytest.mark.parametrize("text, reason", [
    ("", "not a values table"),
    ("row,where,value\nop1db,tt,1\n", "not a values table"),
    (HEADER + "op1db,tt,fast,dBm,schematic\n", "has no number"),
])
def test_garbled_values_fail(tmp_path, text, reason):
    with pytest.raises(table.TableError, match=reason):
        table.values(write(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(table.TableError, match="values.csv"):
        table.values(tmp_path / "none")

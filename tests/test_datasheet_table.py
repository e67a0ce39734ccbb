"""The datasheet's table of rows from a values file with known answers."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
ROWS = [{"name": "swing", "about": "Differential swing (extracted core, transistors)", "min": 0.6,
         "unit": "Vpp"},
        {"name": "power", "about": "Supply power (transistors)", "max": 12.0, "unit": "mW"}]


def write(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    return path


def test_min_typical_max_and_source(tmp_path):
    values = datasheet_table.read_values(write(tmp_path, (
        "swing,slow_cold,0.80,Vpp,schematic\nswing,tt,1.00,Vpp,schematic\n"
        "swing,fast_hot,1.20,Vpp,schematic\n"
        "power,tt asym=0.02 sample 1,7.6,mW,schematic\npower,tt asym=0.02 sample 2,7.9,mW,schematic\n"
        "power,tt asym=0.02 sample 3,7.7,mW,schematic\n")))
    text = datasheet_table.table(ROWS, values, "abc1234")
    swing = text.split("* - Differential swing")[1].split("* -")[0]
    assert "- 0.8\n" in swing and "- 1\n" in swing and "- 1.2\n" in swing
    assert "extracted core, transistors" in swing
    power = text.split("* - Supply power")[1]
    # no plain tt run, so the median of the tt samples
    assert "- 7.7\n" in power and "- 7.6\n" in power and "- 7.9\n" in power
    assert "abc1234" in text.splitlines()[0]


def test_worst_does_not_depend_on_order(tmp_path):
    first = datasheet_table.read_values(write(tmp_path, "swing,tt,1.0,Vpp,schematic\n"
                                              "swing,slow_cold,0.7,Vpp,schematic\n"))
    second = datasheet_table.read_values(write(tmp_path, "swing,slow_cold,0.7,Vpp,schematic\n"
                                               "swing,tt,1.0,Vpp,schematic\n"))
    rows = ROWS[:1]
    assert datasheet_table.table(rows, first, "x") == datasheet_table.table(rows, second, "x")


def test_missing_row_fails(tmp_path):
    values = datasheet_table.read_values(write(tmp_path, "swing,tt,1.0,Vpp,schematic\n"))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(ROWS, values, "x")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(write(tmp_path, "swing,tt,about one,Vpp,schematic\n"))


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nswing,1.0\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(path)

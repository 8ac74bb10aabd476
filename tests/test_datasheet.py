# ------------------------------------------------------------------------------------------------
# test_datasheet.py
# Results table of the datasheet and README
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values(folder, name, text):
    path = folder / name
    path.write_text(HEADER + text)
    return path


def test_margin_takes_the_worst_figure_in_either_order():
    upper = {"name": "spur", "max": -30}
    assert datasheet.margin(upper, [-31.5, -30.5]) == pytest.approx(0.5)
    assert datasheet.margin(upper, [-30.5, -31.5]) == pytest.approx(0.5)
    band = {"name": "bandwidth", "min": 6, "max": 10}
    assert datasheet.margin(band, [9.0, 6.5]) == pytest.approx(0.5)
    assert datasheet.margin(band, [6.5, 9.8]) == pytest.approx(0.2)
    assert datasheet.margin({"name": "range_high", "min": 4.8}, [4.6]) == pytest.approx(-0.2)


def test_a_later_run_replaces_only_its_own_points(tmp_path):
    first = values(tmp_path, "first.csv", "dco_row,tt,1.0,GHz,schematic\ndco_row,ss,2.0,GHz,schematic\n")
    second = values(tmp_path, "second.csv", "dco_row,ss,3.0,GHz,schematic\n")
    figures = datasheet.collect([("one", first), ("two", second)])
    found = {(row["where"], row["value"], row["run"]) for row in figures}
    assert found == {("tt", "1.0", "one"), ("ss", "3.0", "two")}


def test_table_puts_each_point_under_its_corner(tmp_path):
    specs = [{"name": "range_low", "figure": "dco.f_min_ghz", "max": 3.6, "unit": "GHz"},
             {"name": "range_low_ss_cold", "figure": "dco.f_min_ghz", "max": 3.6, "unit": "GHz"}]
    figures = [{"row": "range_low", "where": "ff", "value": "3.2", "run": "a"},
               {"row": "range_low", "where": "tt", "value": "1.8", "run": "a"},
               {"row": "range_low_ss_cold", "where": "ss temp=-40", "value": "1.2", "run": "b"}]
    lines = datasheet.table(specs, figures).splitlines()
    assert lines[2] == "| range_low | at most 3.6 | GHz | 1.8 |  | 3.2 | 0.4 | schematic | a |"
    assert lines[3].startswith("| range_low_ss_cold | at most 3.6 | GHz |  | 1.2 |  | 2.4 |")


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("name,figure\nx,1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(garbled)
    bad = values(tmp_path, "bad.csv", "dco_row,tt,abc,GHz,schematic\n")
    with pytest.raises(ValueError):
        datasheet.collect([("one", bad)])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_between("no markers here", "table", "README.md")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.column("corner9")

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
    limits = ([{"name": "dco_row"}], [{"name": "tt", "temp": 25}, {"name": "ss", "temp": 125}])
    figures = datasheet.collect([("one", first), ("two", second)], limits=limits)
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
        datasheet.collect([("one", bad)], limits=([{"name": "dco_row"}], [{"name": "tt"}]))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_between("no markers here", "table", "README.md")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.column("corner9")


def test_only_the_points_that_a_row_names_are_kept():
    corners = [{"name": "tt", "temp": 25, "params": {"wscale": 1.0}},
               {"name": "ss", "temp": 125, "params": {"wscale": 1.0}}]
    plain = {"name": "range_low"}
    cold = {"name": "range_low_ss_cold", "corners": ["ss"], "at": {"temp": -40}}
    assert datasheet.belongs(plain, "tt temp=25.0 wscale=1.0", corners)
    assert not datasheet.belongs(plain, "ss temp=-40", corners)
    assert datasheet.belongs(cold, "ss temp=-40", corners)
    assert not datasheet.belongs(cold, "tt temp=25.0 wscale=1.0", corners)
    assert not datasheet.belongs(cold, "ss", corners)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.belongs(plain, "ss temp", corners)


def test_a_point_at_its_corner_s_own_settings_reads_as_the_corner():
    corners = [{"name": "ff", "temp": -40, "params": {"wscale": 1.0}}]
    assert datasheet.canonical("ff temp=-40.0 wscale=1.0", corners) == "ff"
    assert datasheet.canonical("ff wscale=2", corners) == "ff wscale=2"

"""Tests of the datasheet generator's readings."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def test_margin_of_two_sided_and_one_sided_limits():
    assert datasheet.margin({"min": -1.0, "max": 1.0}, 0.25) == pytest.approx(0.75)
    assert datasheet.margin({"min": -1.0, "max": 1.0}, -0.5) == pytest.approx(0.5)
    assert datasheet.margin({"max": 130.0}, 140.0) == pytest.approx(-10.0)
    assert datasheet.margin({"min": 24.0}, 12.0) == pytest.approx(-12.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figure_is_the_nearest_limit_in_either_order(tmp_path, order, monkeypatch):
    lines = ["codes,tt level=0.1,0.40,LSB,schematic", "codes,ff_hot level=0.9,-0.93,LSB,schematic",
             "codes,ss_cold level=0.5,0.61,LSB,schematic"][::order]
    write_values(tmp_path, lines)
    rows = [{"name": "codes", "figure": "column.code_error_lsb", "min": -1.0, "max": 1.0, "unit": "LSB",
             "own": False, "cells": set()}]
    monkeypatch.setattr(datasheet, "load_rows", lambda config: rows)
    rst, _ = datasheet.row_table("signoff/huacol.toml", tmp_path, set(), "huacol")
    assert rst[0][2] == "-0.93 LSB"
    assert rst[0][3] == "ff_hot level=0.9"
    assert rst[0][5] == "met"


def test_a_missed_row_on_the_pending_list_says_so(tmp_path, monkeypatch):
    write_values(tmp_path, ["drift,tt sample 1,1.2,mV,schematic", "drift,ff_hot sample 3,4.3,mV,schematic"])
    rows = [{"name": "drift", "figure": "drift.drift_mv", "max": 3.0, "unit": "mV", "own": False, "cells": set()}]
    monkeypatch.setattr(datasheet, "load_rows", lambda config: rows)
    rst, _ = datasheet.row_table("signoff/huacol.toml", tmp_path, {"huacol:spec:drift"}, "huacol")
    assert rst[0][2] == "4.3 mV"
    assert rst[0][5] == "missed, pending"


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path, ["power,tt,lots,uW,schematic"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_row_without_value_fails(tmp_path, monkeypatch):
    write_values(tmp_path, ["power,tt,120,uW,schematic"])
    rows = [{"name": "drift", "figure": "drift.drift_mv", "max": 3.0, "unit": "mV", "own": False, "cells": set()}]
    monkeypatch.setattr(datasheet, "load_rows", lambda config: rows)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_table("signoff/huacol.toml", tmp_path, set(), "huacol")


def test_trim_trips_follow_the_bit_steps():
    figures = {f"step{bit}_mv": 0.8 * 2 ** bit for bit in range(6)}
    trips = datasheet.trim_trips(figures)
    assert trips[32] == pytest.approx(0.0)
    assert trips[33] == pytest.approx(0.8)
    assert trips[31] == pytest.approx(-0.8)
    assert trips[0] == pytest.approx(-25.6)


def test_unknown_template_field_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill("{{nothing}}", {"run": "x"})

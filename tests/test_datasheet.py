"""Datasheet tables from a signoff run"""

from __future__ import annotations

from pathlib import Path

import pytest

from aberset.por import datasheet
from aberset.por.datasheet import DatasheetError, Point

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def test_least_typical_greatest_in_both_orders():
    figures = [Point("ss temp=0", 2.61), Point("tt temp=27", 2.55), Point("fs temp=85", 2.44)]
    for order in (figures, list(reversed(figures))):
        least, typical, greatest = datasheet.summary(order)
        print(least, typical, greatest)
        assert (least.where, typical.where, greatest.where) == ("fs temp=85", "tt temp=27", "ss temp=0")


def test_sigma_row_takes_tt_as_typical():
    figures = datasheet.points(CASES / "values.csv")["trip_sigma"]
    _, typical, greatest = datasheet.summary(figures)
    assert typical.value == pytest.approx(0.0245)
    assert greatest.where.startswith("tt")


def test_table_scales_units():
    row = datasheet.Row("i_peak", "Peak detection current", "A", None, 5e-6, True, False)
    text = datasheet.table(row, [Point("tt temp=27", 3.6e-6), Point("ff temp=85", 5.48e-6)])
    print(text)
    assert "at most 5" in text
    assert "5.48 (ff temp=85)" in text
    assert "stretch row" in text


def test_no_figures_for_a_row_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no figures for"):
        datasheet.write(datasheet.CONFIG, CASES / "values.csv", tmp_path / "rows.rst", "a test")


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.points(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("", "does not start with"),
    ("row,where,value\n", "does not start with"),
    ("row,where,value,unit,netlist\ntrip_rise,tt temp=27,2.5x,V,layout\n", "is not a number"),
    ("row,where,value,unit,netlist\ntrip_rise,tt temp=27,nan,V,layout\n", "not a finite number"),
    ("row,where,value,unit,netlist\ntrip_rise,tt temp=27\n", "has 2 fields"),
    ("row,where,value,unit,netlist\n", "holds no figures"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.points(path)

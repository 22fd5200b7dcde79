import os

import pytest

from handcheck import ROOT, HandCheckError
from signoff_results import read_values, spec_value

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def test_rows_are_read():
    values = read_values(case("signoff_values.csv"))
    assert values["buf_swing", "slow"] == (264.6884, "mV")
    assert values["buf_swing_mismatch", "typ sample 1"] == (280.39257014, "mV")


@pytest.mark.parametrize("corner, expected", [("typ", 2.6), ("slow", 1.9)])
def test_value_of_the_named_corner(corner, expected):
    assert spec_value("dff_toggle", corner, "GHz", case("signoff_values.csv")) == expected


@pytest.mark.parametrize("row, corner", [("buf_delay", "slow"), ("dff_swing", "typ")])
def test_missing_row_or_corner_fails(row, corner):
    with pytest.raises(HandCheckError, match="no "):
        spec_value(row, corner, "ps", case("signoff_values.csv"))


def test_other_unit_fails():
    with pytest.raises(HandCheckError, match="not GHz"):
        spec_value("buf_delay", "typ", "GHz", case("signoff_values.csv"))


@pytest.mark.parametrize("name", [
    "signoff_values_garbled.csv", "signoff_values_nan.csv", "signoff_values_twice.csv",
    "signoff_values_schematic.csv", "signoff_values_short.csv", "signoff_values_header.csv", "no_such_values.csv",
])
def test_bad_table_fails(name):
    with pytest.raises(HandCheckError):
        read_values(case(name))


def test_table_older_than_its_source_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text(open(case("signoff_values.csv")).read())
    source = tmp_path / "cml_buf_x1.spice"
    source.write_text("* newer\n")
    os.utime(table, (1000, 1000))
    os.utime(source, (1001, 1001))
    with pytest.raises(HandCheckError, match="older than"):
        spec_value("buf_swing", "typ", "mV", str(table), newer_than=[str(source)])
    os.utime(source, (999, 999))
    assert spec_value("buf_swing", "typ", "mV", str(table), newer_than=[str(source)]) == 279.8811


def test_missing_source_fails(tmp_path):
    with pytest.raises(HandCheckError):
        spec_value("buf_swing", "typ", "mV", case("signoff_values.csv"), newer_than=[str(tmp_path / "gone.spice")])

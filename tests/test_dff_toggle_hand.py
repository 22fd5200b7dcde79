import os
import shutil

import pytest

import extracted
import handcheck
import signoff_results
import togglecheck
from handcheck import TOLERANCE, HandCheckError, within
from togglecheck import rate_from_delay, transparent_delay

CASES = os.path.join(handcheck.ROOT, "tests", "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def toggle():
    return togglecheck.toggle_check()


# listed as handcheck:dff_toggle in signoff/pending
@pytest.mark.xfail(strict=True, reason="1 / (2 t_d) of the latch alone leaves out the edges of the clock from cml_clkbuf, "
                   "and reads 1.71 times the divide-by-2 rate at typ")
def test_divider_rate_matches_latch_delay(toggle):
    assert within(toggle["measured_ghz"], toggle["hand_ghz"]), togglecheck.summary(toggle)


# limits
@pytest.mark.parametrize("factor, inside", [
    (TOLERANCE[0] * 0.99, False), (TOLERANCE[0] * 1.01, True),
    (TOLERANCE[1] * 0.99, True), (TOLERANCE[1] * 1.01, False),
    (2.0, False), (0.5, False),
])
def test_ratio_bounds(factor, inside):
    measured = 3.1e9
    assert within(measured, factor * measured) is inside


def test_rate_is_half_the_inverse_delay():
    assert rate_from_delay(100e-12) == pytest.approx(5e9)


# slower edge
@pytest.mark.parametrize("rise, fall", [(62.0, 65.0), (65.0, 62.0)])
def test_slower_edge_is_taken(rise, fall):
    assert transparent_delay({"rise_ps": rise, "fall_ps": fall}) == pytest.approx(65e-12)


@pytest.mark.parametrize("rise, fall", [(-5.0, 65.0), (65.0, 0.0)])
def test_crossing_before_its_cause_fails(rise, fall):
    with pytest.raises(HandCheckError):
        transparent_delay({"rise_ps": rise, "fall_ps": fall})


# ngspice output replayed from a run of the delay deck, and signoff's table from a case
@pytest.fixture
def replay(monkeypatch, tmp_path):
    def use(delay="toggle_delay.txt", values="signoff_values.csv"):
        table = tmp_path / "values.csv"
        shutil.copy(os.path.join(CASES, values), table)
        monkeypatch.setattr(signoff_results, "VALUES", str(table))
        monkeypatch.setattr(extracted, "netlists", lambda cells: {})
        monkeypatch.setattr(handcheck, "simulate", lambda deck, files: read_case(delay))
    return use


def test_replayed_run_gives_its_figures(replay):
    replay()
    result = togglecheck.toggle_check()
    assert result["measured_ghz"] == pytest.approx(2.6)
    assert result["delay_ps"] == pytest.approx(max(result["rise_ps"], result["fall_ps"]))
    assert result["hand_ghz"] == pytest.approx(1e3 / (2 * result["delay_ps"]))


@pytest.mark.parametrize("case", [
    {"delay": "toggle_delay_missing.txt"},
    {"delay": "toggle_delay_garbled.txt"},
    {"values": "signoff_values_garbled.csv"},
    {"values": "signoff_values_schematic.csv"},
])
def test_bad_output_fails(replay, case):
    replay(**case)
    with pytest.raises(HandCheckError):
        togglecheck.toggle_check()


def test_rate_missing_from_signoff_fails(replay):
    replay(values="signoff_values_no_toggle.csv")
    with pytest.raises(HandCheckError, match="no dff_toggle at typ"):
        togglecheck.toggle_check()


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(extracted, "EXTRACTED", str(tmp_path))
    with pytest.raises(HandCheckError, match="no extracted netlist"):
        togglecheck.toggle_check()

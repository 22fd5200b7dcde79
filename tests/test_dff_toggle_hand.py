import os
import re

import pytest

import extracted
import handcheck
import togglecheck
from handcheck import TOLERANCE, HandCheckError, within
from togglecheck import (
    EDGES, SEARCH_GHZ, STEPS, bisect, divides, rate_from_delay, searched_rate, settled_level, transparent_delay,
)

CASES = os.path.join(handcheck.ROOT, "tests", "cases")
RESOLUTION = (SEARCH_GHZ[1] - SEARCH_GHZ[0]) / 2 ** STEPS


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def toggle():
    return togglecheck.toggle_check()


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


@pytest.mark.parametrize("rate, fails", [
    (SEARCH_GHZ[1] - 1.5 * RESOLUTION + 1e-3, True), (SEARCH_GHZ[1] - 1.5 * RESOLUTION - 1e-3, False),
    (SEARCH_GHZ[0] + RESOLUTION / 2 - 1e-3, True), (SEARCH_GHZ[0] + RESOLUTION / 2 + 1e-3, False),
])
def test_search_ends_are_no_measurement(rate, fails):
    if fails:
        with pytest.raises(HandCheckError):
            searched_rate(rate)
    else:
        assert searched_rate(rate) == pytest.approx(1e9 * rate)


@pytest.mark.parametrize("swing, fails", [(0.0, True), (-1.0, True), (1.0, False)])
def test_swing_must_be_positive(swing, fails):
    if fails:
        with pytest.raises(HandCheckError):
            settled_level({"swing_mv": swing})
    else:
        assert settled_level({"swing_mv": swing}) == pytest.approx(1e-3 / 3)


# slower edge
@pytest.mark.parametrize("rise, fall", [(62.0, 65.0), (65.0, 62.0)])
def test_slower_edge_is_taken(rise, fall):
    assert transparent_delay({"rise_ps": rise, "fall_ps": fall}) == pytest.approx(65e-12)


@pytest.mark.parametrize("rise, fall", [(-5.0, 65.0), (65.0, 0.0)])
def test_crossing_before_its_cause_fails(rise, fall):
    with pytest.raises(HandCheckError):
        transparent_delay({"rise_ps": rise, "fall_ps": fall})


# trials
def alternating(size):
    return [size * (-1) ** edge for edge in range(EDGES)]


@pytest.mark.parametrize("settled, passes", [(0.0999, True), (0.1001, False)])
def test_trial_needs_a_third_of_the_swing(settled, passes):
    assert divides(alternating(0.1), settled) is passes


@pytest.mark.parametrize("edge", [1, EDGES - 1])
def test_trial_needs_a_sign_change_at_every_edge(edge):
    samples = alternating(0.1)
    samples[edge] = -samples[edge]
    assert not divides(samples, 0.05)


def test_trial_with_a_short_sample_fails():
    samples = alternating(0.1)
    samples[3] = 0.01 * samples[3]
    assert not divides(samples, 0.05)


def test_trial_needs_every_edge():
    with pytest.raises(HandCheckError):
        divides(alternating(0.1)[:-1], 0.05)


def one_step_at_a_time(passes, low, high, steps):
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if passes(middle) else (low, middle)
    return low


@pytest.mark.parametrize("steps", [1, 7, 8])
@pytest.mark.parametrize("limit", [0.02, 2.75, 2.76, 3.9, 7.99])
def test_bisection_two_steps_at_a_time(steps, limit):
    trials = []

    def passes(frequencies):
        trials.append(len(frequencies))
        return [frequency <= limit for frequency in frequencies]

    assert bisect(passes, *SEARCH_GHZ, steps) == one_step_at_a_time(lambda frequency: frequency <= limit, *SEARCH_GHZ, steps)
    assert sum(1 if count == 1 else 2 for count in trials) == steps


# ngspice output, replayed from runs of the three decks, with trials passing up to 2.75 GHz
@pytest.fixture
def replay(monkeypatch):
    def use(delay="toggle_delay.txt", swing="toggle_swing.txt", passing="toggle_trial_passing.txt", failing="toggle_trial_failing.txt"):
        def simulate(deck, files):
            title = deck.splitlines()[0]
            if title.startswith("cml_latch transparent"):
                return read_case(delay)
            if title.startswith("cml_dff swing"):
                return read_case(swing)
            return read_case(passing if float(re.search(r"at (\S+) GHz", title).group(1)) <= 2.75 else failing)

        monkeypatch.setattr(extracted, "netlists", lambda cells: {})
        monkeypatch.setattr(handcheck, "simulate", simulate)
    return use


def test_replayed_run_gives_its_figures(replay):
    replay()
    result = togglecheck.toggle_check()
    assert result["measured_ghz"] == pytest.approx(2.75)
    assert result["delay_ps"] == pytest.approx(max(result["rise_ps"], result["fall_ps"]))
    assert result["hand_ghz"] == pytest.approx(1e3 / (2 * result["delay_ps"]))


@pytest.mark.parametrize("case", [
    {"delay": "toggle_delay_missing.txt"},
    {"delay": "toggle_delay_garbled.txt"},
    {"swing": "toggle_swing_missing.txt"},
    {"swing": "toggle_swing_garbled.txt"},
    {"passing": "toggle_trial_missing.txt"},
    {"failing": "toggle_trial_garbled.txt"},
])
def test_bad_output_fails(replay, case):
    replay(**case)
    with pytest.raises(HandCheckError):
        togglecheck.toggle_check()


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(extracted, "EXTRACTED", str(tmp_path))
    with pytest.raises(HandCheckError, match="no extracted netlist"):
        togglecheck.toggle_check()

import importlib.util
import os

import pytest

import handcheck

spec = importlib.util.spec_from_file_location("clock_drive", os.path.join(handcheck.ROOT, "studies", "clock_drive.py"))
clock_drive = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_drive)
StudyError = clock_drive.StudyError

STEP = (clock_drive.HIGH_GHZ - clock_drive.LOW_GHZ) / 2 ** clock_drive.STEPS


def below(limit):
    return lambda trial: trial <= limit


# bisection
def test_rate_is_found_within_one_step():
    rate, trials = clock_drive.bisect(below(2.5))
    assert 2.5 - STEP <= rate <= 2.5
    assert len(trials) == clock_drive.STEPS


def test_rate_under_the_first_trial_reads_zero():
    assert clock_drive.bisect(below(clock_drive.LOW_GHZ + STEP / 2))[0] == 0.0


def test_rate_past_the_bracket_reads_its_top_less_one_step():
    rate, _ = clock_drive.bisect(below(clock_drive.HIGH_GHZ + 1))
    assert rate == pytest.approx(clock_drive.HIGH_GHZ - STEP)


# least of the samples
@pytest.mark.parametrize("values, expected", [([281.0, 276.5, 290.2], (276.5, 2)), ([276.5, 281.0, 290.2], (276.5, 1))])
def test_least_sample_in_either_order(values, expected):
    assert clock_drive.least(values) == expected


@pytest.mark.parametrize("values", [[], [281.0, float("nan")]])
def test_least_of_nothing_or_nan_fails(values):
    with pytest.raises(StudyError):
        clock_drive.least(values)


# printed figures
OUTPUT = "swing_mv = 3.0561e+02\ndivides = 1.000000e+00\n"


def test_printed_figures_are_read():
    assert clock_drive.read_figures(OUTPUT, ["swing_mv", "divides"]) == {"swing_mv": 305.61, "divides": 1.0}


@pytest.mark.parametrize("output", [
    "divides = 1.000000e+00\n",
    "swing_mv = 3.05.61e+02\ndivides = 1\n",
    "swing_mv = nan\ndivides = 1\n",
])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(StudyError):
        clock_drive.read_figures(output, ["swing_mv", "divides"])


# trials over samples
@pytest.mark.parametrize("verdicts, expected", [
    ([(1, True), (2, False), (3, True)], [2]),
    ([(3, False), (1, True), (2, False)], [3, 2]),
    ([(None, True)], []),
])
def test_failing_seeds_in_either_order(verdicts, expected):
    assert clock_drive.failing_seeds(verdicts) == expected


def test_no_trials_fail():
    with pytest.raises(StudyError):
        clock_drive.failing_seeds([])


# flip-flops on one clock net
def test_the_tree_deck_holds_and_judges_every_flip_flop():
    deck = clock_drive.tree_deck(3, "slow", 1.5)
    assert deck.count(" cml_dff\n") == 3
    assert deck.count("let dividing = dividing + passes") == 3
    assert "Xflop3" not in deck
    assert ".param freq=1.5e+09" in deck


def test_the_buffer_levels_need_a_schematic_clock_buffer():
    with pytest.raises(StudyError):
        clock_drive.buffer_levels("a444", "slow")
    with pytest.raises(StudyError):
        clock_drive.buffer_levels("x_clock", "slow")

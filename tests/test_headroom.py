import math
import os

import pytest

import extracted
import handcheck
import headroom
from handcheck import HandCheckError
from headroom import (
    AGREEMENT, KINDS, LEVELS, SquareLaw, agrees, body_fit, least, margins, representative, saturation_fit, solve,
    triode_fit, worst_of,
)

CASES = os.path.join(handcheck.ROOT, "tests", "cases")

# hand levels more than 20 mV from the simulation, explained in Latch stack headroom, Differences over 20 mV
SQUARE_LAW_VDSAT = "the square law puts VDSAT at VGS - VT, where PSP's vdss lies near (VGS - VT)/n"
CLOCK_VDSAT = "the clock device's square-law VDSAT leaves out the slope factor n"
DIODE_FIT = "the pair size is fitted diode-connected, where DIBL gives it a lower threshold than at its own VDS"
BOTH_ENDS = "the hand sample level is high by the diode-connected fit while the hand low output is low"
MISSES = {
    ("transparent", "source"): DIODE_FIT,
    ("transparent", "vdsat_tail"): SQUARE_LAW_VDSAT,
    ("transparent", "vdsat_clock"): CLOCK_VDSAT,
    ("transparent", "clock_margin"): CLOCK_VDSAT,
    ("transparent", "data_margin"): BOTH_ENDS,
    ("transparent", "headroom"): CLOCK_VDSAT,
}
for kind in ("holding, D equal to Q", "holding, D opposite Q"):
    MISSES.update({
        (kind, "source"): DIODE_FIT,
        (kind, "vdsat_tail"): SQUARE_LAW_VDSAT,
        (kind, "vdsat_clock"): CLOCK_VDSAT,
        (kind, "clock_margin"): CLOCK_VDSAT,
        (kind, "headroom"): CLOCK_VDSAT,
    })
MISSES["holding, D equal to Q", "tail"] = DIODE_FIT
COMPARED = [
    pytest.param(kind, level, marks=pytest.mark.xfail(reason=MISSES[kind, level], strict=True)) if (kind, level) in MISSES else (kind, level)
    for kind in KINDS for level in LEVELS
]


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def point():
    return headroom.operating_point()


# extracted netlists at slow
@pytest.mark.parametrize("kind, level", COMPARED)
def test_hand_level_agrees(point, kind, level):
    misses = []
    for state in KINDS[kind]:
        simulated, hand = point["simulated"][state][level], point["hand"][state][level]
        if not agrees(simulated, hand):
            misses.append(f"state {state}: simulated {1e3 * simulated:.1f} mV, hand {1e3 * hand:.1f} mV")
    assert not misses, f"{level} over {1e3 * AGREEMENT:.0f} mV apart: " + "; ".join(misses)


@pytest.mark.parametrize("row, level", [("latch_tail_margin", "tail_margin"), ("latch_data_margin", "data_margin")])
def test_locked_margin_holds(point, row, level):
    state, margin = worst_of(point["simulated"], level)
    assert headroom.meets(row, 1e3 * margin), f"{row}: {1e3 * margin:.1f} mV in state {state}"


def test_locked_steer_holds(point):
    state, steer = worst_of(point["given"], "steer")
    assert headroom.meets("latch_steer", 100 * steer), f"latch_steer: {100 * steer:.1f}% in state {state}"


# limits
@pytest.mark.parametrize("difference, inside", [
    (AGREEMENT - 1e-4, True), (AGREEMENT + 1e-4, False), (-AGREEMENT + 1e-4, True), (-AGREEMENT - 1e-4, False),
])
def test_agreement_bound(difference, inside):
    assert agrees(0.4, 0.4 + difference) is inside


@pytest.mark.parametrize("row, value, inside", [
    ("latch_tail_margin", 50.1, True), ("latch_tail_margin", 49.9, False),
    ("latch_data_margin", 50.1, True), ("latch_data_margin", 49.9, False),
    ("latch_steer", 90.1, True), ("latch_steer", 89.9, False),
])
def test_locked_row_bounds(row, value, inside):
    assert headroom.meets(row, value) is inside


def test_unknown_row_fails():
    with pytest.raises(HandCheckError):
        headroom.meets("latch_nothing", 1.0)


# worst and least
@pytest.mark.parametrize("values, expected", [((0.2, 0.1), 0.1), ((0.1, 0.2), 0.1)])
def test_least_of_two(values, expected):
    assert least(values) == expected


def test_least_of_nothing_fails():
    with pytest.raises(HandCheckError):
        least([])


@pytest.mark.parametrize("first, second, expected", [(0.09, 0.095, 1), (0.095, 0.09, 2)])
def test_worst_state(first, second, expected):
    assert worst_of({1: {"tail_margin": first}, 2: {"tail_margin": second}}, "tail_margin") == (expected, min(first, second))


@pytest.mark.parametrize("first, fourth, expected", [(-0.159, -0.158, 1), (-0.158, -0.159, 4)])
def test_mirror_with_less_headroom_stands_for_its_kind(first, fourth, expected):
    point = {"simulated": {1: {"headroom": first}, 4: {"headroom": fourth}}}
    assert representative(point, "transparent") == expected


@pytest.mark.parametrize("vdsat_tail, vdsat_data, expected", [(0.30, 0.10, "tail_margin"), (0.20, 0.27, "data_margin"), (0.20, 0.10, "clock_margin")])
def test_headroom_is_the_least_margin(vdsat_tail, vdsat_data, expected):
    levels = margins({"high": 1.08, "low": 0.76, "source": 0.43, "tail": 0.36, "vdsat_tail": vdsat_tail, "vdsat_clock": 0.0, "vdsat_data": vdsat_data})
    assert levels["headroom"] == levels[expected]


# hand model
def test_square_law_is_continuous_at_saturation():
    model = SquareLaw(0.4, 3.5e-3, 0.2)
    overdrive = model.overdrive(0.7, 0.3)
    assert model.current(0.7, overdrive - 1e-9, 0.3) == pytest.approx(model.current(0.7, overdrive + 1e-9, 0.3))
    assert model.current(0.3, 0.5) == 0.0


def test_fits_recover_the_model():
    model = SquareLaw(0.39, 3.8e-3, 0.22)
    half, double = 30e-6, 120e-6
    gates = [model.threshold + math.sqrt(2 * current / model.beta) for current in (half, double)]
    assert saturation_fit((gates[0], half), (gates[1], double)) == pytest.approx((0.39, 3.8e-3))
    gate = model.threshold_at(0.54) + math.sqrt(2 * 60e-6 / model.beta)
    assert body_fit(model, gate, 60e-6, 0.54) == pytest.approx(0.22)
    load = SquareLaw(0.53, 0.62e-3)
    points = [(drain, load.current(0.98, drain)) for drain in (0.135, 0.27)]
    assert triode_fit(0.98, *points) == pytest.approx((0.53, 0.62e-3))


@pytest.mark.parametrize("first, second", [((0.5, 30e-6), (0.5, 120e-6)), ((0.6, 30e-6), (0.5, 120e-6))])
def test_flat_or_falling_points_fail(first, second):
    with pytest.raises(HandCheckError):
        saturation_fit(first, second)


def test_source_level_without_body_effect():
    model = SquareLaw(0.4, 3.5e-3)
    source = solve(lambda node: model.current(1.06 - node, 0.76 - node, node) - 60e-6, 0.0, 0.76, "source")
    assert source == pytest.approx(1.06 - 0.4 - math.sqrt(2 * 60e-6 / 3.5e-3))


def test_no_root_fails():
    with pytest.raises(HandCheckError):
        solve(lambda node: node + 1, 0.0, 1.0, "level")


# ngspice output, replayed from runs of both decks
@pytest.fixture
def replay(monkeypatch):
    def use(operating, devices):
        outputs = {"cml_latch stack": read_case(operating), "single devices": read_case(devices)}
        monkeypatch.setattr(extracted, "netlists", lambda cells: {})
        monkeypatch.setattr(handcheck, "simulate", lambda deck, files: next(text for title, text in outputs.items() if deck.startswith(title)))
    return use


def test_replayed_run_gives_its_levels(replay):
    replay("headroom_operating.txt", "headroom_devices.txt")
    point = headroom.operating_point()
    assert worst_of(point["simulated"], "tail_margin") == (4, pytest.approx(0.0676, abs=1e-4))
    assert point["simulated"][2]["source"] == pytest.approx(0.4204, abs=1e-4)
    assert point["names"][3]["data"] == "XM3"
    assert point["models"]["sample"].threshold == pytest.approx(0.3958, abs=1e-4)


@pytest.mark.parametrize("operating, devices", [
    ("headroom_operating_missing.txt", "headroom_devices.txt"),
    ("headroom_operating_garbled.txt", "headroom_devices.txt"),
    ("headroom_operating.txt", "headroom_devices_missing.txt"),
    ("headroom_operating.txt", "headroom_devices_garbled.txt"),
])
def test_bad_output_fails(replay, operating, devices):
    replay(operating, devices)
    with pytest.raises(HandCheckError):
        headroom.operating_point()


# extracted netlists
@pytest.fixture
def netlist_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(extracted, "EXTRACTED", str(tmp_path))
    return tmp_path


def test_missing_netlist_fails(netlist_folder):
    with pytest.raises(HandCheckError, match="no extracted netlist"):
        headroom.operating_point()


def schematic_text():
    with open(os.path.join(handcheck.ROOT, "cells", "cml_latch.spice")) as handle:
        return handle.read()


@pytest.mark.parametrize("change", [
    lambda text: text[: text.index(".ends")],
    lambda text: text.replace("Q Q_N VRFP", "Q_N Q VRFP", 1),
    lambda text: text.replace(" sample ", " sample_1 "),
    lambda text: text.replace("XM7 tail VRFN VSS VSS", "XM7 tail VRFN VSS", 1),
    lambda text: text.replace("XM1 ", "QM1 ", 1),
])
def test_garbled_netlist_fails(netlist_folder, change):
    (netlist_folder / "cml_latch.spice").write_text(change(schematic_text()))
    with pytest.raises(HandCheckError):
        extracted.netlists(["cml_latch"])


def test_schematic_copy_is_read(netlist_folder):
    (netlist_folder / "cml_latch.spice").write_text(schematic_text())
    assert ".subckt cml_latch" in extracted.netlists(["cml_latch"])["cml_latch.spice"]


def test_unknown_corner_fails():
    with pytest.raises(HandCheckError):
        extracted.header("fast")

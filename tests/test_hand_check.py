import os

import pytest

import handcheck
from handcheck import TOLERANCE, HandCheckError, device_subcircuit, load_devices, net_pieces, parse_subcircuit, read_figures, step_capacitance, verdict, wiring_on, within

CASES = os.path.join(handcheck.ROOT, "tests", "cases")
BENCH_NAMES = ["swing_mv", "delay_ps", "tail_ua", "toggle_ghz"]
UNITS = {"swing_mv": "mV", "delay_ps": "ps", "toggle_ghz": "GHz"}


def case(name):
    return os.path.join(CASES, name)


def read_case(name):
    with open(case(name)) as handle:
        return handle.read()


def subcircuit(name):
    return parse_subcircuit(read_case(name), "cml_buf_x1", name)


@pytest.fixture(scope="module")
def buffer():
    return handcheck.hand_check()


# The single-pole hand rate is 1.9 times the measured one, because the triode load's resistance
# rises over the falling edge. The miss is listed in signoff/pending as hand_check:buf_toggle,
# and strict marking fails the run once the comparison holds, so the row cannot go stale.
TOGGLE_MISS = pytest.mark.xfail(strict=True, reason="listed miss hand_check:buf_toggle in signoff/pending")


@pytest.mark.parametrize("figure", ["swing_mv", "delay_ps", pytest.param("toggle_ghz", marks=TOGGLE_MISS)])
def test_buffer_matches_hand(buffer, figure):
    measured = buffer["measured"][figure]
    hand = buffer["hand"][figure]
    parts = buffer["parts"]
    message = verdict(figure, measured, hand, UNITS[figure]) + (
        f"; I_B {parts['tail_ua']:.2f} uA, R_L {parts['load_ohm']:.0f} ohm with VRFP at {parts['vrfp_v']:.3f} V,"
        f" C_L {parts['load_ff']:.2f} fF (wiring {parts['wiring_ff']:.3f}, four inputs of {parts['fanout_ff']:.3f}, drain {parts['drain_ff']:.3f}),"
        f" tau {parts['tau_ps']:.1f} ps"
    )
    assert within(measured, hand), message


# tolerance bounds
@pytest.mark.parametrize("factor, inside", [
    (TOLERANCE[0] * 0.99, False),
    (TOLERANCE[0] * 1.01, True),
    (TOLERANCE[1] * 0.99, True),
    (TOLERANCE[1] * 1.01, False),
])
def test_tolerance_bounds(factor, inside):
    measured = 47.47
    assert within(measured, factor * measured) is inside


def test_nothing_measured_fails():
    assert not within(0.0, 1.0)


# extracted netlist
def test_wiring_on_y_is_summed():
    found = wiring_on(subcircuit("hand_netlist.spice"), "Y")
    assert sum(value for _, _, value in found) == pytest.approx(3.5e-16)


def test_pieces_of_y_are_joined_by_wire():
    assert net_pieces(subcircuit("hand_netlist_rc.spice"), "Y") == {"Y", "Y__t0", "Y__t1", "Y__t2"}


def test_wiring_on_every_piece_is_summed():
    found = wiring_on(subcircuit("hand_netlist_rc.spice"), "Y")
    assert sorted(name for name, _, _ in found) == ["Cw1", "Cw11", "Cw12", "Cw5", "Cw7", "Cw9"]
    assert sum(value for _, _, value in found) == pytest.approx(4.15e-16)


def test_unknown_net_fails():
    with pytest.raises(HandCheckError):
        net_pieces(subcircuit("hand_netlist_rc.spice"), "Z")


@pytest.mark.parametrize("name", [
    "hand_no_wiring_on_y.spice", "hand_bad_value.spice", "no_such_netlist.spice",
    "hand_rc_bad_resistor.spice", "hand_rc_short_device.spice", "hand_rc_no_ends.spice",
])
def test_bad_netlist_fails(name):
    with pytest.raises(HandCheckError):
        wiring_on(parse_subcircuit(handcheck.read_netlist(case(name)), "cml_buf_x1", name), "Y")


def test_missing_extracted_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(handcheck, "EXTRACTED", str(tmp_path))
    with pytest.raises(HandCheckError):
        handcheck.hand_check()


def test_load_is_found():
    loads = load_devices(subcircuit("hand_netlist.spice"))
    assert [load["name"] for load in loads] == ["X2"]
    assert list(loads[0]["nodes"].values()) == ["Y", "VRFP", "VDD", "VDD"]
    assert "l=0.13u" in loads[0]["parameters"]


def test_split_load_is_found_whole():
    assert [load["name"] for load in load_devices(subcircuit("hand_netlist_rc.spice"))] == ["X2", "X6"]


def test_missing_load_fails():
    with pytest.raises(HandCheckError):
        load_devices(subcircuit("hand_no_load.spice"))


def test_device_subcircuit_drops_wiring():
    text = device_subcircuit(read_case("hand_netlist.spice"), "cml_buf_x1", "cml_buf_x1_devices")
    lines = text.splitlines()
    assert lines[0].startswith(".subckt cml_buf_x1_devices A A_N Y Y_N")
    assert lines[-1] == ".ends cml_buf_x1_devices"
    assert sum(line.startswith("X") for line in lines) == 5
    assert not any(line.lower().startswith("cw") for line in lines)


def test_unknown_subcircuit_fails():
    with pytest.raises(HandCheckError):
        device_subcircuit(read_case("hand_netlist.spice"), "cml_bias", "cml_bias_devices")


# ngspice output
def test_figures_are_read():
    figures = read_figures(read_case("hand_bench.txt"), BENCH_NAMES)
    assert figures == {"swing_mv": 277.0623, "delay_ps": 47.471, "tail_ua": 65.13893, "toggle_ghz": 3.8125}


@pytest.mark.parametrize("name", ["hand_bench_missing.txt", "hand_bench_garbled.txt", "hand_bench_nan.txt"])
def test_bad_output_fails(name):
    with pytest.raises(HandCheckError):
        read_figures(read_case(name), BENCH_NAMES)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(HandCheckError):
        handcheck.run_deck("empty\n.end\n", ["swing_mv"], {})


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(HandCheckError):
        handcheck.run_deck("empty\n.end\n", ["swing_mv"], {})


# charge over a step
def step_figures(capacitance, swing, before, after):
    """What ngspice would print for a linear capacitor beside DC currents before and after the step."""
    step = handcheck.STEP_PS * 1e-12
    settle = handcheck.SETTLE_PS * 1e-12
    charge = capacitance * swing + (before + after) / 2 * step + after * settle
    return {"pin_charge": -charge, "pin_before": -before, "pin_after": -after}


def test_step_capacitance_removes_dc_current():
    figures = step_figures(2e-15, 0.3, 28e-6, -33e-6)
    assert step_capacitance(figures, "pin", 0.3) == pytest.approx(2e-15, rel=1e-9)


def test_negative_capacitance_fails():
    with pytest.raises(HandCheckError):
        step_capacitance(step_figures(-1e-16, 0.3, 0.0, 0.0), "pin", 0.3)

import os

import pytest

import handcheck
from handcheck import (
    TOLERANCE, WIRE_SHARE, HandCheckError, coupling, devices_on, load_devices, lumped, miller_weight, net_pieces,
    parse_subcircuit, read_figures, swapped, verdict, wire_resistance, wiring_on, within,
)

CASES = os.path.join(handcheck.ROOT, "tests", "cases")
BENCH_NAMES = ["tail_ua", "y_high", "y_low", "input_crossing"]
UNITS = {"swing_mv": "mV", "delay_ps": "ps", "toggle_ghz": "GHz", "input_ff": "fF"}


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


def describe(parts):
    return (
        f"; I_B {parts['tail_ua']:.2f} uA, R_L {parts['load_ohm']:.0f} ohm (load at the low level {parts['low_level_ohm']:.0f} ohm),"
        f" C_L {parts['load_ff']:.2f} fF: wiring {parts['wiring_ff']:.3f} ({parts['plain_wiring_ff']:.3f} unweighted),"
        f" junctions {parts['junction_ff']:.3f}, own gate-drain {parts['own_gate_drain_ff']:.3f}, own channel {parts['own_channel_ff']:.3f},"
        f" fanout wiring {parts['fanout_wiring_ff']:.3f}, fanout gate-drain {parts['fanout_gate_drain_ff']:.3f},"
        f" fanout gate-source and bulk {parts['fanout_gate_source_ff']:.3f}; tau {parts['tau_ps']:.1f} ps"
    )


@pytest.mark.parametrize("figure", ["swing_mv", "delay_ps", "toggle_ghz", "input_ff"])
def test_buffer_matches_hand(buffer, figure):
    measured = buffer["measured"][figure]
    hand = buffer["hand"][figure]
    assert within(measured, hand), verdict(figure, measured, hand, UNITS[figure]) + describe(buffer["parts"])


def test_output_wire_is_lumped(buffer):
    parts = buffer["parts"]
    assert lumped(parts["wire_ohm"], parts["load_ohm"]), f"wire of {parts['wire_ohm']:.1f} ohm against R_L of {parts['load_ohm']:.0f} ohm"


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


@pytest.mark.parametrize("factor, inside", [(WIRE_SHARE * 0.99, True), (WIRE_SHARE * 1.01, False)])
def test_wire_share_bounds(factor, inside):
    assert lumped(factor * 5400, 5400) is inside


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


def test_wire_resistance_follows_the_path():
    netlist = subcircuit("hand_netlist_rc.spice")
    assert wire_resistance(netlist, "Y") == pytest.approx(25.6)
    assert wire_resistance(subcircuit("hand_netlist.spice"), "Y") == 0


def test_unknown_net_fails():
    with pytest.raises(HandCheckError):
        net_pieces(subcircuit("hand_netlist_rc.spice"), "Z")


@pytest.mark.parametrize("name", [
    "hand_no_wiring_on_y.spice", "hand_bad_value.spice", "no_such_netlist.spice",
    "hand_rc_bad_resistor.spice", "hand_rc_short_device.spice", "hand_rc_no_ends.spice", "hand_rc_resistor_on_y.spice",
])
def test_bad_netlist_fails(name):
    with pytest.raises(HandCheckError):
        netlist = parse_subcircuit(handcheck.read_netlist(case(name)), "cml_buf_x1", name)
        wiring_on(netlist, "Y")
        devices_on(netlist, "Y")


def test_missing_extracted_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(handcheck, "EXTRACTED", str(tmp_path))
    with pytest.raises(HandCheckError):
        handcheck.hand_check()


def test_missing_signoff_table_fails(tmp_path, monkeypatch):
    import signoff_results

    monkeypatch.setattr(signoff_results, "VALUES", str(tmp_path / "values.csv"))
    with pytest.raises(HandCheckError, match="signoff run"):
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


def test_transistors_on_the_output():
    netlist = subcircuit("hand_netlist_rc.spice")
    assert [(device["name"], terminals) for device, terminals in devices_on(netlist, "Y")] == [("X2", ["d"]), ("X6", ["s"]), ("X4", ["d"])]
    assert [(device["name"], terminals) for device, terminals in devices_on(netlist, "A")] == [("X3", ["g"])]


def test_unknown_subcircuit_fails():
    with pytest.raises(HandCheckError):
        parse_subcircuit(read_case("hand_netlist.spice"), "cml_bias")


@pytest.mark.parametrize("model, drain, source, expected", [
    ("sg13_lv_nmos", 1.08, 0.35, False),
    ("sg13_lv_nmos", 0.35, 1.08, True),
    ("sg13_lv_pmos", 1.08, 1.2, False),
    ("sg13_lv_pmos", 1.2, 1.08, True),
])
def test_drain_follows_the_voltages(model, drain, source, expected):
    assert swapped({"model": model}, drain, source) is expected


# Miller weights
@pytest.mark.parametrize("levels, expected", [((0.3, 0.3), 1.0), ((0.9, 1.2), 2.0), ((1.2, 0.9), 0.0)])
def test_miller_weight(levels, expected):
    assert miller_weight(levels, (1.2, 0.9)) == pytest.approx(expected)


@pytest.mark.parametrize("swing, fails", [(0.99e-3, True), (1.01e-3, False)])
def test_reference_swing_bound(swing, fails):
    if fails:
        with pytest.raises(HandCheckError):
            miller_weight((0.3, 0.3), (1.2, 1.2 - swing))
    else:
        assert miller_weight((0.3, 0.3), (1.2, 1.2 - swing)) == pytest.approx(1.0)


# ngspice output
def test_figures_are_read():
    figures = read_figures(read_case("hand_bench.txt"), BENCH_NAMES)
    assert figures == {"tail_ua": 68.82583, "y_high": 1.19186, "y_low": 0.8131533, "input_crossing": 1.038228}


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


# measurements on ngspice output in the form that the decks print, with levels for the nets of hand_netlist_rc.spice
@pytest.fixture
def replay(monkeypatch):
    def use(name):
        monkeypatch.setattr(handcheck, "simulate", lambda deck, files: read_case(name))
    return use


def test_bench_levels_give_weights(replay):
    replay("hand_bench.txt")
    figures, weights = handcheck.measure_bench({}, subcircuit("hand_netlist_rc.spice"))
    assert figures["input_crossing"] == pytest.approx(1.038228)
    assert weights["xdut"]["Y_N__t0"] == pytest.approx(1.9706, abs=1e-4)
    assert weights["xdut"]["A_N__t0"] == pytest.approx(1.8949, abs=1e-4)
    assert weights["xdut"]["VDD__t0"] == pytest.approx(1.0)
    assert weights["xload1"]["VSS"] == 1.0


@pytest.mark.parametrize("name", ["hand_bench_no_level.txt", "hand_bench_no_swing.txt"])
def test_bad_bench_levels_fail(replay, name):
    replay(name)
    with pytest.raises(HandCheckError):
        handcheck.measure_bench({}, subcircuit("hand_netlist_rc.spice"))


def test_load_resistances(replay):
    replay("hand_load.txt")
    load, low_level = handcheck.measure_load({}, subcircuit("hand_netlist_rc.spice"), 68.82583e-6, 0.8131533)
    assert load == pytest.approx((1.2 - 0.7698156) / 68.82583e-6)
    assert low_level == pytest.approx(1 / (2 * 2.866672e-5))


@pytest.mark.parametrize("name", ["hand_load_above_supply.txt", "hand_load_missing.txt", "hand_load_negative.txt"])
def test_bad_load_output_fails(replay, name):
    replay(name)
    with pytest.raises(HandCheckError):
        handcheck.measure_load({}, subcircuit("hand_netlist_rc.spice"), 68.82583e-6, 0.8131533)


def test_capacitances_at_the_crossing(replay):
    replay("hand_operating.txt")
    capacitances = handcheck.measure_capacitances({}, subcircuit("hand_netlist_rc.spice"), 1.038228)
    assert capacitances["xdut"]["X2"]["swapped"] is False
    assert capacitances["xdut"]["X6"]["swapped"] is True
    assert capacitances["xload"]["X3"]["swapped"] is True
    assert capacitances["xdut"]["X4"]["cjd"] == pytest.approx(2.780239e-16)


@pytest.mark.parametrize("name", ["hand_operating_garbled.txt", "hand_operating_missing.txt"])
def test_bad_operating_output_fails(replay, name):
    replay(name)
    with pytest.raises(HandCheckError):
        handcheck.measure_capacitances({}, subcircuit("hand_netlist_rc.spice"), 1.038228)


def test_coupling_takes_the_physical_drain(replay):
    netlist = subcircuit("hand_netlist_rc.spice")
    replay("hand_bench.txt")
    _, weights = handcheck.measure_bench({}, netlist)
    replay("hand_operating.txt")
    capacitances = handcheck.measure_capacitances({}, netlist, 1.038228)
    own = coupling(netlist, "Y", capacitances["xdut"], weights["xdut"])
    fanout = coupling(netlist, "A", capacitances["xload"], weights["xload1"])
    # X6 has its extracted source on Y, so its drain junction is read
    assert own["junction"] == pytest.approx(1.932179e-16 + 1.932308e-16 + 2.780239e-16, rel=1e-4)
    # X3 has its extracted source on the fanout's Y_N, which swings against A
    assert fanout["gate_drain"] == pytest.approx((4.138813e-18 + 4.338888e-16) * weights["xload1"]["Y_N__t0"])
    assert fanout["gate_source"] == pytest.approx((2.181088e-16 + 4.526109e-16) * weights["xload1"]["tail__t0"] + 1.777387e-17 * weights["xload1"]["VSS__t0"])
    assert fanout["wiring"] == pytest.approx(1.7e-16 * weights["xload1"]["A_N__t0"] + 8e-17 * weights["xload1"]["Y_N__t0"] + 1.2e-16)

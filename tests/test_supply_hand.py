import pytest

import supplycheck
from handcheck import HandCheckError, parse_subcircuit, within

TOP = """.subckt top VRFN VSS
XM1 tail VRFN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=8
XR1 VSS VRFN VSS rppd w=0.5u l=8u
Xone VRFN VSS unit
.ends top
"""
UNIT = """.subckt unit VRFN VSS
XM1 tail VRFN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=4
XM2 out tail VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=2
.ends unit
"""


def schematic_of(texts):
    return lambda cell: parse_subcircuit(texts[cell], cell)


@pytest.fixture(scope="module")
def supplies():
    return supplycheck.supply_check()


@pytest.mark.parametrize("cell", list(supplycheck.SUPPLIES))
def test_supply_is_the_tails_times_the_unit_current(supplies, cell):
    figures = supplies[cell]
    assert within(figures["measured_ua"], figures["hand_ua"]), supplycheck.summary(supplies)


def test_units_count_through_subcircuits():
    assert supplycheck.units("top", schematic_of({"top": TOP, "unit": UNIT})) == pytest.approx(3.0)


def test_a_subcircuit_off_vrfn_fails():
    texts = {"top": TOP.replace("Xone VRFN VSS unit", "Xone other VSS unit"), "unit": UNIT}
    with pytest.raises(HandCheckError):
        supplycheck.units("top", schematic_of(texts))


@pytest.mark.parametrize("parameters", ["w=2x l=1u m=8", "l=1u m=8", "w=2u l=1u m=eight"])
def test_garbled_or_missing_size_fails(parameters):
    texts = {"top": TOP.replace("w=2u l=1u ng=1 m=8", parameters), "unit": UNIT}
    with pytest.raises(HandCheckError):
        supplycheck.units("top", schematic_of(texts))


@pytest.mark.parametrize("text, metres", [("1.2u", 1.2e-6), ("130n", 1.3e-7), ("2e-6", 2e-6)])
def test_lengths(text, metres):
    assert supplycheck.length(text) == pytest.approx(metres)

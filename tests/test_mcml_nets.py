import pytest

from mcml_nets import FINAL, NetlistError, faults, read


def test_routed_block_keeps_mcml_nets_to_their_ports():
    assert faults(read(FINAL)) == []


def test_clean_case_passes():
    assert faults(read("tests/cases/mcml_nets_clean.v")) == []


def test_one_more_load_is_found():
    found = faults(read("tests/cases/mcml_nets_extra_load.v"))
    assert found == ["converter0/A: net A0 also reaches probe0/A (sg13g2_buf_1)"]


def test_buffer_between_port_and_pin_is_found():
    found = faults(read("tests/cases/mcml_nets_buffered.v"))
    assert found == ["converter0/A: net net2 is not an input port", "converter0/A: net net2 also reaches input0/X (sg13g2_buf_1)"]


@pytest.mark.parametrize("case", ["mcml_nets_garbled.v", "mcml_nets_no_converter.v", "mcml_nets_missing.v"])
def test_bad_netlist_fails(case):
    with pytest.raises(NetlistError):
        faults(read(f"tests/cases/{case}"))

import pytest

from copies import CopyError, differences, read

BENCH = "benches/cml_buf_x1_mismatch.sp"
SCHEMATIC = "cells/cml_bias.spice"


def test_bench_copies_are_drawn_sizes():
    assert differences(read(SCHEMATIC), read(BENCH)) == []


def test_one_finger_more_is_found():
    bench = read(BENCH).replace("m=16 mm_ok=0", "m=17 mm_ok=0", 1)
    assert len(differences(read(SCHEMATIC), bench)) == 1


def test_other_model_is_found():
    bench = read(BENCH).replace("sg13_lv_pmos w=1u", "sg13_lv_nmos w=1u")
    assert len(differences(read(SCHEMATIC), bench)) == 1


@pytest.mark.parametrize("case", ["copies_missing.sp", "copies_garbled.sp", "copies_twice.sp"])
def test_bad_bench_fails(case):
    with pytest.raises(CopyError):
        differences(read(SCHEMATIC), read(f"tests/cases/{case}"))

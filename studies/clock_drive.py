#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
SPICEINIT = KIT / ".spiceinit"
CORNERS = {
    "typ": ("tt", 1.2, 25, "typ", "typ", "tt"),
    "slow": ("ss", 1.08, 125, "wcs", "wcs", "ss"),
}

# bisection of the divide-by-2 rate, in GHz: 7 steps resolve 5/128 GHz
LOW_GHZ = 1.0
HIGH_GHZ = 6.0
STEPS = 7

# stack devices: fingers of 1.2/0.13 um for the sample, hold and clock pairs, tail fingers of 2/1 um
BUILT = {"sample": 4, "hold": 4, "clock": 4, "tail": 4, "finger": 1.2,
         "load": (0.84, 0.26, 2), "drive": "data"}

# clock buffer inside the flip-flop: pair fingers (count a side, width in um) of length 0.13 um,
# PMOS loads (w, l, m) on VRFP
BUFFER = {"pair": 2, "finger": 0.6, "tail": 4, "load": (0.8, 0.26, 2)}


def candidate(**changes):
    sizes = dict(BUILT)
    sizes.update(changes)
    return sizes


CANDIDATES = {
    # (a) clock at data levels, from the cml_buf_x1 that drives CLK
    "a444": candidate(),
    "a333": candidate(sample=3, hold=3, clock=3),
    "a224": candidate(sample=2, hold=2, clock=4),
    "a334": candidate(sample=3, hold=3, clock=4),
    "a324": candidate(sample=3, hold=2, clock=4),
    "a222": candidate(sample=2, hold=2, clock=2),
    # (b) a clock buffer inside the flip-flop whose narrower loads give a larger clock swing
    "b444_x1": candidate(drive="buffer", buffer=dict(BUFFER)),
    "b224_x1": candidate(sample=2, hold=2, clock=4, drive="buffer", buffer=dict(BUFFER)),
    "b224_w6": candidate(sample=2, hold=2, clock=4, drive="buffer", buffer=dict(BUFFER, load=(0.6, 0.26, 2))),
    "b224_w5": candidate(sample=2, hold=2, clock=4, drive="buffer", buffer=dict(BUFFER, load=(0.5, 0.26, 2))),
    "b222_w6": candidate(sample=2, hold=2, clock=2, drive="buffer", buffer=dict(BUFFER, load=(0.6, 0.26, 2))),
    "b223_w6": candidate(sample=2, hold=2, clock=3, drive="buffer", buffer=dict(BUFFER, load=(0.6, 0.26, 2))),
    "b233_w6": candidate(sample=2, hold=3, clock=3, drive="buffer", buffer=dict(BUFFER, load=(0.6, 0.26, 2))),
    "b334_w6": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, load=(0.6, 0.26, 2))),
    "i444": candidate(drive="ideal"),
    "i222": candidate(sample=2, hold=2, clock=2, drive="ideal"),
    "i111": candidate(sample=1, hold=1, clock=1, drive="ideal"),
    "j444": candidate(drive="ideal_big"),
    "j224": candidate(sample=2, hold=2, clock=4, drive="ideal_big"),
    "j222": candidate(sample=2, hold=2, clock=2, drive="ideal_big"),
    "j111": candidate(sample=1, hold=1, clock=1, drive="ideal_big"),
    "b224_2x6": candidate(sample=2, hold=2, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, tail=8, load=(0.6, 0.26, 4))),
    "b224_2x7": candidate(sample=2, hold=2, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, tail=8, load=(0.7, 0.26, 4))),
    "b224_2x5": candidate(sample=2, hold=2, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, tail=8, load=(0.5, 0.26, 4))),
    "b334_2x6": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, tail=8, load=(0.6, 0.26, 4))),
    "b225_2x6": candidate(sample=2, hold=2, clock=5, drive="buffer", buffer=dict(BUFFER, pair=4, tail=8, load=(0.6, 0.26, 4))),
    "b223_2x6": candidate(sample=2, hold=2, clock=3, drive="buffer", buffer=dict(BUFFER, pair=4, tail=8, load=(0.6, 0.26, 4))),
    "j224_short": candidate(sample=2, hold=2, clock=4, drive="ideal_big", load=(0.42, 0.13, 2)),
    "c224": candidate(sample=2, hold=2, clock=4, drive="shift", tail=16),
    "c114": candidate(sample=1, hold=1, clock=4, drive="shift", tail=16),
    "c214": candidate(sample=2, hold=1, clock=4, drive="shift", tail=16),
    "b333_w6": candidate(sample=3, hold=3, clock=3, drive="buffer", buffer=dict(BUFFER, load=(0.6, 0.26, 2))),
    "b324_w6": candidate(sample=3, hold=2, clock=4, drive="buffer", buffer=dict(BUFFER, load=(0.6, 0.26, 2))),
    "b234_w6": candidate(sample=2, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, load=(0.6, 0.26, 2))),
    "b334_w7": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, load=(0.7, 0.26, 2))),
    "b334_w5": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, load=(0.5, 0.26, 2))),
    "b334_p1": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=1, load=(0.6, 0.26, 2))),
    "b334_p4": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, load=(0.6, 0.26, 2))),
    "b444_w6": candidate(drive="buffer", buffer=dict(BUFFER, load=(0.6, 0.26, 2))),
    "b334n_w6": candidate(sample=4, hold=4, clock=4, finger=0.9, drive="buffer", buffer=dict(BUFFER, load=(0.6, 0.26, 2))),
    "j334": candidate(sample=3, hold=3, clock=4, drive="ideal_big"),
    "e224_16": candidate(sample=2, hold=2, clock=4, drive="level", tail=16, buffer=dict(BUFFER)),
    "e224_32": candidate(sample=2, hold=2, clock=4, drive="level", tail=32, buffer=dict(BUFFER)),
    "e114_32": candidate(sample=1, hold=1, clock=4, drive="level", tail=32, buffer=dict(BUFFER)),
    "e214_32": candidate(sample=2, hold=1, clock=4, drive="level", tail=32, buffer=dict(BUFFER)),
    "e222_32": candidate(sample=2, hold=2, clock=2, drive="level", tail=32, buffer=dict(BUFFER)),
    "e224_32w": candidate(sample=2, hold=2, clock=4, drive="level", tail=32, buffer=dict(BUFFER, load=(1.2, 0.26, 2))),
    "c224_32": candidate(sample=2, hold=2, clock=4, drive="shift", tail=32),
    "c114_32": candidate(sample=1, hold=1, clock=4, drive="shift", tail=32),
    # the built flip-flop at commit d0fa6d3's successor, in parts extracted
    "x_latch": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, load=(0.6, 0.26, 2)), extracted=("latch",)),
    "x_clock": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, load=(0.6, 0.26, 2)), extracted=("clock",)),
    "x_both": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, load=(0.6, 0.26, 2)), extracted=("latch", "clock")),
    "x_dff": candidate(drive="data", extracted=("dff",)),
    "x_latch_w7": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, load=(0.7, 0.26, 2)), extracted=("latch",)),
    "x_latch_w65": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, load=(0.65, 0.26, 2)), extracted=("latch",)),
    "x_latch_w8": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, load=(0.8, 0.26, 2)), extracted=("latch",)),
    # the clock buffer's pair widened to lift its tail out of triode (design review G3)
    "x_latch_p4": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, load=(0.6, 0.26, 2)), extracted=("latch",)),
    "x_latch_p4f8": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, finger=0.8, load=(0.6, 0.26, 2)), extracted=("latch",)),
    "x_latch_p4f10": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, finger=1.0, load=(0.6, 0.26, 2)), extracted=("latch",)),
    "x_latch_p3f10": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=3, finger=1.0, load=(0.6, 0.26, 2)), extracted=("latch",)),
    "x_latch_p4f10_w7": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, finger=1.0, load=(0.7, 0.26, 2)), extracted=("latch",)),
    "x_latch_p4f10_w8": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, finger=1.0, load=(0.8, 0.26, 2)), extracted=("latch",)),
    "x_latch_p4f8_w7": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, finger=0.8, load=(0.7, 0.26, 2)), extracted=("latch",)),
    "x_latch_p4_w7": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, load=(0.7, 0.26, 2)), extracted=("latch",)),
    "x_latch_p3f8_w7": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=3, finger=0.8, load=(0.7, 0.26, 2)), extracted=("latch",)),
    "x_latch_p3f10_w7": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=3, finger=1.0, load=(0.7, 0.26, 2)), extracted=("latch",)),
    "x_latch_p4f10_w65": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, finger=1.0, load=(0.65, 0.26, 2)), extracted=("latch",)),
    "x_latch_p4f115_w7": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, finger=1.15, load=(0.7, 0.26, 2)), extracted=("latch",)),
    # the clock buffer as rebuilt, with four 1/0.13 um fingers a side in its pair
    "b334_p4f10": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, finger=1.0, load=(0.6, 0.26, 2))),
    "b334_p4f10_four": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, finger=1.0, load=(0.6, 0.26, 2)), neighbours=3),
    "b334_p4f8": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, finger=0.8, load=(0.6, 0.26, 2))),
    "b334_p3f10": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=3, finger=1.0, load=(0.6, 0.26, 2))),
    "b334_p4f10_w65": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, finger=1.0, load=(0.65, 0.26, 2))),
    "b334_p4f10_w8": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, finger=1.0, load=(0.8, 0.26, 2))),
    "b334_p4f10_w7": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, finger=1.0, load=(0.7, 0.26, 2))),
    "b334_p4f10_w7_four": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, pair=4, finger=1.0, load=(0.7, 0.26, 2)), neighbours=3),
    # four flip-flops on one clock net driven by one cml_buf_x1, as in div10
    "a444_four": candidate(neighbours=3),
    "b334_w6_four": candidate(sample=3, hold=3, clock=4, drive="buffer", buffer=dict(BUFFER, load=(0.6, 0.26, 2)), neighbours=3),
    "d_slave2": candidate(slave=dict(sample=8, hold=8, clock=8, tail=8, load=(0.84, 0.26, 4))),
    "d_slave2_levels": candidate(sample=8, hold=8, clock=8, tail=8, load=(0.84, 0.26, 4)),
    "d_both2": candidate(tail=8, load=(0.84, 0.26, 4)),
    "d_slave2_b6": candidate(drive="buffer", buffer=dict(BUFFER, load=(0.6, 0.26, 2)), sample=2, hold=2, clock=4, slave=dict(sample=4, hold=4, clock=8, tail=8, load=(0.84, 0.26, 4))),
    # (c) clock shifted down by VDD/4 by an ideal source, so that the clock pair saturates, on a
    # tail four times wider whose gate an ideal source sets for the unit current
    "c222": candidate(sample=2, hold=2, clock=2, drive="shift", tail=16),
    "c111": candidate(sample=1, hold=1, clock=1, drive="shift", tail=16),
    "c221": candidate(sample=2, hold=2, clock=1, drive="shift", tail=16),
}


def header(corner, seed=None):
    process, vdd, temp, res, cap, dio = CORNERS[corner]
    suffix = "_mismatch" if seed is not None else ""
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerRES.lib res_{res}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{suffix}",
        f".lib {MODELS}/cornerHBT.lib hbt_typ{suffix}",
        f".lib {MODELS}/cornerDIO.lib dio_{dio}",
        f".option seed={seed if seed is not None else 1}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {ROOT}/cells/cml_bias.spice",
        f".include {ROOT}/cells/cml_buf_x1.spice",
    ]
    return "\n".join(lines) + "\n"


def nmos(name, drain, gate, source, width, length, fingers):
    return f"{name} {drain} {gate} {source} VSS sg13_lv_nmos w={width}u l={length}u ng=1 m={fingers}"


def cells(c):
    """The latch cores and the clock buffer of candidate c."""
    text = ""
    for part in ("latch", "clock", "dff"):
        if part in c.get("extracted", ()):
            text += f".include {ROOT}/build/extracted/{EXTRACTED[part]}.spice\n"
    if "latch" in c.get("extracted", ()):
        text += ".subckt probe_latch D D_N CLK CLK_N Q Q_N VRFP TG VDD VSS\n"
        text += "Xcell D D_N CLK CLK_N Q Q_N VRFP TG VDD VSS cml_latch\n.ends probe_latch\n"
    else:
        text += latch_cell("probe_latch", c)
    if "clock" in c.get("extracted", ()):
        text += ".subckt probe_clock A A_N Y Y_N VRFP VRFN VDD VSS\n"
        text += "Xcell A A_N Y Y_N VRFP VRFN VDD VSS cml_clkbuf\n.ends probe_clock\n"
        return text
    if "slave" in c:
        text += latch_cell("probe_slave", dict(c, **c["slave"]))
    if c["drive"] == "level":
        text += clock_buffer("probe_level", c["buffer"], shifted=True)
    if c["drive"] == "buffer":
        text += clock_buffer("probe_clock", c["buffer"], shifted=False)
    return text


def clock_buffer(name, b, shifted):
    """A clock buffer of the pair and tail of cml_buf_x1; a shifted one hangs its loads under a
    PMOS of the load's size, which drops them by about VDD/4."""
    w, l, m = b["load"]
    top = "top" if shifted else "VDD"
    lines = [
        f".subckt {name} A A_N Y Y_N VRFP VRFN VDD VSS",
        nmos("XM1", "Y_N", "A", "tail", b["finger"], 0.13, b["pair"]),
        nmos("XM2", "Y", "A_N", "tail", b["finger"], 0.13, b["pair"]),
        nmos("XM3", "tail", "VRFN", "VSS", 2, 1, b["tail"]),
        f"XM4 Y_N VRFP {top} VDD sg13_lv_pmos w={w}u l={l}u ng=1 m={m}",
        f"XM5 Y VRFP {top} VDD sg13_lv_pmos w={w}u l={l}u ng=1 m={m}",
    ]
    if shifted:
        lines.append("XM6 top VRFP VDD VDD sg13_lv_pmos w=0.8u l=0.26u ng=1 m=2")
    return "\n".join(lines + [f".ends {name}"]) + "\n"


# extracted netlists of the built cells, from slicecount lvs
EXTRACTED = {"latch": "cml_latch", "clock": "cml_clkbuf", "dff": "cml_dff"}


def latch_cell(name, c):
    finger = c["finger"]
    load_w, load_l, load_m = c["load"]
    latch = [
        f".subckt {name} D D_N CLK CLK_N Q Q_N VRFP TG VDD VSS",
        nmos("XM1", "Q_N", "D", "sample", finger, 0.13, c["sample"]),
        nmos("XM2", "Q", "D_N", "sample", finger, 0.13, c["sample"]),
        nmos("XM3", "Q_N", "Q", "hold", finger, 0.13, c["hold"]),
        nmos("XM4", "Q", "Q_N", "hold", finger, 0.13, c["hold"]),
        nmos("XM5", "sample", "CLK", "tail", finger, 0.13, c["clock"]),
        nmos("XM6", "hold", "CLK_N", "tail", finger, 0.13, c["clock"]),
        nmos("XM7", "tail", "TG", "VSS", 2, 1, c["tail"]),
        f"XM8 Q_N VRFP VDD VDD sg13_lv_pmos w={load_w}u l={load_l}u ng=1 m={load_m}",
        f"XM9 Q VRFP VDD VDD sg13_lv_pmos w={load_w}u l={load_l}u ng=1 m={load_m}",
        f".ends {name}",
    ]
    return "\n".join(latch) + "\n"


def clock_drive(c, source, source_n, clk, clk_n):
    """Lines that take the ideal MCML levels on source and source_n to the clock pins."""
    lines = [f"Xclock {source} {source_n} clk_out clk_out_n vrfp vrfn vdd 0 cml_buf_x1"]
    if c["drive"] == "data":
        lines += [f"Rclock clk_out {clk} 1", f"Rclock_n clk_out_n {clk_n} 1"]
    elif c["drive"] == "buffer":
        lines += [f"Xbuffer clk_out clk_out_n {clk} {clk_n} vrfp vrfn vdd_clk 0 probe_clock"]
    elif c["drive"] == "level":
        lines += [f"Xbuffer clk_out clk_out_n {clk} {clk_n} vrfp vrfn vdd_clk 0 probe_level"]
    elif c["drive"] == "ideal":
        lines = [f"Rclock {source} {clk} 1", f"Rclock_n {source_n} {clk_n} 1"]
    elif c["drive"] == "ideal_big":
        lines = [f"Bbig {clk} 0 V = {{vdd}} - 2 * ({{vdd}} - v({source}))", f"Bbig_n {clk_n} 0 V = {{vdd}} - 2 * ({{vdd}} - v({source_n}))"]
    else:
        lines += [f"Bshift {clk} 0 V = v(clk_out) - {{vdd}}/4", f"Bshift_n {clk_n} 0 V = v(clk_out_n) - {{vdd}}/4"]
    return "\n".join(lines)


def tail_gate(c):
    """The latch tail's gate net, with a unit-current replica where the tail is not the unit's."""
    if c["drive"] not in ("shift", "level"):
        return "vrfn", ""
    # a diode of the latch's tail carrying the current of one unit tail on VRFN sets the gate
    return "tg", "\n".join([
        "Vunit vdd unit 0",
        "Xunit unit vrfn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=4",
        "Funit 0 tg Vunit 1",
        f"Xdiode tg tg 0 0 sg13_lv_nmos w=2u l=1u ng=1 m={c['tail']}",
    ])


LEVELS = """latch levels in six input states
{header}{cells}
Vdd vdd 0 {{vdd}}
Vdut vdd_dut 0 {{vdd}}
Vclk_supply vdd_clk 0 {{vdd}}
Vref vdd_ref 0 {{vdd}}
Vtail vss_dut 0 0
Xbias vrfp vrfn vdd 0 cml_bias
{tail}

Vclk clk_sel 0 pwl(0 1 2n 1 2.05n 0 6n 0 6.05n 1 8n 1 8.05n 0)
Vd d_sel 0 pwl(0 1 4n 1 4.05n 0 10n 0 10.05n 1)
Bclk clk_in 0 V = {{vdd}} - {{vdd}}/4 + {{vdd}}/4 * v(clk_sel)
Bclk_n clk_in_n 0 V = {{vdd}} - {{vdd}}/4 * v(clk_sel)
Bd d_in 0 V = {{vdd}} - {{vdd}}/4 + {{vdd}}/4 * v(d_sel)
Bd_n d_in_n 0 V = {{vdd}} - {{vdd}}/4 * v(d_sel)
{clock}
Xdata d_in d_in_n d d_n vrfp vrfn vdd 0 cml_buf_x1
Xdut d d_n clk clk_n q q_n vrfp {gate} vdd_dut vss_dut probe_latch
Xload1 q q_n out1 out1_n vrfp vrfn vdd_ref 0 cml_buf_x1
Xload2 q q_n out2 out2_n vrfp vrfn vdd 0 cml_buf_x1
Xload3 q q_n out3 out3_n vrfp vrfn vdd 0 cml_buf_x1
Xload4 q q_n out4 out4_n vrfp vrfn vdd 0 cml_buf_x1

Etail c_tail 0 xdut.tail 0 1
Esample c_sample 0 xdut.sample 0 1
Ehold c_hold 0 xdut.hold 0 1
Eq c_q 0 q 0 1
Eq_n c_q_n 0 q_n 0 1
Ed c_d 0 d 0 1
Ed_n c_d_n 0 d_n 0 1
Eclk c_clk 0 clk 0 1
Eclk_n c_clk_n 0 clk_n 0 1
Egate c_gate 0 {gate} 0 1
XC7 c_tail c_gate 0 0 sg13_lv_nmos w=2u l=1u ng=1 m={tail_m} mm_ok=0
Vc5 c5_d c_sample 0
XC5 c5_d c_clk c_tail 0 sg13_lv_nmos w={finger}u l=0.13u ng=1 m={clock_m} mm_ok=0
Vc6 c6_d c_hold 0
XC6 c6_d c_clk_n c_tail 0 sg13_lv_nmos w={finger}u l=0.13u ng=1 m={clock_m} mm_ok=0
XC1 c_q_n c_d c_sample 0 sg13_lv_nmos w={finger}u l=0.13u ng=1 m={sample_m} mm_ok=0
XC2 c_q c_d_n c_sample 0 sg13_lv_nmos w={finger}u l=0.13u ng=1 m={sample_m} mm_ok=0
XC3 c_q_n c_q c_hold 0 sg13_lv_nmos w={finger}u l=0.13u ng=1 m={hold_m} mm_ok=0
XC4 c_q c_q_n c_hold 0 sg13_lv_nmos w={finger}u l=0.13u ng=1 m={hold_m} mm_ok=0

.nodeset v(q)={{vdd}} v(q_n)={{vdd - vdd/4}}

.control
set num_threads=1
save all @n.xc7.nsg13_lv_nmos[vdss] @n.xc5.nsg13_lv_nmos[vdss] @n.xc6.nsg13_lv_nmos[vdss]
+ @n.xc1.nsg13_lv_nmos[vdss] @n.xc2.nsg13_lv_nmos[vdss] @n.xc3.nsg13_lv_nmos[vdss] @n.xc4.nsg13_lv_nmos[vdss]
tran 100p 12n 0 0.3n
let tail_m = v(xdut.tail) - @n.xc7.nsg13_lv_nmos[vdss]
let clk_m = v(xdut.sample) - v(xdut.tail) - @n.xc5.nsg13_lv_nmos[vdss]
let clk_n_m = v(xdut.hold) - v(xdut.tail) - @n.xc6.nsg13_lv_nmos[vdss]
let sample_m = v(q_n) - v(xdut.sample) - @n.xc1.nsg13_lv_nmos[vdss]
let sample_n_m = v(q) - v(xdut.sample) - @n.xc2.nsg13_lv_nmos[vdss]
let hold_m = v(q_n) - v(xdut.hold) - @n.xc3.nsg13_lv_nmos[vdss]
let hold_n_m = v(q) - v(xdut.hold) - @n.xc4.nsg13_lv_nmos[vdss]
let clk_share = i(vc5) / (i(vc5) + i(vc6))
let clk_n_share = i(vc6) / (i(vc5) + i(vc6))
meas tran q_1 find v(q) at=1.95n
meas tran q_n_1 find v(q_n) at=1.95n
meas tran q_3 find v(q) at=5.95n
meas tran q_n_3 find v(q_n) at=5.95n
meas tran q_4 find v(q) at=7.95n
meas tran q_n_4 find v(q_n) at=7.95n
meas tran q_6 find v(q) at=11.95n
meas tran q_n_6 find v(q_n) at=11.95n
meas tran clk_high find v(clk) at=1.95n
meas tran clk_low find v(clk) at=3.95n
let open_q = q_1 - q_4
let open_q_n = q_n_4 - q_n_1
let held_q = q_3 - q_6
let held_q_n = q_n_6 - q_n_3
let open_swing = open_q lt open_q_n ? open_q : open_q_n
let held_swing = held_q lt held_q_n ? held_q : held_q_n
let swing_mv = 1000 * (open_swing lt held_swing ? open_swing : held_swing)
let clock_swing_mv = 1000 * (clk_high - clk_low)
meas tran tail_1 find tail_m at=1.95n
meas tran tail_2 find tail_m at=3.95n
meas tran tail_3 find tail_m at=5.95n
meas tran tail_4 find tail_m at=7.95n
meas tran tail_5 find tail_m at=9.95n
meas tran tail_6 find tail_m at=11.95n
meas tran data_1 find sample_m at=1.95n
meas tran data_2 find hold_m at=3.95n
meas tran data_3 find hold_m at=5.95n
meas tran data_4 find sample_n_m at=7.95n
meas tran data_5 find hold_n_m at=9.95n
meas tran data_6 find hold_n_m at=11.95n
meas tran steer_1 find clk_share at=1.95n
meas tran steer_2 find clk_n_share at=3.95n
meas tran steer_3 find clk_n_share at=5.95n
meas tran steer_4 find clk_share at=7.95n
meas tran steer_5 find clk_n_share at=9.95n
meas tran steer_6 find clk_n_share at=11.95n
meas tran latch_supply avg i(vdut) from=1n to=12n
meas tran clock_supply avg i(vclk_supply) from=1n to=12n
meas tran unit_supply avg i(vref) from=1n to=12n
let tail_margin_mv = 1000 * min(min(min(tail_1, tail_2), min(tail_3, tail_4)), min(tail_5, tail_6))
let data_margin_mv = 1000 * min(min(min(data_1, data_2), min(data_3, data_4)), min(data_5, data_6))
let steer_pct = 100 * min(min(min(steer_1, steer_2), min(steer_3, steer_4)), min(steer_5, steer_6))
let latch_units = latch_supply / unit_supply
let clock_units = clock_supply / unit_supply
let unit_ua = -1e6 * unit_supply
print swing_mv clock_swing_mv tail_margin_mv data_margin_mv steer_pct latch_units clock_units unit_ua
.endc
.end
"""

DIVIDER = """divide-by-2 trial at one clock rate
{header}{cells}
.param freq={freq}
Vdd vdd 0 {{vdd}}
Vclk_supply vdd_clk 0 {{vdd}}
Xbias vrfp vrfn vdd 0 cml_bias
{tail}
Vdiv div_in 0 pulse({{vdd - vdd/4}} {{vdd}} 0.1n 15p 15p {{0.5/freq - 15p}} {{1/freq}})
Vdiv_n div_in_n 0 pulse({{vdd}} {{vdd - vdd/4}} 0.1n 15p 15p {{0.5/freq - 15p}} {{1/freq}})
{clock}
{flop}
Xload1 q q_n out1 out1_n vrfp vrfn vdd 0 cml_buf_x1
Xload2 q q_n out2 out2_n vrfp vrfn vdd 0 cml_buf_x1
Xload3 q q_n out3 out3_n vrfp vrfn vdd 0 cml_buf_x1
Xload4 q q_n out4 out4_n vrfp vrfn vdd 0 cml_buf_x1
.ic v(q)={{vdd}} v(q_n)={{vdd - vdd/4}}
.nodeset v({m})={{vdd - vdd/4}} v({m}_n)={{vdd}}

.control
set num_threads=1
tran 1p {stop} 0 {step}
let divides = 1
let dividing = 0
{check}print divides
.endc
.end
"""


# flip-flops on the clock of one cml_buf_x1, each a divider with four cml_buf_x1 loads
TREE = """divide-by-2 trial of {count} flip-flops on one clock net
{header}.include {root}/build/extracted/cml_dff.spice
.param freq={freq}
Vdd vdd 0 {{vdd}}
Xbias vrfp vrfn vdd 0 cml_bias
Vdiv div_in 0 pulse({{vdd - vdd/4}} {{vdd}} 0.1n 15p 15p {{0.5/freq - 15p}} {{1/freq}})
Vdiv_n div_in_n 0 pulse({{vdd}} {{vdd - vdd/4}} 0.1n 15p 15p {{0.5/freq - 15p}} {{1/freq}})
Xclock div_in div_in_n clk clk_n vrfp vrfn vdd 0 cml_buf_x1
{flops}
.control
set num_threads=1
tran 1p {stop} 0 {step}
let divides = 1
let dividing = 0
{checks}
print divides dividing
.endc
.end
"""

TREE_FLOP = """Xflop{k} q{k}_n q{k} clk clk_n q{k} q{k}_n vrfp vrfn vdd 0 cml_dff
Xload{k}a q{k} q{k}_n out{k}a out{k}a_n vrfp vrfn vdd 0 cml_buf_x1
Xload{k}b q{k} q{k}_n out{k}b out{k}b_n vrfp vrfn vdd 0 cml_buf_x1
Xload{k}c q{k} q{k}_n out{k}c out{k}c_n vrfp vrfn vdd 0 cml_buf_x1
Xload{k}d q{k} q{k}_n out{k}d out{k}d_n vrfp vrfn vdd 0 cml_buf_x1
.ic v(q{k})={{vdd}} v(q{k}_n)={{vdd - vdd/4}}
.nodeset v(xflop{k}.m)={{vdd - vdd/4}} v(xflop{k}.m_n)={{vdd}}
"""

# the divider's trial of one flip-flop: Q - Q_N changes sign between each two of eight rising clock
# edges after the fourth and stands at least a third of its DC swing from zero before each
CHECK = """let difference = v(q{k}) - v(q{k}_n)
let passes = 1
let sample_at = {first}
meas tran previous find difference at=$&sample_at
meas tran settled find difference at=0.09n
let settled = abs(settled) / 3
if abs(previous) lt settled
  let passes = 0
end
repeat 7
  let sample_at = sample_at + {period}
  meas tran next find difference at=$&sample_at
  if previous * next ge 0
    let passes = 0
  end
  if abs(next) lt settled
    let passes = 0
  end
  let previous = next
end
let dividing = dividing + passes
let divides = divides * passes
"""


def tree_deck(count, corner, ghz, seed=None):
    hz = ghz * 1e9
    timing = dict(first=f"{0.1e-9 + 4.95 / hz:.6g}", period=f"{1 / hz:.6g}")
    return TREE.format(
        count=count, header=header(corner, seed), root=ROOT, freq=f"{hz:.6g}",
        stop=f"{0.1e-9 + 12 / hz:.6g}", step=f"{1 / hz / 25:.6g}",
        flops="".join(TREE_FLOP.format(k=k) for k in range(count)),
        checks="".join(CHECK.format(k=k, **timing) for k in range(count)),
    )


def tree(count, corner, ghz, seed=None):
    """How many of count extracted flip-flops on one cml_buf_x1's clock divide at ghz."""
    folder = ROOT / "build/study/clock_drive/tree" / f"{count}_{corner}_{ghz:g}_{seed or 'nominal'}"
    if folder.exists():
        shutil.rmtree(folder)
    figures = run(tree_deck(count, corner, ghz, seed), folder, ["divides", "dividing"])
    return int(figures["dividing"])


# the clock buffer alone at rest, driven by a cml_buf_x1 and loaded by the clock pairs of one
# flip-flop, as in benches/cml_clkbuf.sp
BUFFER_LEVELS = """clock buffer levels and tail margin at rest
{header}{cells}
Vdd vdd 0 {{vdd}}
Vdut vdd_dut 0 {{vdd}}
Xbias vrfp vrfn vdd 0 cml_bias
Vsel sel 0 0
Bin in 0 V = {{vdd}} - {{vdd}}/4 + {{vdd}}/4 * v(sel)
Bin_n in_n 0 V = {{vdd}} - {{vdd}}/4 * v(sel)
Xdriver in in_n a a_n vrfp vrfn vdd 0 cml_buf_x1
Xdut a a_n clk clk_n vrfp vrfn vdd_dut 0 probe_clock
Vd d 0 {{vdd}}
Vd_n d_n 0 {{vdd - vdd/4}}
Xmaster d d_n clk_n clk m m_n vrfp vrfn vdd 0 probe_latch
Xslave m m_n clk clk_n q q_n vrfp vrfn vdd 0 probe_latch
Etail c_tail 0 xdut.tail 0 1
Evrfn c_vrfn 0 vrfn 0 1
XC3 c_tail c_vrfn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m={buffer_tail} mm_ok=0

.control
set num_threads=1
save all @n.xc3.nsg13_lv_nmos[vdss]
dc Vsel 0 1 1
let tail_m = v(xdut.tail) - @n.xc3.nsg13_lv_nmos[vdss]
let buffer_tail_margin_mv = 1000 * vecmin(tail_m)
let swing_clk = v(clk)[1] - v(clk)[0]
let swing_clk_n = v(clk_n)[0] - v(clk_n)[1]
let buffer_swing_mv = 1000 * (swing_clk lt swing_clk_n ? swing_clk : swing_clk_n)
let buffer_low_mv = 1000 * v(clk)[0]
print buffer_tail_margin_mv buffer_swing_mv buffer_low_mv
.endc
.end
"""

BUFFER_FIGURES = ("buffer_tail_margin_mv", "buffer_swing_mv", "buffer_low_mv")


def buffer_levels(name, corner):
    """The clock buffer's tail margin and swing at rest, for a candidate with a schematic buffer."""
    c = CANDIDATES[name]
    if c["drive"] != "buffer" or "clock" in c.get("extracted", ()):
        raise StudyError(f"{name} has no schematic clock buffer")
    folder = ROOT / "build/study/clock_drive" / name / corner / "buffer"
    if folder.exists():
        shutil.rmtree(folder)
    figures = run(fill(BUFFER_LEVELS, c, corner, buffer_tail=c["buffer"]["tail"]), folder, BUFFER_FIGURES)
    return {"candidate": name, "corner": corner, **{k: round(v, 2) for k, v in figures.items()}}


class StudyError(Exception):
    pass


def run(deck, folder, names):
    """Runs one deck in its own folder and returns the figures it must print."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=900)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited with {done.returncode}")
    try:
        return read_figures(output, names)
    except StudyError as error:
        raise StudyError(f"{folder}: {error}") from None


def read_figures(output, names):
    """Each named figure as the last value printed under it; a missing or unreadable one fails."""
    printed = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", output, re.M))
    figures = {}
    for name in names:
        if name not in printed:
            raise StudyError(f"no figure {name}")
        try:
            value = float(printed[name])
        except ValueError:
            raise StudyError(f"{name} reads {printed[name]!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{name} reads {printed[name]!r}")
        figures[name] = value
    return figures


def bisect(passes, low=LOW_GHZ, high=HIGH_GHZ, steps=STEPS):
    """Highest passing rate by bisection, 0 where no trial passes, with every trial."""
    passed, trials = 0, []
    for _ in range(steps):
        trial = (low + high) / 2
        verdict = passes(trial)
        trials.append((round(trial, 4), int(verdict)))
        if verdict:
            low, passed = trial, passed + 1
        else:
            high = trial
    return (low if passed else 0.0), trials


def least(values):
    """The least value and its place, counted from 1."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise StudyError(f"no least of {values}")
    place = min(range(len(values)), key=lambda i: values[i])
    return values[place], place + 1


def fill(template, c, corner, seed=None, **extra):
    gate, tail = tail_gate(c)
    source, source_n = ("clk_in", "clk_in_n") if template is LEVELS else ("div_in", "div_in_n")
    return template.format(
        header=header(corner, seed), cells=cells(c), tail=tail, gate=gate,
        clock=clock_drive(c, source, source_n, "clk", "clk_n"),
        flop=flop(c), m="xflop.m" if "dff" in c.get("extracted", ()) else "m",
        finger=c["finger"], tail_m=c["tail"], clock_m=c["clock"], sample_m=c["sample"], hold_m=c["hold"],
        **extra,
    )


def flop(c):
    if "dff" in c.get("extracted", ()):
        lines = ["Xflop q_n q clk_out clk_out_n q q_n vrfp vrfn vdd 0 cml_dff"]
        # more flip-flops on the same clock net, their data held still
        lines += [f"Xflop{other} vdd still clk_out clk_out_n q{other} q{other}_n vrfp vrfn vdd 0 cml_dff"
                  for other in range(c.get("neighbours", 0))]
        if c.get("neighbours"):
            lines.append("Vstill still 0 {vdd - vdd/4}")
        return "\n".join(lines)
    slave = "probe_slave" if "slave" in c else "probe_latch"
    gate = tail_gate(c)[0]
    lines = [
        f"Xmaster q_n q clk_n clk m m_n vrfp {gate} vdd 0 probe_latch",
        f"Xslave m m_n clk clk_n q q_n vrfp {gate} vdd 0 {slave}",
    ]
    # more flip-flops on the same clock, as in a counter, their data held still
    for other in range(c.get("neighbours", 0)):
        clock, clock_n = ("clk", "clk_n")
        if c["drive"] == "buffer":
            lines.append(f"Xbuffer{other} clk_out clk_out_n own{other} own{other}_n vrfp vrfn vdd_clk 0 probe_clock")
            clock, clock_n = f"own{other}", f"own{other}_n"
        lines += [
            f"Xmaster{other} vdd still {clock_n} {clock} m{other} m{other}_n vrfp {gate} vdd 0 probe_latch",
            f"Xslave{other} m{other} m{other}_n {clock} {clock_n} q{other} q{other}_n vrfp {gate} vdd 0 {slave}",
        ]
    if c.get("neighbours"):
        lines.append("Vstill still 0 {vdd - vdd/4}")
    return "\n".join(lines)


LEVEL_FIGURES = ("swing_mv", "clock_swing_mv", "tail_margin_mv", "data_margin_mv", "steer_pct", "unit_ua",
                 "latch_units", "clock_units")


def divides(c, corner, folder, ghz, seed=None):
    hz = ghz * 1e9
    check = CHECK.format(k="", first=f"{0.1e-9 + 4.95 / hz:.6g}", period=f"{1 / hz:.6g}")
    deck = fill(DIVIDER, c, corner, seed=seed, freq=f"{hz:.6g}", stop=f"{0.1e-9 + 12 / hz:.6g}",
                step=f"{1 / hz / 25:.6g}", check=check)
    return run(deck, folder, ["divides"])["divides"] > 0


def divide_rate(c, corner, folder):
    count = iter(range(STEPS))
    return bisect(lambda trial: divides(c, corner, folder / f"divide_{next(count)}", trial))


def failing_seeds(verdicts):
    """The seeds whose trial failed, from (seed, verdict) pairs; no verdict at all fails."""
    verdicts = list(verdicts)
    if not verdicts:
        raise StudyError("no trials")
    return [seed for seed, verdict in verdicts if not verdict]


def divides_at(name, corner, ghz, seed):
    """One trial of candidate name at ghz, nominal where seed is None."""
    c = CANDIDATES[name]
    folder = ROOT / "build/study/clock_drive" / name / corner / f"at_{ghz:g}_{seed or 'nominal'}"
    if folder.exists():
        shutil.rmtree(folder)
    return divides(c, corner, folder, ghz, seed)


def probe(name, corner, samples):
    c = CANDIDATES[name]
    folder = ROOT / "build/study/clock_drive" / name / corner
    if folder.exists():
        shutil.rmtree(folder)
    rate, trials = divide_rate(c, corner, folder)
    result = {"candidate": name, "corner": corner, "divide_ghz": round(rate, 3)}
    # the level deck probes the schematic latch's inner nodes, which extracted cells name otherwise
    if not c.get("extracted"):
        levels = run(fill(LEVELS, c, corner), folder / "levels", LEVEL_FIGURES)
        for key in LEVEL_FIGURES[:6]:
            result[key] = round(levels[key], 2)
        clock = levels["clock_units"] if c["drive"] == "buffer" else 0
        result["dff_units"] = round(2 * levels["latch_units"] + clock, 3)
    if samples:
        swings = [run(fill(LEVELS, c, corner, seed=seed), folder / f"sample_{seed}", ["swing_mv"])["swing_mv"]
                  for seed in range(1, samples + 1)]
        value, seed = least(swings)
        result["mismatch_least_mv"] = round(value, 2)
        result["mismatch_seed"] = seed
    result["trials"] = trials
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("candidates", nargs="*")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--at", type=float, help="one divide-by-2 trial at this rate in GHz, per sample")
    parser.add_argument("--buffer", action="store_true", help="the clock buffer's tail margin and swing at rest")
    parser.add_argument("--tree", action="store_true",
                        help="the candidates are counts of extracted flip-flops on one cml_buf_x1's clock")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--list", action="store_true")
    args = parser.parse_args()
    if args.list:
        for name, c in CANDIDATES.items():
            print(name, c)
        return 0
    unknown = [] if args.tree else [n for n in args.candidates if n not in CANDIDATES]
    if unknown or not args.candidates:
        parser.error(f"unknown candidates {unknown}" if unknown else "name a candidate")
    corners = args.corner or ["slow"]
    if args.buffer:
        jobs = [(n, c) for n in args.candidates for c in corners]
        with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
            for result in pool.map(buffer_levels, *zip(*jobs)):
                print(" ".join(f"{k}={v}" for k, v in result.items()), flush=True)
        return 0
    if args.tree:
        if not args.at:
            parser.error("--tree needs --at")
        counts = [int(n) for n in args.candidates]
        seeds = list(range(1, args.samples + 1)) if args.samples else [None]
        jobs = [(n, c, args.at, s) for n in counts for c in corners for s in seeds]
        with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
            for (count, corner, ghz, seed), dividing in zip(jobs, pool.map(tree, *zip(*jobs))):
                print(f"flip-flops={count} corner={corner} at_ghz={ghz} seed={seed or 'nominal'} dividing={dividing}",
                      flush=True)
        return 0
    if args.at:
        seeds = list(range(1, args.samples + 1)) if args.samples else [None]
        jobs = [(n, c, args.at, s) for n in args.candidates for c in corners for s in seeds]
        with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
            verdicts = list(pool.map(divides_at, *zip(*jobs)))
        for name in args.candidates:
            for corner in corners:
                mine = [(job[3], v) for job, v in zip(jobs, verdicts) if job[:2] == (name, corner)]
                failed = failing_seeds(mine)
                print(f"candidate={name} corner={corner} at_ghz={args.at} trials={len(mine)} "
                      f"divide={len(mine) - len(failed)} failed={failed}", flush=True)
        return 0
    jobs = [(n, c) for n in args.candidates for c in corners]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        for result in pool.map(probe, *zip(*jobs), [args.samples] * len(jobs)):
            print(" ".join(f"{k}={v}" for k, v in result.items()), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import sys

import extracted
import signoff_results
from handcheck import TOLERANCE, HandCheckError, run_deck, within

CORNER = "typ"
CELLS = ("cml_bias", "cml_buf_x1", "cml_clkbuf", "cml_latch")

DELAY = """cml_latch transparent delay with CLK held high, loaded as in cml_dff
{header}.include cml_bias.spice
.include cml_buf_x1.spice
.include cml_clkbuf.spice
.include cml_latch.spice
.param freq=500meg edge=20p

Vdd vdd 0 {{vdd}}
Xbias vrfp vrfn vdd 0 cml_bias

* clock levels from the flip-flop's clock buffer, its input held at 1
Vclk_in clk_in 0 {{vdd}}
Vclk_in_n clk_in_n 0 {{vdd - vdd/4}}
Xclock clk_in clk_in_n clk clk_n vrfp vrfn vdd 0 cml_clkbuf
Vin in 0 pulse({{vdd - vdd/4}} {{vdd}} 0.5n {{edge}} {{edge}} {{0.5/freq - edge}} {{1/freq}})
Vin_n in_n 0 pulse({{vdd}} {{vdd - vdd/4}} 0.5n {{edge}} {{edge}} {{0.5/freq - edge}} {{1/freq}})
Xdata in in_n d d_n vrfp vrfn vdd 0 cml_buf_x1
Xdut d d_n clk clk_n q q_n vrfp vrfn vdd 0 cml_latch

* four buffer inputs and the data input of the other latch, which holds while this one is open
Xload1 q q_n out1 out1_n vrfp vrfn vdd 0 cml_buf_x1
Xload2 q q_n out2 out2_n vrfp vrfn vdd 0 cml_buf_x1
Xload3 q q_n out3 out3_n vrfp vrfn vdd 0 cml_buf_x1
Xload4 q q_n out4 out4_n vrfp vrfn vdd 0 cml_buf_x1
Xnext q q_n clk_n clk next next_n vrfp vrfn vdd 0 cml_latch

* the holding latch would otherwise start metastable
.ic v(next)={vdd} v(next_n)={low}

.control
set num_threads=1
tran 1p 2.2n 0 5p
meas tran in_rise when v(d)=v(d_n) cross=1
meas tran out_rise when v(q)=v(q_n) cross=1
meas tran in_fall when v(d)=v(d_n) cross=2
meas tran out_fall when v(q)=v(q_n) cross=2
let rise_ps = 1e12 * (out_rise - in_rise)
let fall_ps = 1e12 * (out_fall - in_fall)
print rise_ps fall_ps
.endc

.end
"""


def transparent_delay(figures):
    """The slower edge's delay, in seconds."""
    delays = [figures["rise_ps"], figures["fall_ps"]]
    if not all(delay > 0 for delay in delays):
        raise HandCheckError(f"latch delays of {delays[0]} and {delays[1]} ps")
    return 1e-12 * max(delays)


def rate_from_delay(delay):
    """Highest clock frequency of the divider by hand, at which each latch passes the edge within half a period."""
    return 1 / (2 * delay)


def measured_rate():
    """The divide-by-2 rate of cml_dff at typ from signoff's last run, in hertz."""
    rate = signoff_results.bench_figure("dff_toggle", CORNER, "GHz", ("cml_bias", "cml_buf_x1", "cml_clkbuf", "cml_latch", "cml_dff"), "cml_dff")
    if not rate > 0:
        raise HandCheckError(f"signoff gives cml_dff a divide-by-2 rate of {rate} GHz")
    return 1e9 * rate


def toggle_check():
    """Latch delay at typ on the extracted netlists, and the divider's rate from signoff's run."""
    files = extracted.netlists(CELLS)
    vdd = extracted.corner(CORNER)["vdd"]
    delay = run_deck(DELAY.format(header=extracted.header(CORNER), vdd=vdd, low=vdd - vdd / 4), ["rise_ps", "fall_ps"], files)
    latch_delay = transparent_delay(delay)
    return {
        "rise_ps": delay["rise_ps"], "fall_ps": delay["fall_ps"], "delay_ps": 1e12 * latch_delay,
        "hand_ghz": 1e-9 * rate_from_delay(latch_delay), "measured_ghz": 1e-9 * measured_rate(),
    }


def summary(result):
    ratio = result["hand_ghz"] / result["measured_ghz"]
    verdict = "inside" if within(result["measured_ghz"], result["hand_ghz"]) else "outside"
    return "\n".join([
        f"latch delay, rising and falling D: {result['rise_ps']:.1f} and {result['fall_ps']:.1f} ps",
        f"t_d, slower edge: {result['delay_ps']:.1f} ps",
        f"1 / (2 t_d): {result['hand_ghz']:.3f} GHz",
        f"divide-by-2 rate from signoff: {result['measured_ghz']:.3f} GHz",
        f"hand / measured: {ratio:.3f}, {verdict} {TOLERANCE[0]} to {TOLERANCE[1]}",
    ])


if __name__ == "__main__":
    try:
        print(summary(toggle_check()))
    except HandCheckError as error:
        sys.exit(f"togglecheck: {error}")

import sys
from concurrent.futures import ThreadPoolExecutor

import extracted
from handcheck import TOLERANCE, HandCheckError, run_deck, within

CORNER = "typ"
CELLS = ("cml_bias", "cml_buf_x1", "cml_latch", "cml_dff")

# bisection of the divider, as in the flip-flop bench
SEARCH_GHZ = (0, 8)
STEPS = 8
EDGES = 8

# ngspice runs at once
RUNS = 4

# The trials limit the time step to 10 ps where the bench takes 4 ps, which runs them about twice
# as fast and moves the sampled Q - Q_N by about 2% at 3 GHz.
MAXIMUM_STEP = "10p"

DELAY = """cml_latch transparent delay with CLK held high, loaded as in cml_dff
{header}.include cml_bias.spice
.include cml_buf_x1.spice
.include cml_latch.spice
.param freq=500meg edge=20p

Vdd vdd 0 {{vdd}}
Xbias vrfp vrfn vdd 0 cml_bias

Vclk clk 0 {{vdd}}
Vclk_n clk_n 0 {{vdd - vdd/4}}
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
tran 1p 2.2n 0 2p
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

SWING = """cml_dff swing at both clock levels, driven by cml_buf_x1 and loaded by four
{header}.include cml_bias.spice
.include cml_buf_x1.spice
.include cml_latch.spice
.include cml_dff.spice

Vdd vdd 0 {{vdd}}
Xbias vrfp vrfn vdd 0 cml_bias

Vclk clk_sel 0 pwl(0 0 2n 0 2.05n 1 6n 1 6.05n 0 8n 0 8.05n 1 12n 1 12.05n 0)
Vd d_sel 0 pwl(0 1 4n 1 4.05n 0 10n 0 10.05n 1)
Bclk clk_in 0 V = {{vdd}} - {{vdd}}/4 + {{vdd}}/4 * v(clk_sel)
Bclk_n clk_in_n 0 V = {{vdd}} - {{vdd}}/4 * v(clk_sel)
Bd d_in 0 V = {{vdd}} - {{vdd}}/4 + {{vdd}}/4 * v(d_sel)
Bd_n d_in_n 0 V = {{vdd}} - {{vdd}}/4 * v(d_sel)
Xclock clk_in clk_in_n clk clk_n vrfp vrfn vdd 0 cml_buf_x1
Xdata d_in d_in_n d d_n vrfp vrfn vdd 0 cml_buf_x1
Xdut d d_n clk clk_n q q_n vrfp vrfn vdd 0 cml_dff
Xload1 q q_n out1 out1_n vrfp vrfn vdd 0 cml_buf_x1
Xload2 q q_n out2 out2_n vrfp vrfn vdd 0 cml_buf_x1
Xload3 q q_n out3 out3_n vrfp vrfn vdd 0 cml_buf_x1
Xload4 q q_n out4 out4_n vrfp vrfn vdd 0 cml_buf_x1

.control
set num_threads=1
* only settled levels are read, so the step may grow to 20 ps
tran 5p 14n 0 20p
meas tran q_a1 find v(q) at=5.95n
meas tran q_n_a1 find v(q_n) at=5.95n
meas tran q_b1 find v(q) at=7.95n
meas tran q_n_b1 find v(q_n) at=7.95n
meas tran q_a0 find v(q) at=11.95n
meas tran q_n_a0 find v(q_n) at=11.95n
meas tran q_b0 find v(q) at=13.95n
meas tran q_n_b0 find v(q_n) at=13.95n
let high_q = q_a1 - q_a0
let high_q_n = q_n_a0 - q_n_a1
let low_q = q_b1 - q_b0
let low_q_n = q_n_b0 - q_n_b1
let high_swing = high_q lt high_q_n ? high_q : high_q_n
let low_swing = low_q lt low_q_n ? low_q : low_q_n
let swing_mv = 1000 * (high_swing lt low_swing ? high_swing : low_swing)
print swing_mv
.endc

.end
"""

TRIAL = """cml_dff divide-by-2 trial at {ghz} GHz, Q_N fed back to D
{header}.include cml_bias.spice
.include cml_buf_x1.spice
.include cml_dff.spice
.param freq={hz}

Vdd vdd 0 {{vdd}}
Xbias vrfp vrfn vdd 0 cml_bias

Vdiv div_in 0 pulse({{vdd - vdd/4}} {{vdd}} 1n 15p 15p {{0.5/freq - 15p}} {{1/freq}})
Vdiv_n div_in_n 0 pulse({{vdd}} {{vdd - vdd/4}} 1n 15p 15p {{0.5/freq - 15p}} {{1/freq}})
Xdiv_clock div_in div_in_n div_clk div_clk_n vrfp vrfn vdd 0 cml_buf_x1
Xdiv q_div_n q_div div_clk div_clk_n q_div q_div_n vrfp vrfn vdd 0 cml_dff
Xdiv_load1 q_div q_div_n div_out1 div_out1_n vrfp vrfn vdd 0 cml_buf_x1
Xdiv_load2 q_div q_div_n div_out2 div_out2_n vrfp vrfn vdd 0 cml_buf_x1
Xdiv_load3 q_div q_div_n div_out3 div_out3_n vrfp vrfn vdd 0 cml_buf_x1
Xdiv_load4 q_div q_div_n div_out4 div_out4_n vrfp vrfn vdd 0 cml_buf_x1

* the loop is symmetric, so its operating point would sit metastable with Q = Q_N
.ic v(q_div)=1 v(q_div_n)=0.8

.control
set num_threads=1
tran 2p {stop} 0 {step}
let difference = v(q_div) - v(q_div_n)
{samples}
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


def settled_level(figures):
    swing = 1e-3 * figures["swing_mv"]
    if not swing > 0:
        raise HandCheckError(f"flip-flop swing of {figures['swing_mv']} mV")
    return swing / 3


def sample_times(hertz):
    """Times just before the eight rising clock edges that a trial reads, and the end of the trial."""
    first = 1e-9 + 12.95 / hertz
    return [first + edge / hertz for edge in range(EDGES)], 1e-9 + 21 / hertz


def trial_deck(header, ghz):
    hertz = 1e9 * ghz
    times, stop = sample_times(hertz)
    samples = [f"meas tran edge{index} find difference at={time:.6e}" for index, time in enumerate(times)]
    deck = TRIAL.format(header=header, ghz=ghz, hz=f"{hertz:.6e}", stop=f"{stop:.6e}", step=MAXIMUM_STEP, samples="\n".join(samples))
    return deck, [f"edge{index}" for index in range(EDGES)]


def divides(samples, settled):
    """Whether Q - Q_N changes sign between each two samples and stands at least settled from zero at each."""
    if len(samples) != EDGES:
        raise HandCheckError(f"{len(samples)} samples, not {EDGES}")
    if any(abs(sample) < settled for sample in samples):
        return False
    return all(first * second < 0 for first, second in zip(samples, samples[1:]))


def bisect(passes, low, high, steps):
    """Bisection for the highest passing frequency, two steps at a time.

    passes takes a list of frequencies and returns whether each passes. It is given the middle and
    both quarter points together, so that they can run at once, and the result is that of one step
    at a time.
    """
    while steps > 0:
        middle = (low + high) / 2
        quarters = [(low + middle) / 2, (middle + high) / 2] if steps > 1 else []
        results = passes([middle] + quarters)
        if len(results) != 1 + len(quarters):
            raise HandCheckError(f"{len(results)} results for {1 + len(quarters)} trials")
        low, high = (middle, high) if results[0] else (low, middle)
        if quarters:
            second, passed = (quarters[1], results[2]) if results[0] else (quarters[0], results[1])
            low, high = (second, high) if passed else (low, second)
        steps -= 1 + len(quarters) // 2
    return low


def searched_rate(rate):
    """The divider's rate in hertz. A result at either end of the search is no measurement."""
    low, high = SEARCH_GHZ
    resolution = (high - low) / 2 ** STEPS
    if rate < low + resolution / 2:
        raise HandCheckError(f"the divider fails at every trial, down to {low + resolution:.4g} GHz")
    if rate > high - 1.5 * resolution:
        raise HandCheckError(f"the divider still divides at {rate:.4g} GHz, the top of the search")
    return 1e9 * rate


def toggle_check():
    """Latch delay and the divider's rate at typ, on the extracted netlists."""
    files = extracted.netlists(CELLS)
    header = extracted.header(CORNER)
    vdd = extracted.corner(CORNER)["vdd"]
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        swing = pool.submit(run_deck, SWING.format(header=header), ["swing_mv"], files)
        delay = pool.submit(run_deck, DELAY.format(header=header, vdd=vdd, low=vdd - vdd / 4), ["rise_ps", "fall_ps"], files)

        def passes(trials):
            runs = [pool.submit(run_deck, *trial_deck(header, ghz), files) for ghz in trials]
            settled = settled_level(swing.result())
            return [divides([figures[f"edge{index}"] for index in range(EDGES)], settled) for figures in (run.result() for run in runs)]

        rate = searched_rate(bisect(passes, *SEARCH_GHZ, STEPS))
        delay, swing = delay.result(), swing.result()
    latch_delay = transparent_delay(delay)
    return {
        "rise_ps": delay["rise_ps"], "fall_ps": delay["fall_ps"], "delay_ps": 1e12 * latch_delay, "swing_mv": swing["swing_mv"],
        "hand_ghz": 1e-9 * rate_from_delay(latch_delay), "measured_ghz": 1e-9 * rate,
    }


def summary(result):
    ratio = result["hand_ghz"] / result["measured_ghz"]
    verdict = "inside" if within(result["measured_ghz"], result["hand_ghz"]) else "outside"
    return "\n".join([
        f"latch delay, rising and falling D: {result['rise_ps']:.1f} and {result['fall_ps']:.1f} ps",
        f"t_d, slower edge: {result['delay_ps']:.1f} ps",
        f"1 / (2 t_d): {result['hand_ghz']:.3f} GHz",
        f"cml_dff swing: {result['swing_mv']:.1f} mV",
        f"divide-by-2 rate: {result['measured_ghz']:.3f} GHz",
        f"hand / measured: {ratio:.3f}, {verdict} {TOLERANCE[0]} to {TOLERANCE[1]}",
    ])


if __name__ == "__main__":
    try:
        print(summary(toggle_check()))
    except HandCheckError as error:
        sys.exit(f"togglecheck: {error}")

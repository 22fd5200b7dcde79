cml_dff swing at both clock levels, clock-to-output delay and divide-by-2 rate, driven by cml_buf_x1 and loaded by four

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/cml_bias.spice
.include ../cells/cml_buf_x1.spice
.include ../cells/cml_clkbuf.spice
.include ../cells/cml_latch.spice
.include ../cells/cml_dff.spice
.param vdd=1.2
.param freq=1g sequence=1 divide=0

Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Vunit vdd_unit 0 {vdd}
Xbias vrfp vrfn vdd 0 cml_bias

* swing: four states with D opposite Q, each read 1.95 ns after its last input edge, as in the
* mismatch bench; sequence 0 holds the first state
Vclk clk_sel 0 pwl(0 0 2n 0 2.05n {sequence} 4.5n {sequence} 4.55n 0 6.5n 0 6.55n {sequence})
Vd d_sel 0 pwl(0 0 2.5n 0 2.55n {sequence} 7n {sequence} 7.05n 0)

* divide 1 clocks the same flip-flop at freq from 0.1 ns and feeds Q_N back to D in place of
* its driver, so that a trial simulates one flip-flop
Vdiv div_sel 0 pulse(0 {divide} 0.1n 15p 15p {0.5/freq - 15p} {1/freq})
Bclk clk_in 0 V = {vdd} - {vdd}/4 + {vdd}/4 * (v(clk_sel) + v(div_sel))
Bclk_n clk_in_n 0 V = {vdd} - {vdd}/4 * (v(clk_sel) + v(div_sel))
Bd d_in 0 V = {vdd} - {vdd}/4 + {vdd}/4 * v(d_sel)
Bd_n d_in_n 0 V = {vdd} - {vdd}/4 * v(d_sel)
Xclock clk_in clk_in_n clk clk_n vrfp vrfn vdd 0 cml_buf_x1
Xdata d_in d_in_n d_buf d_buf_n vrfp vrfn vdd 0 cml_buf_x1
Rdata d_buf d {1 + divide * 1e9}
Rdata_n d_buf_n d_n {1 + divide * 1e9}
Rfeed q_n d {1 + (1 - divide) * 1e9}
Rfeed_n q d_n {1 + (1 - divide) * 1e9}
Vpin clk clk_pin 0
Vpin_n clk_n clk_pin_n 0
Xdut d d_n clk_pin clk_pin_n q q_n vrfp vrfn vdd_dut 0 cml_dff
Xload1 q q_n out1 out1_n vrfp vrfn vdd_unit 0 cml_buf_x1
Xload2 q q_n out2 out2_n vrfp vrfn vdd 0 cml_buf_x1
Xload3 q q_n out3 out3_n vrfp vrfn vdd 0 cml_buf_x1
Xload4 q q_n out4 out4_n vrfp vrfn vdd 0 cml_buf_x1

* the operating point holds Q at 1, and the slave keeps that state once the transient frees it;
* in a trial the loop is symmetric, so without .ic it would sit metastable with Q = Q_N
.ic v(q)={vdd} v(q_n)={vdd - vdd/4}
.nodeset v(xdut.m)={vdd - vdd/4} v(xdut.m_n)={vdd}

.control
set num_threads=1
tran 100p 9n 0 0.3n
meas tran q_b1 find v(q) at=1.95n
meas tran q_n_b1 find v(q_n) at=1.95n
meas tran q_a0 find v(q) at=4.45n
meas tran q_n_a0 find v(q_n) at=4.45n
meas tran q_b0 find v(q) at=6.45n
meas tran q_n_b0 find v(q_n) at=6.45n
meas tran q_a1 find v(q) at=8.95n
meas tran q_n_a1 find v(q_n) at=8.95n
let high_q = q_a1 - q_a0
let high_q_n = q_n_a0 - q_n_a1
let low_q = q_b1 - q_b0
let low_q_n = q_n_b0 - q_n_b1
let high_swing = high_q lt high_q_n ? high_q : high_q_n
let low_swing = low_q lt low_q_n ? low_q : low_q_n
let swing = high_swing lt low_swing ? high_swing : low_swing
let swing_mv = 1000 * swing
print swing_mv

* supply of the flip-flop, and in units of one cml_buf_x1's, that of the first load
meas tran supply avg i(vdut) from=1n to=9n
meas tran unit avg i(vunit) from=1n to=9n
let supply_ua = -1e6 * supply
let supply_units = supply / unit
print supply_ua supply_units

* clock to output on both edges of Q, from CLK crossing CLK_N to Q crossing Q_N
meas tran clock_fall when v(clk)=v(clk_n) cross=1
meas tran q_fall when v(q)=v(q_n) cross=1
meas tran clock_rise when v(clk)=v(clk_n) cross=3
meas tran q_rise when v(q)=v(q_n) cross=2
let delay_fall = q_fall - clock_fall
let delay_rise = q_rise - clock_rise
let delay_ps = 1e12 * (delay_rise gt delay_fall ? delay_rise : delay_fall)
print delay_ps

* clock input load: the charge into CLK over its rise at 2 ns and its fall at 4.5 ns, over CLK's
* swing on both, each window closing before D moves
meas tran charge_rise integ i(vpin) from=1.95n to=2.45n
meas tran charge_fall integ i(vpin) from=4.45n to=4.95n
meas tran clock_low_1 find v(clk) at=1.95n
meas tran clock_high_1 find v(clk) at=2.45n
meas tran clock_high_2 find v(clk) at=4.45n
meas tran clock_low_2 find v(clk) at=4.95n
let clock_input_ff = 1e15 * (charge_rise - charge_fall) / (clock_high_1 - clock_low_1 + clock_high_2 - clock_low_2)
print clock_input_ff

* divide-by-2 rate by bisection between 0.66 / t_d and 0.98 / t_d, five steps: a trial passes
* when Q - Q_N changes sign between each two of eight rising clock edges after the fourth and
* stands at least a third of the DC swing from zero before each
setplot const
let settled = tran1.swing / 3
let low_ghz = 660 / tran1.delay_ps
let high_ghz = 980 / tran1.delay_ps
let toggle_step_ghz = (high_ghz - low_ghz) / 32
print toggle_step_ghz
let passed = 0
* a delay that is not positive leaves no bracket to search
if tran1.delay_ps gt 0
  alterparam sequence = 0
  alterparam divide = 1
  repeat 5
    setplot const
    let trial_ghz = (low_ghz + high_ghz) / 2
    let trial_hz = 1e9 * trial_ghz
    let stop = 0.1n + 12 / trial_hz
    let from = 0.1n + 4.95 / trial_hz
    let step = 1 / trial_hz / 25
    alterparam freq = $&trial_hz
    reset
    tran 1p $&stop 0 $&step
    let difference = v(q) - v(q_n)
    let divides = 1
    let sample_at = const.from
    meas tran previous find difference at=$&sample_at
    if abs(previous) lt const.settled
      let divides = 0
    end
    repeat 7
      let sample_at = sample_at + 1 / const.trial_hz
      meas tran next find difference at=$&sample_at
      if previous * next ge 0
        let divides = 0
      end
      if abs(next) lt const.settled
        let divides = 0
      end
      let previous = next
    end
    if divides
      let const.low_ghz = const.trial_ghz
      let const.passed = const.passed + 1
    else
      let const.high_ghz = const.trial_ghz
    end
  end
end
setplot const
* no passing trial puts the rate below the bracket, which reads as 0
let toggle_ghz = passed gt 0 ? low_ghz : 0
print toggle_ghz
.endc

.end

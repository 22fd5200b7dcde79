cml_dff swing at both clock levels and a divide-by-2 trial under mismatch, driven by cml_buf_x1 and loaded by four, all sampled

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.include ../cells/cml_bias.spice
.include ../cells/cml_buf_x1.spice
.include ../cells/cml_clkbuf.spice
.include ../cells/cml_latch.spice
.include ../cells/cml_dff.spice
.param vdd=1.2
.param freq=1g sequence=1 divide=0

Vdd vdd 0 {vdd}
Xbias vrfp vrfn vdd 0 cml_bias

* four states with D opposite Q, each read 1.95 ns after its last input edge: CLK low with Q
* held at 1 from the start, CLK high with Q at 0 after CLK rises at 2 ns and D at 2.5 ns, CLK
* low with Q held at 0 after CLK falls at 4.5 ns, and CLK high with Q at 1 after CLK rises at
* 6.5 ns and D at 7 ns; sequence 0 holds the first state
Vclk clk_sel 0 pwl(0 0 2n 0 2.05n {sequence} 4.5n {sequence} 4.55n 0 6.5n 0 6.55n {sequence})
Vd d_sel 0 pwl(0 0 2.5n 0 2.55n {sequence} 7n {sequence} 7.05n 0)

* divide 1 clocks the same flip-flop at freq from 0.1 ns and feeds Q_N back to D in place of
* its driver, so that the trial simulates one flip-flop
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
Xdut d d_n clk clk_n q q_n vrfp vrfn vdd 0 cml_dff
Xload1 q q_n out1 out1_n vrfp vrfn vdd 0 cml_buf_x1
Xload2 q q_n out2 out2_n vrfp vrfn vdd 0 cml_buf_x1
Xload3 q q_n out3 out3_n vrfp vrfn vdd 0 cml_buf_x1
Xload4 q q_n out4 out4_n vrfp vrfn vdd 0 cml_buf_x1

* the operating point holds Q at 1, and the slave keeps that state once the transient frees it;
* in the trial the loop is symmetric, so without .ic it would sit metastable with Q = Q_N
.ic v(q)={vdd} v(q_n)={vdd - vdd/4}

.nodeset v(xdut.m)={vdd - vdd/4} v(xdut.m_n)={vdd}

.control
set num_threads=1
save q q_n vdd
* the step is bounded at 0.1 ns: at 0.3 ns the steps of some samples collapsed after an edge of
* the flip-flop's clock buffer, each in a different extraction of cml_bias
tran 100p 9n 0 0.1n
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

* one divide-by-2 trial of the sample, as a trial of benches/cml_dff.sp: it divides when Q - Q_N
* changes sign between each two of eight rising clock edges after the fourth and stands at least
* a third of the sample's DC swing from zero before each. The row clocks typ at 2.0 GHz and slow
* at 1.5 GHz; a deck is told its corner only by its supply, so 1.08 V picks the slow rate.
setplot const
let settled = tran1.swing / 3
let supply = tran1.vdd[0]
let trial_hz = supply lt 1.14 ? 1.5e9 : 2e9
let stop = 0.1n + 12 / trial_hz
let step = 1 / trial_hz / 25
alterparam sequence = 0
alterparam divide = 1
alterparam freq = $&trial_hz
reset
tran 1p $&stop 0 $&step
let difference = v(q) - v(q_n)
let divides = 1
let sample_at = 0.1n + 4.95 / const.trial_hz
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
let trial_ghz = const.trial_hz / 1e9
print divides trial_ghz
.endc

.end

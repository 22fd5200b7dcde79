cml_dff swing at both clock levels and divide-by-2 rate, driven by cml_buf_x1 and loaded by four

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/cml_bias.spice
.include ../cells/cml_buf_x1.spice
.include ../cells/cml_latch.spice
.include ../cells/cml_dff.spice
.param vdd=1.2
.param freq=1g

Vdd vdd 0 {vdd}
Xbias vrfp vrfn vdd 0 cml_bias

* swing: CLK rises at 1 and 5.5 ns and falls at 3.5 and 8 ns, D turns against Q 0.5 ns after
* each rise, so that Q is held at 1 and then at 0, each with CLK high and then low, D opposite Q
Vclk clk_sel 0 pwl(0 0 1n 0 1.05n 1 3.5n 1 3.55n 0 5.5n 0 5.55n 1 8n 1 8.05n 0)
Vd d_sel 0 pwl(0 1 1.5n 1 1.55n 0 6n 0 6.05n 1)
Bclk clk_in 0 V = {vdd} - {vdd}/4 + {vdd}/4 * v(clk_sel)
Bclk_n clk_in_n 0 V = {vdd} - {vdd}/4 * v(clk_sel)
Bd d_in 0 V = {vdd} - {vdd}/4 + {vdd}/4 * v(d_sel)
Bd_n d_in_n 0 V = {vdd} - {vdd}/4 * v(d_sel)
Xclock clk_in clk_in_n clk clk_n vrfp vrfn vdd 0 cml_buf_x1
Xdata d_in d_in_n d d_n vrfp vrfn vdd 0 cml_buf_x1
Xdut d d_n clk clk_n q q_n vrfp vrfn vdd 0 cml_dff
Xload1 q q_n out1 out1_n vrfp vrfn vdd 0 cml_buf_x1
Xload2 q q_n out2 out2_n vrfp vrfn vdd 0 cml_buf_x1
Xload3 q q_n out3 out3_n vrfp vrfn vdd 0 cml_buf_x1
Xload4 q q_n out4 out4_n vrfp vrfn vdd 0 cml_buf_x1

* divider: Q_N fed back to D, clocked at freq
Vdiv div_in 0 pulse({vdd - vdd/4} {vdd} 1n 15p 15p {0.5/freq - 15p} {1/freq})
Vdiv_n div_in_n 0 pulse({vdd} {vdd - vdd/4} 1n 15p 15p {0.5/freq - 15p} {1/freq})
Xdiv_clock div_in div_in_n div_clk div_clk_n vrfp vrfn vdd 0 cml_buf_x1
Xdiv q_div_n q_div div_clk div_clk_n q_div q_div_n vrfp vrfn vdd 0 cml_dff
Xdiv_load1 q_div q_div_n div_out1 div_out1_n vrfp vrfn vdd 0 cml_buf_x1
Xdiv_load2 q_div q_div_n div_out2 div_out2_n vrfp vrfn vdd 0 cml_buf_x1
Xdiv_load3 q_div q_div_n div_out3 div_out3_n vrfp vrfn vdd 0 cml_buf_x1
Xdiv_load4 q_div q_div_n div_out4 div_out4_n vrfp vrfn vdd 0 cml_buf_x1

* the divider's loop is symmetric, so its operating point would sit metastable with Q = Q_N
.ic v(q_div)=1 v(q_div_n)=0.8

.control
tran 5p 10n
meas tran q_a1 find v(q) at=3.45n
meas tran q_n_a1 find v(q_n) at=3.45n
meas tran q_b1 find v(q) at=5.45n
meas tran q_n_b1 find v(q_n) at=5.45n
meas tran q_a0 find v(q) at=7.95n
meas tran q_n_a0 find v(q_n) at=7.95n
meas tran q_b0 find v(q) at=9.95n
meas tran q_n_b0 find v(q_n) at=9.95n
let high_q = q_a1 - q_a0
let high_q_n = q_n_a0 - q_n_a1
let low_q = q_b1 - q_b0
let low_q_n = q_n_b0 - q_n_b1
let high_swing = high_q lt high_q_n ? high_q : high_q_n
let low_swing = low_q lt low_q_n ? low_q : low_q_n
let swing = high_swing lt low_swing ? high_swing : low_swing
let swing_mv = 1000 * swing
print swing_mv

* divide-by-2 rate by bisection, a fixed count of steps: a trial passes when Q - Q_N changes sign
* between each two of eight rising clock edges and stands at least a third of the DC swing from
* zero before each edge
setplot const
let settled = tran1.swing / 3
let low_ghz = 0
let high_ghz = 6.4
repeat 6
  setplot const
  let trial_ghz = (low_ghz + high_ghz) / 2
  let trial_hz = 1e9 * trial_ghz
  let stop = 1n + 15 / trial_hz
  let from = 1n + 6.95 / trial_hz
  alterparam freq = $&trial_hz
  reset
  tran 4p $&stop 0 5p
  let difference = v(q_div) - v(q_div_n)
  let divides = 1
  let sample_at = from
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
  else
    let const.high_ghz = const.trial_ghz
  end
end
setplot const
let toggle_ghz = low_ghz
print toggle_ghz
.endc

.end

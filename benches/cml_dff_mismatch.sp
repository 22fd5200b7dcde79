cml_dff swing at both clock levels under mismatch, driven by cml_buf_x1 and loaded by four, all sampled

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.include ../cells/cml_bias.spice
.include ../cells/cml_buf_x1.spice
.include ../cells/cml_clkbuf.spice
.include ../cells/cml_latch.spice
.include ../cells/cml_dff.spice
.param vdd=1.2

Vdd vdd 0 {vdd}
Xbias vrfp vrfn vdd 0 cml_bias

* four states with D opposite Q, each read 1.95 ns after its last input edge: CLK low with Q
* held at 1 from the start, CLK high with Q at 0 after CLK rises at 2 ns and D at 2.5 ns, CLK
* low with Q held at 0 after CLK falls at 4.5 ns, and CLK high with Q at 1 after CLK rises at
* 6.5 ns and D at 7 ns
Vclk clk_sel 0 pwl(0 0 2n 0 2.05n 1 4.5n 1 4.55n 0 6.5n 0 6.55n 1)
Vd d_sel 0 pwl(0 0 2.5n 0 2.55n 1 7n 1 7.05n 0)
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

* the operating point holds Q at 1, and the slave keeps that state once the transient frees it
.ic v(q)={vdd} v(q_n)={vdd - vdd/4}

.nodeset v(xdut.m)={vdd - vdd/4} v(xdut.m_n)={vdd}

.control
set num_threads=1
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
.endc

.end

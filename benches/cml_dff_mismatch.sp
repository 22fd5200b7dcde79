cml_dff swing at both clock levels under mismatch, driven by cml_buf_x1 and loaded by four, all sampled

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.include ../cells/cml_bias.spice
.include ../cells/cml_buf_x1.spice
.include ../cells/cml_latch.spice
.include ../cells/cml_dff.spice
.param vdd=1.2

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

.endc

.end

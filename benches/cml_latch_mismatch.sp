cml_latch swing under mismatch, clocked by cml_clkbuf, driven by cml_buf_x1 and loaded by four, all sampled

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.include ../cells/cml_bias.spice
.include ../cells/cml_buf_x1.spice
.include ../cells/cml_clkbuf.spice
.include ../cells/cml_latch.spice
.param vdd=1.2

Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Vtail vss_dut 0 0
Xbias vrfp vrfn vdd 0 cml_bias

* four states, each read 1.95 ns after its last input edge: holding 1 against D from the
* start, open with Q at 0 after CLK rises at 2 ns, holding 0 against D after CLK falls at 4 ns
* and D rises at 5 ns, and open with Q at 1 after CLK rises at 7 ns
Vclk clk_sel 0 pwl(0 0 2n 0 2.05n 1 4n 1 4.05n 0 7n 0 7.05n 1)
Vd d_sel 0 pwl(0 0 5n 0 5.05n 1)
Bclk clk_in 0 V = {vdd} - {vdd}/4 + {vdd}/4 * v(clk_sel)
Bclk_n clk_in_n 0 V = {vdd} - {vdd}/4 * v(clk_sel)
Bd d_in 0 V = {vdd} - {vdd}/4 + {vdd}/4 * v(d_sel)
Bd_n d_in_n 0 V = {vdd} - {vdd}/4 * v(d_sel)
Xclock clk_in clk_in_n clk clk_n vrfp vrfn vdd 0 cml_clkbuf
Xdata d_in d_in_n d d_n vrfp vrfn vdd 0 cml_buf_x1
Xdut d d_n clk clk_n q q_n vrfp vrfn vdd_dut vss_dut cml_latch
Xload1 q q_n out1 out1_n vrfp vrfn vdd 0 cml_buf_x1
Xload2 q q_n out2 out2_n vrfp vrfn vdd 0 cml_buf_x1
Xload3 q q_n out3 out3_n vrfp vrfn vdd 0 cml_buf_x1
Xload4 q q_n out4 out4_n vrfp vrfn vdd 0 cml_buf_x1

* the operating point holds Q at 1, and the latch keeps that state once the transient frees it
.ic v(q)={vdd} v(q_n)={vdd - vdd/4}


.control
set num_threads=1
* the step is bounded at 0.1 ns: at 0.3 ns the steps of some samples collapsed after an edge of
* the flip-flop's clock buffer, each in a different extraction of cml_bias
tran 100p 9n 0 0.1n
meas tran q_3 find v(q) at=1.95n
meas tran q_n_3 find v(q_n) at=1.95n
meas tran q_4 find v(q) at=3.95n
meas tran q_n_4 find v(q_n) at=3.95n
meas tran q_6 find v(q) at=6.95n
meas tran q_n_6 find v(q_n) at=6.95n
meas tran q_1 find v(q) at=8.95n
meas tran q_n_1 find v(q_n) at=8.95n
let open_q = q_1 - q_4
let open_q_n = q_n_4 - q_n_1
let held_q = q_3 - q_6
let held_q_n = q_n_6 - q_n_3
let open_swing = open_q lt open_q_n ? open_q : open_q_n
let held_swing = held_q lt held_q_n ? held_q : held_q_n
let swing_mv = 1000 * (open_swing lt held_swing ? open_swing : held_swing)
print swing_mv
.endc

.end

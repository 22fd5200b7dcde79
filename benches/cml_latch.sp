cml_latch swing, stack margins and clock steering, clocked by cml_clkbuf, driven by cml_buf_x1 and loaded by four

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/cml_bias.spice
.include ../cells/cml_buf_x1.spice
.include ../cells/cml_clkbuf.spice
.include ../cells/cml_latch.spice
.param vdd=1.2

Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Vtail vss_dut 0 0
Xbias vrfp vrfn vdd 0 cml_bias

* six states of 2 ns, CLK and D: 11 01 00 10 00 01, so that the latch holds 1 and then 0,
* each first with D equal to Q and then with D opposite Q
Vclk clk_sel 0 pwl(0 1 2n 1 2.05n 0 6n 0 6.05n 1 8n 1 8.05n 0)
Vd d_sel 0 pwl(0 1 4n 1 4.05n 0 10n 0 10.05n 1)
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

* copies of the stack's devices, sized as drawn and held at the cell's node voltages; extracted
* devices are renumbered, so saturation voltages and the clock pair's currents come from these
Etail c_tail 0 xdut.tail 0 1
Esample c_sample 0 xdut.sample 0 1
Ehold c_hold 0 xdut.hold 0 1
Eq c_q 0 q 0 1
Eq_n c_q_n 0 q_n 0 1
Ed c_d 0 d 0 1
Ed_n c_d_n 0 d_n 0 1
Eclk c_clk 0 clk 0 1
Eclk_n c_clk_n 0 clk_n 0 1
Evrfn c_vrfn 0 vrfn 0 1
XC7 c_tail c_vrfn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=4 mm_ok=0
Vc5 c5_d c_sample 0
XC5 c5_d c_clk c_tail 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 m=4 mm_ok=0
Vc6 c6_d c_hold 0
XC6 c6_d c_clk_n c_tail 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 m=4 mm_ok=0
XC1 c_q_n c_d c_sample 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3 mm_ok=0
XC2 c_q c_d_n c_sample 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3 mm_ok=0
XC3 c_q_n c_q c_hold 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3 mm_ok=0
XC4 c_q c_q_n c_hold 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3 mm_ok=0

* the latch starts open with Q at 1
.nodeset v(q)={vdd} v(q_n)={vdd - vdd/4}

.control
set num_threads=1
save all @n.xc7.nsg13_lv_nmos[vdss] @n.xc5.nsg13_lv_nmos[vdss] @n.xc6.nsg13_lv_nmos[vdss]
+ @n.xc1.nsg13_lv_nmos[vdss] @n.xc2.nsg13_lv_nmos[vdss] @n.xc3.nsg13_lv_nmos[vdss] @n.xc4.nsg13_lv_nmos[vdss]
* only settled levels are read, so the step is left to ngspice up to 0.3 ns
tran 100p 12n 0 0.3n

* VDS - VDSAT of each level
let tail_m = v(xdut.tail) - @n.xc7.nsg13_lv_nmos[vdss]
let clk_m = v(xdut.sample) - v(xdut.tail) - @n.xc5.nsg13_lv_nmos[vdss]
let clk_n_m = v(xdut.hold) - v(xdut.tail) - @n.xc6.nsg13_lv_nmos[vdss]
let sample_m = v(q_n) - v(xdut.sample) - @n.xc1.nsg13_lv_nmos[vdss]
let sample_n_m = v(q) - v(xdut.sample) - @n.xc2.nsg13_lv_nmos[vdss]
let hold_m = v(q_n) - v(xdut.hold) - @n.xc3.nsg13_lv_nmos[vdss]
let hold_n_m = v(q) - v(xdut.hold) - @n.xc4.nsg13_lv_nmos[vdss]
let clk_share = i(vc5) / (i(vc5) + i(vc6))
let clk_n_share = i(vc6) / (i(vc5) + i(vc6))

* levels at the end of each state
meas tran q_1 find v(q) at=1.95n
meas tran q_n_1 find v(q_n) at=1.95n
meas tran q_3 find v(q) at=5.95n
meas tran q_n_3 find v(q_n) at=5.95n
meas tran q_4 find v(q) at=7.95n
meas tran q_n_4 find v(q_n) at=7.95n
meas tran q_6 find v(q) at=11.95n
meas tran q_n_6 find v(q_n) at=11.95n
let open_q = q_1 - q_4
let open_q_n = q_n_4 - q_n_1
let held_q = q_3 - q_6
let held_q_n = q_n_6 - q_n_3
let open_swing = open_q lt open_q_n ? open_q : open_q_n
let held_swing = held_q lt held_q_n ? held_q : held_q_n
let swing_mv = 1000 * (open_swing lt held_swing ? open_swing : held_swing)

* conducting devices: states 1 and 4 sample through XM5 and XM1 or XM2, states 2, 3, 5 and 6
* hold through XM6 and XM3 or XM4
meas tran tail_1 find tail_m at=1.95n
meas tran tail_2 find tail_m at=3.95n
meas tran tail_3 find tail_m at=5.95n
meas tran tail_4 find tail_m at=7.95n
meas tran tail_5 find tail_m at=9.95n
meas tran tail_6 find tail_m at=11.95n
meas tran clock_1 find clk_m at=1.95n
meas tran clock_2 find clk_n_m at=3.95n
meas tran clock_3 find clk_n_m at=5.95n
meas tran clock_4 find clk_m at=7.95n
meas tran clock_5 find clk_n_m at=9.95n
meas tran clock_6 find clk_n_m at=11.95n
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
meas tran tail avg i(vtail) from=1n to=12n

* clock levels from cml_clkbuf, for the latch's port table
meas tran clock_high find v(clk) at=1.95n
meas tran clock_low find v(clk) at=3.95n
let clock_high_mv = 1000 * clock_high
let clock_swing_mv = 1000 * (clock_high - clock_low)
meas tran supply avg i(vdut) from=1n to=12n

let tails = vector(6)
let clocks = vector(6)
let datas = vector(6)
let steers = vector(6)
let tails[0] = tail_1
let tails[1] = tail_2
let tails[2] = tail_3
let tails[3] = tail_4
let tails[4] = tail_5
let tails[5] = tail_6
let clocks[0] = clock_1
let clocks[1] = clock_2
let clocks[2] = clock_3
let clocks[3] = clock_4
let clocks[4] = clock_5
let clocks[5] = clock_6
let datas[0] = data_1
let datas[1] = data_2
let datas[2] = data_3
let datas[3] = data_4
let datas[4] = data_5
let datas[5] = data_6
let steers[0] = steer_1
let steers[1] = steer_2
let steers[2] = steer_3
let steers[3] = steer_4
let steers[4] = steer_5
let steers[5] = steer_6
let tail_margin_mv = 1000 * vecmin(tails)
let clock_margin_mv = 1000 * vecmin(clocks)
let data_margin_mv = 1000 * vecmin(datas)
let steer_pct = 100 * vecmin(steers)
let least = tail_margin_mv lt data_margin_mv ? tail_margin_mv : data_margin_mv
let headroom_mv = least lt clock_margin_mv ? least : clock_margin_mv
let tail_ua = 1e6 * tail
let supply_ua = -1e6 * supply
print swing_mv tail_margin_mv data_margin_mv clock_margin_mv steer_pct headroom_mv tail_ua supply_ua
print clock_high_mv clock_swing_mv
.endc

.end

cml_clkbuf tail margin, levels, supply and input load, driven by cml_buf_x1 and loaded by the clock pairs of one cml_dff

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

* ideal MCML levels into the driver; sel 1 holds A high, and in the transient A rises at 0.1 ns
* and falls at 0.6 ns
Vsel sel 0 pwl(0 0 0.1n 0 0.12n 1 0.6n 1 0.62n 0)
Bin in 0 V = {vdd} - {vdd}/4 + {vdd}/4 * v(sel)
Bin_n in_n 0 V = {vdd} - {vdd}/4 * v(sel)
Xdriver in in_n a a_n vrfp vrfn vdd 0 cml_buf_x1
Vpin a a_pin 0
Vpin_n a_n a_pin_n 0
Xdut a_pin a_pin_n clk clk_n vrfp vrfn vdd_dut vss_dut cml_clkbuf

* the two latches of a flip-flop, wired as in cml_dff with D held at 1
Vd d 0 {vdd}
Vd_n d_n 0 {vdd - vdd/4}
Xmaster d d_n clk_n clk m m_n vrfp vrfn vdd 0 cml_latch
Xslave m m_n clk clk_n q q_n vrfp vrfn vdd 0 cml_latch

* a copy of the tail device, sized as drawn and held at the cell's node voltages, since extracted
* devices are renumbered
Etail c_tail 0 xdut.tail 0 1
Evrfn c_vrfn 0 vrfn 0 1
XC3 c_tail c_vrfn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=4 mm_ok=0

* a copy of the load on CLK, for its region at the low level
Evrfp c_vrfp 0 vrfp 0 1
Eclk c_clk 0 clk 0 1
Vc_vdd c_vdd 0 {vdd}
XC5 c_clk c_vrfp c_vdd c_vdd sg13_lv_pmos w=0.7u l=0.26u ng=1 m=2 mm_ok=0

.control
set num_threads=1
save all @n.xc3.nsg13_lv_nmos[vdss] @n.xc5.nsg13_lv_pmos[vdss]

* operating points with A low and high
dc Vsel 0 1 1
let tail_m = v(xdut.tail) - @n.xc3.nsg13_lv_nmos[vdss]
let tail_margin_mv = 1000 * vecmin(tail_m)

* the clock at rest: CLK's high level and its swing, the lesser of both outputs
let swing_clk = v(clk)[1] - v(clk)[0]
let swing_clk_n = v(clk_n)[0] - v(clk_n)[1]
let clock_swing_mv = 1000 * (swing_clk lt swing_clk_n ? swing_clk : swing_clk_n)
let clock_high_mv = 1000 * v(clk)[1]
let clock_low_mv = 1000 * v(clk)[0]
* VDSAT - VSD of the load at CLK's low level: below zero it has left triode
let load_vdsat = abs(@n.xc5.nsg13_lv_pmos[vdss])
let load_triode_mv = 1000 * (load_vdsat[0] - (v(vdd)[0] - v(clk)[0]))
let tail_ua = 1e6 * mean(i(vtail))
let supply_ua = -1e6 * mean(i(vdut))
print tail_margin_mv clock_swing_mv clock_high_mv clock_low_mv load_triode_mv tail_ua supply_ua

* input load: the charge into A over both edges from the operating point, over A's swing on both
tran 1p 1.1n 0 5p
meas tran charge_rise integ i(vpin) from=0 to=0.6n
meas tran charge_fall integ i(vpin) from=0.6n to=1.1n
meas tran a_start find v(a) at=0.09n
meas tran a_high find v(a) at=0.59n
meas tran a_end find v(a) at=1.09n
let input_ff = 1e15 * (charge_rise - charge_fall) / (2 * a_high - a_start - a_end)
print input_ff
.endc

.end

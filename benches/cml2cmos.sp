cml2cmos duty cycle at 1 GHz, delay and toggle rate, driven by a cml_buf_x1 and loaded by four sg13g2_inv_1

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/cml_bias.spice
.include ../cells/cml_buf_x1.spice
.include ../cells/cml2cmos.spice
.param vdd=1.2
.param freq=1g edge=20p

Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Xbias vrfp vrfn vdd 0 cml_bias

* ideal MCML levels into the driver only, from 0.1 ns
Vin in 0 pulse({vdd - vdd/4} {vdd} 0.1n {edge} {edge} {0.5/freq - edge} {1/freq})
Vin_n in_n 0 pulse({vdd} {vdd - vdd/4} 0.1n {edge} {edge} {0.5/freq - edge} {1/freq})
Xdriver in in_n a a_n vrfp vrfn vdd 0 cml_buf_x1
Xdut a a_n y vdd_dut 0 cml2cmos
Xload1 out1 y vdd 0 sg13g2_inv_1
Xload2 out2 y vdd 0 sg13g2_inv_1
Xload3 out3 y vdd 0 sg13g2_inv_1
Xload4 out4 y vdd 0 sg13g2_inv_1

* A starts low, so the inverter chain starts with Y low
.nodeset v(xdut.o)={vdd} v(xdut.x1)=0 v(xdut.x2)={vdd} v(y)=0

.control
set num_threads=1

* duty cycle over the second period at 1 GHz, and the delay of its edges from A crossing A_N
tran 1p 2.6n 0 10p
meas tran supply avg v(vdd) from=0.1n to=2.6n
let half = supply / 2
meas tran rise_at when v(y)=$&half rise=2
meas tran fall_at when v(y)=$&half fall=2
let duty_pct = 100 * (fall_at - rise_at) / 1n
meas tran in_rise when v(a)=v(a_n) cross=3
meas tran in_fall when v(a)=v(a_n) cross=4
let delay_rise = rise_at - in_rise
let delay_fall = fall_at - in_fall
let delay_ps = 1e12 * (delay_rise gt delay_fall ? delay_rise : delay_fall)
meas tran current avg i(vdut) from=1.1n to=2.1n
let supply_ua = -1e6 * current
print duty_pct delay_ps supply_ua

* toggle rate by bisection between 0.68 / t_d and 0.92 / t_d, five steps; each trial runs ten
* periods and judges the last four, since the converter's inner node takes several periods to
* settle to its mean level
setplot const
let top = 0.9 * tran1.supply
let bottom = 0.1 * tran1.supply
let low_ghz = 680 / tran1.delay_ps
let high_ghz = 920 / tran1.delay_ps
let toggle_step_ghz = (high_ghz - low_ghz) / 32
print toggle_step_ghz
let passed = 0
* a delay that is not positive leaves no bracket to search
if tran1.delay_ps gt 0
  repeat 5
    setplot const
    let trial_ghz = (low_ghz + high_ghz) / 2
    let trial_hz = 1e9 * trial_ghz
    let from = 0.1n + 6 / trial_hz
    let stop = 0.1n + 10 / trial_hz
    let step = 1 / trial_hz / 40
    alterparam freq = $&trial_hz
    reset
    tran 1p $&stop 0 $&step
    meas tran peak max v(y) from=$&const.from to=$&const.stop
    meas tran trough min v(y) from=$&const.from to=$&const.stop
    if (peak ge const.top) & (trough le const.bottom)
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

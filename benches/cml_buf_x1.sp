cml_buf_x1 swing, delay and toggle rate, driven by a cml_buf_x1 and loaded by four

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/cml_bias.spice
.include ../cells/cml_buf_x1.spice
.param vdd=1.2
.param freq=250meg edge=20p

Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Vtail vss_dut 0 0
Xbias vrfp vrfn vdd 0 cml_bias

* ideal MCML levels into the driver only
Vin in 0 pulse({vdd - vdd/4} {vdd} 1n {edge} {edge} {0.5/freq - edge} {1/freq})
Vin_n in_n 0 pulse({vdd} {vdd - vdd/4} 1n {edge} {edge} {0.5/freq - edge} {1/freq})
Xdriver in in_n a a_n vrfp vrfn vdd 0 cml_buf_x1
Xdut a a_n y y_n vrfp vrfn vdd_dut vss_dut cml_buf_x1
Xload1 y y_n out1 out1_n vrfp vrfn vdd 0 cml_buf_x1
Xload2 y y_n out2 out2_n vrfp vrfn vdd 0 cml_buf_x1
Xload3 y y_n out3 out3_n vrfp vrfn vdd 0 cml_buf_x1
Xload4 y y_n out4 out4_n vrfp vrfn vdd 0 cml_buf_x1

.control
* settled levels and both edges at 250 MHz
tran 1p 5.5n 0 2p
meas tran y_high find v(y) at=2.9n
meas tran y_low find v(y) at=4.9n
meas tran y_n_high find v(y_n) at=4.9n
meas tran y_n_low find v(y_n) at=2.9n
let swing_y = y_high - y_low
let swing_y_n = y_n_high - y_n_low
let swing = swing_y lt swing_y_n ? swing_y : swing_y_n
let swing_mv = 1000 * swing

meas tran in_rise when v(a)=v(a_n) cross=1
meas tran out_rise when v(y)=v(y_n) cross=1
meas tran in_fall when v(a)=v(a_n) cross=2
meas tran out_fall when v(y)=v(y_n) cross=2
let delay_rise = out_rise - in_rise
let delay_fall = out_fall - in_fall
let delay_ps = 1e12 * (delay_rise gt delay_fall ? delay_rise : delay_fall)

meas tran tail avg i(vtail) from=1n to=5n
meas tran supply avg i(vdut) from=1n to=5n
let tail_ua = 1e6 * tail
let supply_ua = -1e6 * supply

print swing_mv delay_ps tail_ua supply_ua

* toggle rate by bisection, a fixed count of steps
setplot const
let swing_two_thirds = 2 / 3 * tran1.swing
let low_ghz = 1
let high_ghz = 10
repeat 8
  setplot const
  let trial_ghz = (low_ghz + high_ghz) / 2
  let trial_hz = 1e9 * trial_ghz
  let stop = 1n + 8 / trial_hz
  let from = 1n + 6 / trial_hz
  alterparam freq = $&trial_hz
  reset
  tran 1p $&stop 0 2p
  meas tran peak max v(y) from=$&from to=$&stop
  meas tran trough min v(y) from=$&from to=$&stop
  if (peak - trough) ge swing_two_thirds
    let const.low_ghz = trial_ghz
  else
    let const.high_ghz = trial_ghz
  end
end
setplot const
let toggle_ghz = low_ghz
print toggle_ghz
.endc

.end

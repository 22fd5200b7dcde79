cml2cmos duty cycle at 1 GHz and toggle rate, driven by a cml_buf_x1 and loaded by four sg13g2_inv_1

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

* ideal MCML levels into the driver only
Vin in 0 pulse({vdd - vdd/4} {vdd} 1n {edge} {edge} {0.5/freq - edge} {1/freq})
Vin_n in_n 0 pulse({vdd} {vdd - vdd/4} 1n {edge} {edge} {0.5/freq - edge} {1/freq})
Xdriver in in_n a a_n vrfp vrfn vdd 0 cml_buf_x1
Xdut a a_n y vdd_dut 0 cml2cmos
Xload1 out1 y vdd 0 sg13g2_inv_1
Xload2 out2 y vdd 0 sg13g2_inv_1
Xload3 out3 y vdd 0 sg13g2_inv_1
Xload4 out4 y vdd 0 sg13g2_inv_1

.control
set num_threads=1

* duty cycle over the seventh period at 1 GHz
tran 1p 9n 0 2p
meas tran supply avg v(vdd) from=1n to=9n
let half = supply / 2
meas tran rise_at when v(y)=$&half rise=1 td=7n
meas tran fall_at when v(y)=$&half fall=1 td=$&rise_at
let duty_pct = 100 * (fall_at - rise_at) / 1n
meas tran current avg i(vdut) from=1n to=9n
let supply_ua = -1e6 * current
print duty_pct supply_ua

* toggle rate by bisection, a fixed count of steps
setplot const
let top = 0.9 * tran1.supply
let bottom = 0.1 * tran1.supply
let low_ghz = 0.5
let high_ghz = 6.9
repeat 7
  setplot const
  let trial_ghz = (low_ghz + high_ghz) / 2
  let trial_hz = 1e9 * trial_ghz
  let stop = 1n + 10 / trial_hz
  let from = 1n + 6 / trial_hz
  alterparam freq = $&trial_hz
  reset
  tran 1p $&stop 0 2p
  meas tran peak max v(y) from=$&from to=$&stop
  meas tran trough min v(y) from=$&from to=$&stop
  if (peak ge top) & (trough le bottom)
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

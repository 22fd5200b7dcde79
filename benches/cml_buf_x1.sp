cml_buf_x1 swing, delay and toggle rate, driven by a cml_buf_x1 and loaded by four

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/cml_bias.spice
.include ../cells/cml_buf_x1.spice
.param vdd=1.2
.param freq=1g edge=20p start=0.1n

Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Vtail vss_dut 0 0
Xbias vrfp vrfn vdd 0 cml_bias

* ideal MCML levels into the driver only; sel 1 holds the input high for the levels
Vsel sel 0 0
Vin in_edge 0 pulse({vdd - vdd/4} {vdd} {start} {edge} {edge} {0.5/freq - edge} {1/freq})
Vin_n in_n_edge 0 pulse({vdd} {vdd - vdd/4} {start} {edge} {edge} {0.5/freq - edge} {1/freq})
Bin in 0 V = v(in_edge) + {vdd}/4 * v(sel)
Bin_n in_n 0 V = v(in_n_edge) - {vdd}/4 * v(sel)
Xdriver in in_n a a_n vrfp vrfn vdd 0 cml_buf_x1
* the driver's current into the input pins, for the input load
Vpin a a_pin 0
Vpin_n a_n a_pin_n 0
Xdut a_pin a_pin_n y y_n vrfp vrfn vdd_dut vss_dut cml_buf_x1
Xload1 y y_n out1 out1_n vrfp vrfn vdd 0 cml_buf_x1
Xload2 y y_n out2 out2_n vrfp vrfn vdd 0 cml_buf_x1
Xload3 y y_n out3 out3_n vrfp vrfn vdd 0 cml_buf_x1
Xload4 y y_n out4 out4_n vrfp vrfn vdd 0 cml_buf_x1

.control
set num_threads=1

* DC levels and currents with the input low and high
dc Vsel 0 1 1
let swing_y = v(y)[1] - v(y)[0]
let swing_y_n = v(y_n)[0] - v(y_n)[1]
let swing = swing_y lt swing_y_n ? swing_y : swing_y_n
let swing_mv = 1000 * swing
let tail_ua = 1e6 * mean(i(vtail))
let supply_ua = -1e6 * mean(i(vdut))
print swing_mv tail_ua supply_ua

* one rising and one falling edge from the operating point
tran 1p 1.1n 0 5p
meas tran in_rise when v(a)=v(a_n) cross=1
meas tran out_rise when v(y)=v(y_n) cross=1
meas tran in_fall when v(a)=v(a_n) cross=2
meas tran out_fall when v(y)=v(y_n) cross=2
let delay_rise = out_rise - in_rise
let delay_fall = out_fall - in_fall
let delay_ps = 1e12 * (delay_rise gt delay_fall ? delay_rise : delay_fall)
print delay_ps

* input load: the charge into A over both edges, over A's swing on both
meas tran charge_rise integ i(vpin) from=0 to=0.6n
meas tran charge_fall integ i(vpin) from=0.6n to=1.1n
meas tran a_start find v(a) at=0.09n
meas tran a_high find v(a) at=0.59n
meas tran a_end find v(a) at=1.09n
let input_ff = 1e15 * (charge_rise - charge_fall) / (2 * a_high - a_start - a_end)
print input_ff

* toggle rate by bisection between 0.15 / t_d and 0.22 / t_d, five steps; each trial runs four
* periods from the operating point and judges the swing over the last two
setplot const
let two_thirds = 2 / 3 * dc1.swing
let low_ghz = 150 / tran1.delay_ps
let high_ghz = 220 / tran1.delay_ps
let toggle_step_ghz = (high_ghz - low_ghz) / 32
print toggle_step_ghz
let passed = 0
* a delay that is not positive leaves no bracket to search
if tran1.delay_ps gt 0
  repeat 5
    setplot const
    let trial_ghz = (low_ghz + high_ghz) / 2
    let trial_hz = 1e9 * trial_ghz
    let from = 0.1n + 2 / trial_hz
    let stop = 0.1n + 4 / trial_hz
    let step = 1 / trial_hz / 60
    alterparam freq = $&trial_hz
    reset
    tran 1p $&stop 0 $&step
    meas tran peak max v(y) from=$&const.from to=$&const.stop
    meas tran trough min v(y) from=$&const.from to=$&const.stop
    if (peak - trough) ge const.two_thirds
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

sg13g2_dfrbp_1 divide-by-2 rate, clocked through sg13g2_buf_1 and loaded by four sg13g2_inv_1

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param freq=1g

Vdd vdd 0 {vdd}

* Q_N fed back to D, clocked at freq from 0.1 ns
Vclk clk_in 0 pulse(0 {vdd} 0.1n 15p 15p {0.5/freq - 15p} {1/freq})
Xclock clk clk_in vdd 0 sg13g2_buf_1
Xdut q q_n clk q_n vdd vdd 0 sg13g2_dfrbp_1
Xload1 out1 q vdd 0 sg13g2_inv_1
Xload2 out2 q vdd 0 sg13g2_inv_1
Xload3 out3 q vdd 0 sg13g2_inv_1
Xload4 out4 q vdd 0 sg13g2_inv_1

* Q starts at 1; the clock phases are given too, or the operating point falls back to gmin stepping
.nodeset v(xdut.net5)={vdd} v(xdut.net2)=0 v(xdut.net6)={vdd} v(xdut.net4)=0 v(xdut.clkneg)={vdd} v(xdut.clkpos)=0

.control
set num_threads=1

* bisection between 1.2 and 4.4 GHz, six steps, with the trials of benches/cml_dff.sp: a trial
* passes when Q - Q_N changes sign between each two of eight rising clock edges after the fourth
* and stands at least a third of the swing, VDD, from zero before each
op
let level = v(vdd) / 3
setplot const
let settled = op1.level
let low_ghz = 1.2
let high_ghz = 4.4
let toggle_step_ghz = (high_ghz - low_ghz) / 64
print toggle_step_ghz
let passed = 0
repeat 6
  setplot const
  let trial_ghz = (low_ghz + high_ghz) / 2
  let trial_hz = 1e9 * trial_ghz
  let stop = 0.1n + 12 / trial_hz
  let from = 0.1n + 4.95 / trial_hz
  let step = 1 / trial_hz / 25
  alterparam freq = $&trial_hz
  reset
  tran 1p $&stop 0 $&step
  let difference = v(q) - v(q_n)
  let divides = 1
  let sample_at = const.from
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
    let const.passed = const.passed + 1
  else
    let const.high_ghz = const.trial_ghz
  end
end
setplot const

* with no passing trial the rate lies below the bracket and is not printed, so its row fails
if passed gt 0
  let toggle_ghz = low_ghz
  print toggle_ghz
end
.endc

.end

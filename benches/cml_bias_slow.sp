cml_bias start-up from a 1 ms supply ramp and from a reference held at zero current

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/cml_bias.spice
.param vdd=1.2
.param start=1 ramp=1n hold=0

Vdd vdd 0 pwl(0 {start * vdd} {ramp} {vdd})
Xbias vrfp vrfn vdd 0 cml_bias

* clamps VRFN to VSS until 100 ns when hold is 1
Vhold hold 0 pwl(0 {hold} 100n {hold} 101n 0)
Sclamp vrfn 0 hold 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
* normal bias voltages at full supply
op
setplot const
let vrfp_normal = op1.v(vrfp)
let vrfn_normal = op1.v(vrfn)

* 1 ms supply ramp
alterparam start = 0
alterparam ramp = 1m
reset
tran 10n 1.2m 0 1u
let last = length(time) - 1
let vrfp_out = abs(v(vrfp) - vrfp_normal) gt 0.02 * vrfp_normal
let vrfn_out = abs(v(vrfn) - vrfn_normal) gt 0.02 * vrfn_normal
let ramp_settle_us = 1e6 * vecmax(time * (vrfp_out + vrfn_out gt 0))
let vrfp_error = abs(v(vrfp)[last] - vrfp_normal) / vrfp_normal
let vrfn_error = abs(v(vrfn)[last] - vrfn_normal) / vrfn_normal
let ramp_error_pct = 100 * (vrfp_error gt vrfn_error ? vrfp_error : vrfn_error)
print ramp_settle_us ramp_error_pct

* full supply from the start, VRFN clamped until 100 ns
alterparam start = 1
alterparam ramp = 1n
alterparam hold = 1
reset
tran 0.1n 400n 0 0.2n
let last = length(time) - 1
let vrfp_out = abs(v(vrfp) - vrfp_normal) gt 0.02 * vrfp_normal
let vrfn_out = abs(v(vrfn) - vrfn_normal) gt 0.02 * vrfn_normal
let release_settle_ns = 1e9 * vecmax(time * (vrfp_out + vrfn_out gt 0)) - 100
let vrfp_error = abs(v(vrfp)[last] - vrfp_normal) / vrfp_normal
let vrfn_error = abs(v(vrfn)[last] - vrfn_normal) / vrfn_normal
let release_error_pct = 100 * (vrfp_error gt vrfn_error ? vrfp_error : vrfn_error)
meas tran vrfn_held find v(vrfn) at=99n
print release_settle_ns release_error_pct
.endc

.end

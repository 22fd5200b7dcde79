cml_bias start-up from a 10 ns supply ramp and replica swing

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/cml_bias.spice
.param vdd=1.2

Vdd vdd 0 pwl(0 0 10n {vdd})
Xbias vrfp vrfn vdd 0 cml_bias

.control
set num_threads=1
tran 0.1n 300n 0 0.2n

* final values
let last = length(time) - 1
let vrfp_end = v(vrfp)[last]
let vrfn_end = v(vrfn)[last]
* the replica's swing, its high output less its low one
let swing_mv = 1000 * (v(xbias.rep_off)[last] - v(xbias.rep)[last])

* last time either bias voltage was outside 2% of its final value
let vrfp_out = abs(v(vrfp) - vrfp_end) gt 0.02 * vrfp_end
let vrfn_out = abs(v(vrfn) - vrfn_end) gt 0.02 * vrfn_end
let startup_ns = 1e9 * vecmax(time * (vrfp_out + vrfn_out gt 0))

* excursion past the final value, on the far side from where each voltage stood at the end of the ramp
let after = time ge 10n
meas tran vrfp_ramp find v(vrfp) at=10n
meas tran vrfn_ramp find v(vrfn) at=10n
let vrfp_above = vecmax(after * (v(vrfp) - vrfp_end))
let vrfp_below = vecmax(after * (vrfp_end - v(vrfp)))
let vrfn_above = vecmax(after * (v(vrfn) - vrfn_end))
let vrfn_below = vecmax(after * (vrfn_end - v(vrfn)))
let vrfp_high = vrfp_ramp gt vrfp_end
let vrfn_high = vrfn_ramp gt vrfn_end
let vrfp_pct = 100 * (vrfp_high * vrfp_below + (1 - vrfp_high) * vrfp_above) / vrfp_end
let vrfn_pct = 100 * (vrfn_high * vrfn_below + (1 - vrfn_high) * vrfn_above) / vrfn_end
let overshoot_pct = vrfp_pct gt vrfn_pct ? vrfp_pct : vrfn_pct
meas tran supply avg i(vdd) from=200n to=300n
let supply_ua = -1e6 * supply
print swing_mv startup_ns overshoot_pct vrfp_end vrfn_end supply_ua
.endc

.end

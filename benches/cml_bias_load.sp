cml_bias start-up and overshoot driving 60 cml_buf_x1 tiles and their bias tracks

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../cells/cml_bias.spice
.include ../cells/cml_buf_x1.spice
.param vdd=1.2

* fifteen tiles in a chain, each input pair driven by the tile before
.subckt tile_row in in_n VRFP VRFN VDD VSS
X1 in in_n n1 n1_n VRFP VRFN VDD VSS cml_buf_x1
X2 n1 n1_n n2 n2_n VRFP VRFN VDD VSS cml_buf_x1
X3 n2 n2_n n3 n3_n VRFP VRFN VDD VSS cml_buf_x1
X4 n3 n3_n n4 n4_n VRFP VRFN VDD VSS cml_buf_x1
X5 n4 n4_n n5 n5_n VRFP VRFN VDD VSS cml_buf_x1
X6 n5 n5_n n6 n6_n VRFP VRFN VDD VSS cml_buf_x1
X7 n6 n6_n n7 n7_n VRFP VRFN VDD VSS cml_buf_x1
X8 n7 n7_n n8 n8_n VRFP VRFN VDD VSS cml_buf_x1
X9 n8 n8_n n9 n9_n VRFP VRFN VDD VSS cml_buf_x1
X10 n9 n9_n n10 n10_n VRFP VRFN VDD VSS cml_buf_x1
X11 n10 n10_n n11 n11_n VRFP VRFN VDD VSS cml_buf_x1
X12 n11 n11_n n12 n12_n VRFP VRFN VDD VSS cml_buf_x1
X13 n12 n12_n n13 n13_n VRFP VRFN VDD VSS cml_buf_x1
X14 n13 n13_n n14 n14_n VRFP VRFN VDD VSS cml_buf_x1
X15 n14 n14_n n15 n15_n VRFP VRFN VDD VSS cml_buf_x1
.ends tile_row

Vdd vdd 0 pwl(0 0 10n {vdd})
Xbias vrfp vrfn vdd 0 cml_bias

* static input levels that follow the supply
Ein_n in_n 0 vdd 0 0.75
Xrow1 vdd in_n vrfp vrfn vdd 0 tile_row
Xrow2 vdd in_n vrfp vrfn vdd 0 tile_row
Xrow3 vdd in_n vrfp vrfn vdd 0 tile_row
Xrow4 vdd in_n vrfp vrfn vdd 0 tile_row

* Metal3 tracks and Metal4 straps, taken as 5 fF per tile on each bias net
Ctrack_p vrfp 0 300f
Ctrack_n vrfn 0 300f

.control
set num_threads=1
tran 0.1n 300n 0 0.2n

* final values
let last = length(time) - 1
let vrfp_end = v(vrfp)[last]
let vrfn_end = v(vrfn)[last]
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
print swing_mv startup_ns overshoot_pct vrfp_end vrfn_end
.endc

.end

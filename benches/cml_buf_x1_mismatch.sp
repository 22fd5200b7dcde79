cml_buf_x1 DC swing under mismatch, driven by a cml_buf_x1 and loaded by four, and the bias amplifier's margins

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.include ../cells/cml_bias.spice
.include ../cells/cml_buf_x1.spice
.param vdd=1.2

Vdd vdd 0 {vdd}
Xbias vrfp vrfn vdd 0 cml_bias

* sel 0 puts the driver's input low, sel 1 high
Vsel sel 0 0
Bin in 0 V = {vdd} - {vdd}/4 + {vdd}/4 * v(sel)
Bin_n in_n 0 V = {vdd} - {vdd}/4 * v(sel)
Xdriver in in_n a a_n vrfp vrfn vdd 0 cml_buf_x1
Xdut a a_n y y_n vrfp vrfn vdd 0 cml_buf_x1
Xload1 y y_n out1 out1_n vrfp vrfn vdd 0 cml_buf_x1
Xload2 y y_n out2 out2_n vrfp vrfn vdd 0 cml_buf_x1
Xload3 y y_n out3 out3_n vrfp vrfn vdd 0 cml_buf_x1
Xload4 y y_n out4 out4_n vrfp vrfn vdd 0 cml_buf_x1

* copies of the amplifier devices that bound VRFP, held at their operating points; extracted
* devices are renumbered, so their saturation voltages are read from these
E7g c7g 0 xbias.target 0 1
E7s c7s 0 xbias.tail_a 0 1
E7d c7d 0 xbias.amp_x 0 1
XC7 c7d c7g c7s 0 sg13_lv_nmos w=8u l=1u ng=1 mm_ok=0
E9g c9g 0 xbias.f_off 0 1
E9s c9s 0 xbias.tail_b 0 1
XC9 c7d c9g c9s 0 sg13_lv_nmos w=8u l=1u ng=1 mm_ok=0
E13g c13g 0 xbias.amp_d 0 1
XC13 c7d c13g vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 mm_ok=0
E14s c14s 0 vrfp 0 1
XC14 vdd c7d c14s 0 sg13_lv_nmos w=8u l=0.13u ng=1 mm_ok=0

.control
dc Vsel 0 1 1
let swing_y = abs(v(y)[1] - v(y)[0])
let swing_y_n = abs(v(y_n)[1] - v(y_n)[0])
let swing_mv = 1000 * (swing_y lt swing_y_n ? swing_y : swing_y_n)
print swing_mv

* saturation margins of the pair devices on amp_x, the mirror device on amp_x and the output follower
op
let margin_7 = v(xbias.amp_x) - v(xbias.tail_a) - @n.xc7.nsg13_lv_nmos[vdss]
let margin_9 = v(xbias.amp_x) - v(xbias.tail_b) - @n.xc9.nsg13_lv_nmos[vdss]
let margin_13 = v(vdd) - v(xbias.amp_x) - abs(@n.xc13.nsg13_lv_pmos[vdss])
let margin_14 = v(vdd) - v(vrfp) - @n.xc14.nsg13_lv_nmos[vdss]
let low_side = margin_7 lt margin_9 ? margin_7 : margin_9
let high_side = margin_13 lt margin_14 ? margin_13 : margin_14
let vrfp_mv = 1000 * v(vrfp)
let vrfp_low_mv = vrfp_mv - 1000 * low_side
let vrfp_high_mv = vrfp_mv + 1000 * high_side
let vrfp_margin_mv = 1000 * (low_side lt high_side ? low_side : high_side)
print vrfp_mv vrfp_low_mv vrfp_high_mv vrfp_margin_mv
.endc

.end

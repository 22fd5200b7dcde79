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

* copies of the amplifier's pair and mirror devices, held at their operating points; extracted
* devices are renumbered, so their saturation voltages are read from these
E7g c7g 0 xbias.target 0 1
E7s c7s 0 xbias.tail_a 0 1
Exd cxd 0 xbias.amp_x 0 1
Edd cdd 0 xbias.amp_d 0 1
XC7 cxd c7g c7s 0 sg13_lv_nmos w=2.665u l=1u ng=1 m=3 mm_ok=0
E6g c6g 0 xbias.rep 0 1
XC6 cdd c6g c7s 0 sg13_lv_nmos w=2.665u l=1u ng=1 m=3 mm_ok=0
E9g c9g 0 xbias.f_off 0 1
E9s c9s 0 xbias.tail_b 0 1
XC9 cxd c9g c9s 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=16 mm_ok=0
E8g c8g 0 xbias.f_vdd 0 1
XC8 cdd c8g c9s 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=16 mm_ok=0
XC13 cxd cdd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=24 mm_ok=0

.control
set num_threads=1
dc Vsel 0 1 1
let swing_y = abs(v(y)[1] - v(y)[0])
let swing_y_n = abs(v(y_n)[1] - v(y_n)[0])
let swing_mv = 1000 * (swing_y lt swing_y_n ? swing_y : swing_y_n)
print swing_mv

* saturation margins: amp_x may fall until XM7 or XM9 leaves saturation and rise until XM13
* does, and VRFP follows amp_x; XM6 and XM8 hold amp_d
op
let margin_6 = v(xbias.amp_d) - v(xbias.tail_a) - @n.xc6.nsg13_lv_nmos[vdss]
let margin_7 = v(xbias.amp_x) - v(xbias.tail_a) - @n.xc7.nsg13_lv_nmos[vdss]
let margin_8 = v(xbias.amp_d) - v(xbias.tail_b) - @n.xc8.nsg13_lv_nmos[vdss]
let margin_9 = v(xbias.amp_x) - v(xbias.tail_b) - @n.xc9.nsg13_lv_nmos[vdss]
let margin_13 = v(vdd) - v(xbias.amp_x) - abs(@n.xc13.nsg13_lv_pmos[vdss])
let low_side = margin_7 lt margin_9 ? margin_7 : margin_9
let vrfp_mv = 1000 * v(vrfp)
let vrfp_low_mv = vrfp_mv - 1000 * low_side
let vrfp_high_mv = vrfp_mv + 1000 * margin_13
let vrfp_margin_mv = 1000 * (low_side lt margin_13 ? low_side : margin_13)
let amp_margin_mv = 1000 * (margin_6 lt margin_8 ? margin_6 : margin_8)
print vrfp_mv vrfp_low_mv vrfp_high_mv vrfp_margin_mv amp_margin_mv
.endc

.end

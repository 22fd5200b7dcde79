cml2cmos duty cycle at 1 GHz under mismatch, driven by a cml_buf_x1 and loaded by four sg13g2_inv_1

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.include ../cells/cml_bias.spice
.include ../cells/cml_buf_x1.spice
.include ../cells/cml2cmos.spice
.param vdd=1.2
.param freq=1g edge=20p

Vdd vdd 0 {vdd}
Xbias vrfp vrfn vdd 0 cml_bias

* ideal MCML levels into the driver only
Vin in 0 pulse({vdd - vdd/4} {vdd} 1n {edge} {edge} {0.5/freq - edge} {1/freq})
Vin_n in_n 0 pulse({vdd} {vdd - vdd/4} 1n {edge} {edge} {0.5/freq - edge} {1/freq})
Xdriver in in_n a a_n vrfp vrfn vdd 0 cml_buf_x1
Xdut a a_n y vdd 0 cml2cmos
Xload1 out1 y vdd 0 sg13g2_inv_1
Xload2 out2 y vdd 0 sg13g2_inv_1
Xload3 out3 y vdd 0 sg13g2_inv_1
Xload4 out4 y vdd 0 sg13g2_inv_1

.control
set num_threads=1
tran 1p 9n 0 2p
meas tran supply avg v(vdd) from=1n to=9n
let half = supply / 2
meas tran rise_at when v(y)=$&half rise=1 td=7n
meas tran fall_at when v(y)=$&half fall=1 td=$&rise_at
let duty_pct = 100 * (fall_at - rise_at) / 1n
print duty_pct
.endc

.end

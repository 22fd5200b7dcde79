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

* ideal MCML levels into the driver only, from 0.1 ns
Vin in 0 pulse({vdd - vdd/4} {vdd} 0.1n {edge} {edge} {0.5/freq - edge} {1/freq})
Vin_n in_n 0 pulse({vdd} {vdd - vdd/4} 0.1n {edge} {edge} {0.5/freq - edge} {1/freq})
Xdriver in in_n a a_n vrfp vrfn vdd 0 cml_buf_x1
Xdut a a_n y vdd 0 cml2cmos
Xload1 out1 y vdd 0 sg13g2_inv_1
Xload2 out2 y vdd 0 sg13g2_inv_1
Xload3 out3 y vdd 0 sg13g2_inv_1
Xload4 out4 y vdd 0 sg13g2_inv_1

* A starts low, so the inverter chain starts with Y low
.nodeset v(xdut.o)={vdd} v(xdut.x1)=0 v(xdut.x2)={vdd} v(y)=0

.control
set num_threads=1

* duty cycle over the second period
tran 1p 2.6n 0 10p
meas tran supply avg v(vdd) from=0.1n to=2.6n
let half = supply / 2
meas tran rise_at when v(y)=$&half rise=2
meas tran fall_at when v(y)=$&half fall=2
let duty_pct = 100 * (fall_at - rise_at) / 1n
print duty_pct
.endc

.end

cml_buf_x1 delay from A to Y at one fanout of cml_buf_x1 inputs, driven by a cml_buf_x1

{{header}}
{{netlists}}

Vdd vdd 0 {{vdd}}
Xbias vrfp vrfn vdd 0 cml_bias

* one rising and one falling edge from the operating point, as in benches/cml_buf_x1.sp
Vin in 0 pulse({{low}} {{vdd}} 0.1n 20p 20p 480p 1n)
Vin_n in_n 0 pulse({{vdd}} {{low}} 0.1n 20p 20p 480p 1n)
Xdriver in in_n a a_n vrfp vrfn vdd 0 cml_buf_x1
Xdut a a_n y y_n vrfp vrfn vdd 0 cml_buf_x1
{{loads}}

.control
set num_threads=1
tran 1p 1.1n 0 5p
meas tran in_rise when v(a)=v(a_n) cross=1
meas tran out_rise when v(y)=v(y_n) cross=1
meas tran in_fall when v(a)=v(a_n) cross=2
meas tran out_fall when v(y)=v(y_n) cross=2
let rise_ps = 1e12 * (out_rise - in_rise)
let fall_ps = 1e12 * (out_fall - in_fall)
echo result rise_ps = $&rise_ps
echo result fall_ps = $&fall_ps
.endc

.end

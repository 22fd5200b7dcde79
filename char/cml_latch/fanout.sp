cml_latch delay from D to Q while CLK is 1, at one fanout of cml_buf_x1 inputs

{{header}}
{{netlists}}

Vdd vdd 0 {{vdd}}
Xbias vrfp vrfn vdd 0 cml_bias

* CLK held at 1 through cml_clkbuf, D driven by a cml_buf_x1 from an ideal pulse
Vclk_in clk_in 0 {{vdd}}
Vclk_in_n clk_in_n 0 {{low}}
Xclock clk_in clk_in_n clk clk_n vrfp vrfn vdd 0 cml_clkbuf
Vin in 0 pulse({{low}} {{vdd}} 0.5n 20p 20p 980p 2n)
Vin_n in_n 0 pulse({{vdd}} {{low}} 0.5n 20p 20p 980p 2n)
Xdata in in_n a a_n vrfp vrfn vdd 0 cml_buf_x1
Xdut a a_n clk clk_n y y_n vrfp vrfn vdd 0 cml_latch
{{loads}}

.nodeset v(y)={{low}} v(y_n)={{vdd}}

.control
set num_threads=1
tran 1p 2.2n 0 5p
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

cml_dff delay from CLK to Q at one fanout of cml_buf_x1 inputs, CLK and D each driven by a cml_buf_x1

{{header}}
{{netlists}}

Vdd vdd 0 {{vdd}}
Xbias vrfp vrfn vdd 0 cml_bias

* D turns to 1 at 0.3 ns and to 0 at 1.3 ns; CLK rises at 0.8 and 1.8 ns, so Q rises and then falls
Vclk clk_in 0 pulse({{low}} {{vdd}} 0.8n 20p 20p 480p 1n)
Vclk_n clk_in_n 0 pulse({{vdd}} {{low}} 0.8n 20p 20p 480p 1n)
Vd d_in 0 pulse({{low}} {{vdd}} 0.3n 20p 20p 980p 2n)
Vd_n d_in_n 0 pulse({{vdd}} {{low}} 0.3n 20p 20p 980p 2n)
Xclock clk_in clk_in_n clk clk_n vrfp vrfn vdd 0 cml_buf_x1
Xdata d_in d_in_n d d_n vrfp vrfn vdd 0 cml_buf_x1
Xdut d d_n clk clk_n y y_n vrfp vrfn vdd 0 cml_dff
{{loads}}

* Q starts at 0 and the master holds 0 while CLK is 0
.ic v(y)={{low}} v(y_n)={{vdd}}
.nodeset v(xdut.m)={{low}} v(xdut.m_n)={{vdd}}

.control
set num_threads=1
tran 1p 2.4n 0 5p
meas tran clock_first when v(clk)=v(clk_n) cross=1
meas tran out_rise when v(y)=v(y_n) cross=1
meas tran clock_second when v(clk)=v(clk_n) cross=3
meas tran out_fall when v(y)=v(y_n) cross=2
let rise_ps = 1e12 * (out_rise - clock_first)
let fall_ps = 1e12 * (out_fall - clock_second)
echo result rise_ps = $&rise_ps
echo result fall_ps = $&fall_ps
.endc

.end

.subckt cml_dff D D_N CLK CLK_N Q Q_N VRFP VRFN VDD VSS
* one clock buffer for both latches, at the latch's clock levels
Xclock CLK CLK_N clock clock_n VRFP VRFN VDD VSS cml_clkbuf

* master open while CLK is 0, slave while CLK is 1
Xmaster D D_N clock_n clock m m_n VRFP VRFN VDD VSS cml_latch
Xslave m m_n clock clock_n Q Q_N VRFP VRFN VDD VSS cml_latch
.ends cml_dff

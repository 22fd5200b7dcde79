.subckt cml_dff D D_N CLK CLK_N Q Q_N VRFP VRFN VDD VSS
* master open while CLK is 0, slave while CLK is 1
Xmaster D D_N CLK_N CLK m m_n VRFP VRFN VDD VSS cml_latch
Xslave m m_n CLK CLK_N Q Q_N VRFP VRFN VDD VSS cml_latch
.ends cml_dff

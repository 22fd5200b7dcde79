.subckt cml_latch D D_N CLK CLK_N Q Q_N VRFP VRFN VDD VSS
* a device drawn as fingers is written as one finger times m
* sample pair, open while CLK is 1
XM1 Q_N D sample VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3
XM2 Q D_N sample VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3

* hold pair, cross-coupled, open while CLK_N is 1
XM3 Q_N Q hold VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3
XM4 Q Q_N hold VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=3

* clock pair, in triode as a switch
XM5 sample CLK tail VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=4
XM6 hold CLK_N tail VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=4

* tail, the buffer's unit
XM7 tail VRFN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=4

* loads a little wider than the buffer's, for room above the swing floor under mismatch
XM8 Q_N VRFP VDD VDD sg13_lv_pmos w=0.84u l=0.26u ng=1 m=2
XM9 Q VRFP VDD VDD sg13_lv_pmos w=0.84u l=0.26u ng=1 m=2
.ends cml_latch

.subckt cml_clkbuf A A_N Y Y_N VRFP VRFN VDD VSS
* the buffer's tail; a pair of four 1/0.13 um fingers a side, whose lower VGS keeps the tail
* saturated, and loads narrower than the buffer's, so that Y swings about 0.4 VDD
XM1 Y_N A tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XM2 Y A_N tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XM3 tail VRFN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=4
XM4 Y_N VRFP VDD VDD sg13_lv_pmos w=0.7u l=0.26u ng=1 m=2
XM5 Y VRFP VDD VDD sg13_lv_pmos w=0.7u l=0.26u ng=1 m=2
.ends cml_clkbuf

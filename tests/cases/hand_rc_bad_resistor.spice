* cml_buf_x1, extracted by Magic
.subckt cml_buf_x1 A A_N Y Y_N VRFP VRFN VDD VSS
X0 VDD__t1 VRFP__t0 Y_N__t1 VDD__t0 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 VSS__t1 VRFN__t0 tail VSS__t1 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=2u l=0.25u pre_layout=0
X2 Y__t0 VRFP__t0 VDD__t1 VDD__t0 sg13_lv_pmos ad=0.17p pd=1.68u as=0.1p ps=0.88u w=0.5u l=0.13u pre_layout=0
X6 VDD__t1 VRFP__t0 Y__t2 VDD__t0 sg13_lv_pmos ad=0.1p pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 tail__t0 A__t0 Y_N__t0 VSS__t0 sg13_lv_nmos ad=0.171p pd=1.28u as=0.306p ps=2.48u w=0.9u l=0.13u pre_layout=0
X4 Y__t1 A_N__t0 tail__t0 VSS__t0 sg13_lv_nmos ad=0.306p pd=2.48u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
Rw0 VRFN VRFN__t0 33.6
Rw1 A_N A_N__t0 24.2
Rw2 A A__t0 24.2
Rw3 Y Y__t1 18.5.1
Rw4 Y Y__t0 15.6
Rw5 Y__t0 Y__t2 10
Rw6 Y_N Y_N__t0 18.5
Rw7 Y_N Y_N__t1 15.6
Rw8 VRFP VRFP__t0 26
Rw9 VDD VDD__t1 6.2
Rw10 VDD VDD__t0 4.3
Rw11 VSS VSS__t0 68
Rw12 VSS VSS__t1 6.4
Rw13 tail tail__t0 15.2
Cw0 A_N__t0 A__t0 1.7e-16
Cw1 A_N__t0 Y__t0 8e-17
Cw2 A__t0 Y_N__t0 8e-17
Cw3 A__t0 VSS 1.2e-16
Cw4 A_N__t0 VSS 1.2e-16
Cw5 VDD__t0 Y__t1 9e-17
Cw6 VDD__t0 Y_N__t1 9e-17
Cw7 VRFP__t0 Y__t2 6e-17
Cw8 VRFP__t0 Y_N__t0 6e-17
Cw9 VSS Y__t1 1.2e-16
Cw10 VSS Y_N__t1 1.2e-16
Cw11 Y_N__t0 Y__t0 3e-17
Cw12 Y__t1 tail__t0 3.5e-17
Cw13 Y_N__t1 tail__t0 3.5e-17
Cw14 Y__t0 Y__t2 2e-17
.ends cml_buf_x1

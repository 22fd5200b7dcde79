* cml_buf_x1, extracted by Magic
.subckt cml_buf_x1 A A_N Y Y_N VRFP VRFN VDD VSS
X0 VDD VRFP Y_N VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 tail VRFN VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=0.25u pre_layout=0
X2 Y VRFP VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 tail A Y_N VSS sg13_lv_nmos ad=0.171p pd=1.28u as=0.306p ps=2.48u w=0.9u l=0.13u pre_layout=0
X4 Y A_N tail VSS sg13_lv_nmos ad=0.306p pd=2.48u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
Cw0 A A_N 1.5e-16
Cw1 A_N Y 1e-16
Cw2 VDD Y 0.2f
Cw3 VSS Y_N 4e-16
Cw4 Y Y_N 5e-17
Cw5 Y_N tail 3e-17
.ends cml_buf_x1

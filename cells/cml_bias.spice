.subckt cml_bias VRFP VRFN VDD VSS
* reference current and tail diode
XR1 VDD VRFN VSS rppd w=0.5u l=16u
XM1 VRFN VRFN VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1

* replica half-circuit, its inputs at VDD and VDD - VDD/4
XM2 rep VRFP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM3 rep VDD rep_tail VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XM4 VDD target rep_tail VSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XM5 rep_tail VRFN VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1

* target at VDD - VDD/4
XR2 VDD target VSS rppd w=0.5u l=16u
XR3 target divider_1 VSS rppd w=0.5u l=16u
XR4 divider_1 divider_2 VSS rppd w=0.5u l=16u
XR5 divider_2 VSS VSS rppd w=0.5u l=16u

* amplifier
XM6 amp_tail VRFN VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1
XM7 mirror_a target amp_tail VSS sg13_lv_nmos w=4u l=0.3u ng=1
XM8 mirror_b rep amp_tail VSS sg13_lv_nmos w=4u l=0.3u ng=1
XM9 mirror_a mirror_a VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XM10 mirror_b mirror_b VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XM11 sink mirror_a VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XM12 VRFP mirror_b VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
* the output sink is 10% wider than its diode to make up for its lower drain voltage
XM13 sink sink VSS VSS sg13_lv_nmos w=0.9u l=0.5u ng=1
XM14 VRFP sink VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* compensation
XM15 VSS VRFP VSS VSS sg13_lv_nmos w=4u l=6u ng=1
.ends cml_bias

.subckt cml_bias VRFP VRFN VDD VSS
* a device drawn as fingers is written as one finger times m
* reference current and tail diode, two tail units
XR1 VDD VRFN VSS rppd w=0.5u l=8u
XM1 VRFN VRFN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=8

* replica, eight copies of the buffer with A at VDD and A_N at VDD - VDD/4
Xrep1 VDD target rep_off rep VRFP VRFN VDD VSS cml_buf_x1
Xrep2 VDD target rep_off rep VRFP VRFN VDD VSS cml_buf_x1
Xrep3 VDD target rep_off rep VRFP VRFN VDD VSS cml_buf_x1
Xrep4 VDD target rep_off rep VRFP VRFN VDD VSS cml_buf_x1
Xrep5 VDD target rep_off rep VRFP VRFN VDD VSS cml_buf_x1
Xrep6 VDD target rep_off rep VRFP VRFN VDD VSS cml_buf_x1
Xrep7 VDD target rep_off rep VRFP VRFN VDD VSS cml_buf_x1
Xrep8 VDD target rep_off rep VRFP VRFN VDD VSS cml_buf_x1

* target at VDD - VDD/4
XR2 VDD target VSS rppd w=0.5u l=16u
XR3 target divider_1 VSS rppd w=0.5u l=16u
XR4 divider_1 divider_2 VSS rppd w=0.5u l=16u
XR5 divider_2 VSS VSS rppd w=0.5u l=16u

* level shift of VDD and the replica's high output
XM2 VDD VDD f_vdd VSS sg13_lv_nmos w=2.665u l=2u ng=1 m=3
XM3 VDD rep_off f_off VSS sg13_lv_nmos w=2.665u l=2u ng=1 m=3
XM4 f_vdd VRFN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XM5 f_off VRFN VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* amplifier, two input pairs on one mirror; the pair on rep and target has the larger tail, so
* that it wins when the replica is starved at start-up
XM6 amp_d rep tail_a VSS sg13_lv_nmos w=2.665u l=1u ng=1 m=3
XM7 amp_x target tail_a VSS sg13_lv_nmos w=2.665u l=1u ng=1 m=3
XM8 amp_d f_vdd tail_b VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=16
XM9 amp_x f_off tail_b VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=16
XM10 tail_a VRFN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=3
XM11 tail_b VRFN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=2
XM12 amp_d amp_d VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=24
XM13 amp_x amp_d VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=24

* output follower
XM14 VDD amp_x VRFP VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=2
XM15 VRFP VRFN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=4

* compensation
XM16 VSS amp_x VSS VSS sg13_lv_nmos w=3u l=6u ng=1 m=2
XM17 VSS VRFP VSS VSS sg13_lv_nmos w=3u l=5u ng=1 m=10
.ends cml_bias

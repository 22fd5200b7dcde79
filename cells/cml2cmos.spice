.subckt cml2cmos A A_N Y VDD VSS
* input pair on a tail held on by VDD
XM1 p A_N s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XM2 o A s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XM3 s VDD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=2
* mirror load
XM4 p p VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=2
XM5 o p VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=2
* inverter chain
XM6 x1 o VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM7 x1 o VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM8 x2 x1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=2
XM9 x2 x1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2
XM10 Y x2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
XM11 Y x2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=3
.ends cml2cmos

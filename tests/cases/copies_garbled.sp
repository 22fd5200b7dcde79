copies with XC9 cut short
XC7 cxd c7g c7s 0 sg13_lv_nmos w=2.665u l=1u ng=1 m=3 mm_ok=0
XC6 cdd c6g c7s 0 sg13_lv_nmos w=2.665u l=1u ng=1 m=3 mm_ok=0
XC9 cxd c9g c9s 0 sg13_lv_nmos
XC8 cdd c8g c9s 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=16 mm_ok=0
XC13 cxd cdd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=24 mm_ok=0

PTAT bias

.subckt bias VDD VSS IFE IOTA IVCM

* PMOS mirror
xmp1 p p VDD VDD sg13_lv_pmos w=2u l=8u
xmp2 nc p VDD VDD sg13_lv_pmos w=2u l=8u

* NMOS pair with cascodes
xmc1 nc nc n1 VSS sg13_lv_nmos w=1u l=4u
xmn1 n1 n1 VSS VSS sg13_lv_nmos w=10u l=2u
xmc2 p nc d2 VSS sg13_lv_nmos w=20u l=1u
xmn2a d2 n1 r VSS sg13_lv_nmos w=10u l=2u
xmn2b d2 n1 r VSS sg13_lv_nmos w=10u l=2u
xmn2c d2 n1 r VSS sg13_lv_nmos w=10u l=2u
xmn2d d2 n1 r VSS sg13_lv_nmos w=10u l=2u
xmn2e d2 n1 r VSS sg13_lv_nmos w=10u l=2u
xmn2f d2 n1 r VSS sg13_lv_nmos w=10u l=2u
xmn2g d2 n1 r VSS sg13_lv_nmos w=10u l=2u
xmn2h d2 n1 r VSS sg13_lv_nmos w=10u l=2u
xr1 r VSS VSS rppd w=0.5u l=135u

* outputs
xmo1 IFE p VDD VDD sg13_lv_pmos w=2u l=8u
xmo2 IOTA p VDD VDD sg13_lv_pmos w=2u l=8u
xmo3 IVCM p VDD VDD sg13_lv_pmos w=2u l=8u

* start-up
xms1 start p VDD VDD sg13_lv_pmos w=1u l=8u
xms2 start p sd1 VSS sg13_lv_nmos w=0.15u l=10u
xms3 sd1 p sd2 VSS sg13_lv_nmos w=0.15u l=10u
xms4 sd2 p sd3 VSS sg13_lv_nmos w=0.15u l=10u
xms5 sd3 p VSS VSS sg13_lv_nmos w=0.15u l=10u
xms6 n1 start VDD VDD sg13_lv_pmos w=0.5u l=2u

.ends

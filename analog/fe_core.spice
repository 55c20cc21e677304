* Front-end bank and bipolar array

.subckt fe_core VDD VSS VBANK I1 I8 Q1 Q8

* bank centre and ring
xb1 I1 VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ 80 um2 of gate for matching, W/L 1.25 stays saturated at 0.34 V VSD (top code, ss_cold)
xb8_1 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ as xb1
xb8_2 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ as xb1
xb8_3 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ as xb1
xb8_4 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ as xb1
xb8_5 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ as xb1
xb8_6 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ as xb1
xb8_7 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ as xb1
xb8_8 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ as xb1

* bank dummies
xbd1 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off
xbd2 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off
xbd3 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off
xbd4 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off
xbd5 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off
xbd6 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off
xbd7 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off
xbd8 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off
xbd9 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off
xbd10 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off
xbd11 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off
xbd12 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off
xbd13 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off
xbd14 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off
xbd15 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off
xbd16 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u $ dummy, as xb1, tied off

* npn centre and ring
* Self-heating is off (selft=0): with it, the kit's thermal network stops the transient
* at the steering swaps at -40 and 125 C (timestep too small). Its DC effect on dVBE
* is measured by the fe_dc bench against a run with it on.
xq1 Q1 Q1 VSS VSS npn13G2 Nx=4 selft=0 $ Nx 4 keeps series resistance and self-heating under 0.1 % of dVBE
xq8_1 Q8 Q8 VSS VSS npn13G2 Nx=4 selft=0 $ as xq1
xq8_2 Q8 Q8 VSS VSS npn13G2 Nx=4 selft=0 $ as xq1
xq8_3 Q8 Q8 VSS VSS npn13G2 Nx=4 selft=0 $ as xq1
xq8_4 Q8 Q8 VSS VSS npn13G2 Nx=4 selft=0 $ as xq1
xq8_5 Q8 Q8 VSS VSS npn13G2 Nx=4 selft=0 $ as xq1
xq8_6 Q8 Q8 VSS VSS npn13G2 Nx=4 selft=0 $ as xq1
xq8_7 Q8 Q8 VSS VSS npn13G2 Nx=4 selft=0 $ as xq1
xq8_8 Q8 Q8 VSS VSS npn13G2 Nx=4 selft=0 $ as xq1

* npn dummies
* Dummies carry no current, so their self-heating network is off (selft=0) to avoid the stall at zero current.
xqd1 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1
xqd2 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1
xqd3 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1
xqd4 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1
xqd5 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1
xqd6 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1
xqd7 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1
xqd8 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1
xqd9 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1
xqd10 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1
xqd11 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1
xqd12 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1
xqd13 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1
xqd14 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1
xqd15 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1
xqd16 VSS VSS VSS VSS npn13G2 Nx=4 selft=0 $ dummy, as xq1

.ends

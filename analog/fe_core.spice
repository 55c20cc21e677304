Front-end bank and bipolar array

.subckt fe_core VDD VSS VBANK I1 I8 Q1 Q8

* bank centre and ring
xb1 I1 VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xb8_1 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xb8_2 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xb8_3 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xb8_4 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xb8_5 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xb8_6 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xb8_7 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xb8_8 I8 VBANK VDD VDD sg13_lv_pmos w=10u l=8u

* bank dummies
xbd1 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u
xbd2 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u
xbd3 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u
xbd4 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u
xbd5 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u
xbd6 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u
xbd7 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u
xbd8 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u
xbd9 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u
xbd10 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u
xbd11 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u
xbd12 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u
xbd13 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u
xbd14 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u
xbd15 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u
xbd16 VDD VDD VDD VDD sg13_lv_pmos w=10u l=8u

* npn centre and ring
xq1 Q1 Q1 VSS VSS npn13G2 Nx=4
xq8_1 Q8 Q8 VSS VSS npn13G2 Nx=4
xq8_2 Q8 Q8 VSS VSS npn13G2 Nx=4
xq8_3 Q8 Q8 VSS VSS npn13G2 Nx=4
xq8_4 Q8 Q8 VSS VSS npn13G2 Nx=4
xq8_5 Q8 Q8 VSS VSS npn13G2 Nx=4
xq8_6 Q8 Q8 VSS VSS npn13G2 Nx=4
xq8_7 Q8 Q8 VSS VSS npn13G2 Nx=4
xq8_8 Q8 Q8 VSS VSS npn13G2 Nx=4

* npn dummies
xqd1 VSS VSS VSS VSS npn13G2 Nx=4 selft=0
xqd2 VSS VSS VSS VSS npn13G2 Nx=4 selft=0
xqd3 VSS VSS VSS VSS npn13G2 Nx=4 selft=0
xqd4 VSS VSS VSS VSS npn13G2 Nx=4 selft=0
xqd5 VSS VSS VSS VSS npn13G2 Nx=4 selft=0
xqd6 VSS VSS VSS VSS npn13G2 Nx=4 selft=0
xqd7 VSS VSS VSS VSS npn13G2 Nx=4 selft=0
xqd8 VSS VSS VSS VSS npn13G2 Nx=4 selft=0
xqd9 VSS VSS VSS VSS npn13G2 Nx=4 selft=0
xqd10 VSS VSS VSS VSS npn13G2 Nx=4 selft=0
xqd11 VSS VSS VSS VSS npn13G2 Nx=4 selft=0
xqd12 VSS VSS VSS VSS npn13G2 Nx=4 selft=0
xqd13 VSS VSS VSS VSS npn13G2 Nx=4 selft=0
xqd14 VSS VSS VSS VSS npn13G2 Nx=4 selft=0
xqd15 VSS VSS VSS VSS npn13G2 Nx=4 selft=0
xqd16 VSS VSS VSS VSS npn13G2 Nx=4 selft=0

* wire loads
xcq1 Q1 VSS cparasitic c=10f
xcq8 Q8 VSS cparasitic c=10f
xci1 I1 VSS cparasitic c=5f
xci8 I8 VSS cparasitic c=5f

.ends

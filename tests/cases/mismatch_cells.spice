* Cells for the mismatch tests
* core
.subckt core VDD VSS Q1
X1 Q1 VB VDD VDD sg13_lv_pmos w=10u l=8u
X2 Q1 Q1 VSS VSS npn13g2 nx=4
+ selft=0
Cw0 Q1 VSS 1f
.ends core

* inverter used twice
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends sg13g2_inv_1

* latch
.subckt latch VDD VSS A B
xa B A VDD VSS sg13g2_inv_1
xb A B VDD VSS sg13g2_inv_1
xc A VSS cap_cmim w=4.47u l=4.47u
xr A B VSS rppd w=0.5u l=5u
xw B VSS cparasitic c=2f
.ends latch

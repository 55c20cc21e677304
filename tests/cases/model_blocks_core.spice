* A front-end core in the form of the extracted netlist with selft=0, written for
* tests/test_model_blocks.py: Q1, two Q8 units, two dummies, one continued line
.subckt fe_core VDD VSS VBANK I1 I8 Q1 Q8
X0 VDD VDD VDD VDD sg13_lv_pmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=8u pre_layout=0
X1 I8 VBANK VDD VDD sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=8u pre_layout=0
X25 VSS VSS VSS VSS npn13g2 nx=4 selft=0
X26 VSS VSS VSS VSS npn13g2 nx=4 selft=0
X41 Q8 Q8 VSS VSS npn13g2 nx=4 selft=0
X42 Q8 Q8 VSS VSS npn13g2
+ nx=4 selft=0
Xq1 Q1 Q1 VSS VSS npn13g2 nx=4 selft=0
.ends

* Extracted netlist in Magic's form, written by hand for the selft tests
.subckt fe_core VDD VSS VBANK I1 I8 Q1 Q8
X0 VDD VDD VDD VDD sg13_lv_pmos ad=3.4p pd=20.68u as=0.4963n ps=1.85944m w=10u l=8u pre_layout=0
X1 I8 VBANK VDD VDD sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=8u pre_layout=0
X25 VSS VSS VSS VSS npn13g2 nx=4
X41 Q8 Q8 VSS VSS npn13g2
+ nx=4
Xq1 Q1 Q1 VSS VSS NPN13G2 nx=4
Xnpn7 Q8 Q8 VSS VSS npn13g2l nx=4
Cw0 I1 I8 4.1242e-16
Cw8 Q1 VSS 8.30466e-15
.ends fe_core

* A stand-in for the kit's standard-cell netlist, written for tests/test_model_blocks.py
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends

.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
.ends

.subckt sg13g2_buf_16 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=4.44u l=130.00n ng=6
.ends

* Floating-point trim DAC

.subckt fe_trim VDD VSS IFE T5 T4 T3 T2 T1 T0 VBANK

* reference diode and cascode
xmr1 nr nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit, eight carry IFE
xmr2 nr nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmr3 nr nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmr4 nr nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmr5 nr nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmr6 nr nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmr7 nr nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmr8 nr nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmrc IFE IFE nr VSS sg13_lv_nmos w=4u l=2u $ eight cascode widths, sets the sinks' VDS to nr

* fixed sinks
xmf1 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit, sixteen give the 16 of 16+m
xmf2 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmf3 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmf4 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmf5 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmf6 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmf7 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmf8 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmf9 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmf10 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmf11 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmf12 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmf13 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmf14 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmf15 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xmf16 sf nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xcf cf IFE sf VSS sg13_lv_nmos w=8u l=2u $ cascode, width per unit as xmrc
xsf VBANK VDD cf VSS sg13_lv_nmos w=2u l=0.5u $ always on, gives the fixed group the same path as the mantissa groups

* mantissa bit 0
xm0_1 s0 nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit, 1 for weight 1
xc0 c0 IFE s0 VSS sg13_lv_nmos w=0.5u l=2u $ cascode, width per unit as xmrc
xs0 VBANK T0 c0 VSS sg13_lv_nmos w=2u l=0.5u $ switch, drop under 5 mV at 1 uA

* mantissa bit 1
xm1_1 s1 nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit, 2 for weight 2
xm1_2 s1 nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xc1 c1 IFE s1 VSS sg13_lv_nmos w=1u l=2u $ cascode, width per unit as xmrc
xs1 VBANK T1 c1 VSS sg13_lv_nmos w=2u l=0.5u $ switch, drop under 5 mV at 1 uA

* mantissa bit 2
xm2_1 s2 nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit, 4 for weight 4
xm2_2 s2 nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xm2_3 s2 nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xm2_4 s2 nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xc2 c2 IFE s2 VSS sg13_lv_nmos w=2u l=2u $ cascode, width per unit as xmrc
xs2 VBANK T2 c2 VSS sg13_lv_nmos w=2u l=0.5u $ switch, drop under 5 mV at 1 uA

* mantissa bit 3
xm3_1 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit, 8 for weight 8
xm3_2 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xm3_3 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xm3_4 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xm3_5 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xm3_6 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xm3_7 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xm3_8 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u $ sink unit
xc3 c3 IFE s3 VSS sg13_lv_nmos w=4u l=2u $ cascode, width per unit as xmrc
xs3 VBANK T3 c3 VSS sg13_lv_nmos w=2u l=0.5u $ switch, drop under 5 mV at 1 uA

* exponent decode
xand ebn T5 T4 VDD VSS sg13g2_and2_1
xor eqn T5 T4 VDD VSS sg13g2_or2_1

* bank diode, exponent connects 8, 4, 2 or 1 units
xpa da VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ bank unit, so the ratio to the bank is 1:1 per unit
xwa VBANK VSS da VDD sg13_lv_pmos w=12u l=0.3u $ always on, like the other switches, 40 mV at 3.9 uA and ss_cold
xpb db VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ bank unit
xwb VBANK ebn db VDD sg13_lv_pmos w=12u l=0.3u $ as xwa
xpc1 dc VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ bank unit
xpc2 dc VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ bank unit
xwc VBANK T5 dc VDD sg13_lv_pmos w=12u l=0.3u $ as xwa
xpd1 dd VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ bank unit
xpd2 dd VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ bank unit
xpd3 dd VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ bank unit
xpd4 dd VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ bank unit
xwd VBANK eqn dd VDD sg13_lv_pmos w=12u l=0.3u $ as xwa

* wire loads
xcv VBANK VSS cparasitic c=10f $ bank gate line to the core, estimated

.ends

Floating-point trim DAC

.subckt fe_trim VDD VSS IFE T5 T4 T3 T2 T1 T0 VBANK

* reference diode, eight units
xmr1 nr nr VSS VSS sg13_lv_nmos w=1u l=4u
xmr2 nr nr VSS VSS sg13_lv_nmos w=1u l=4u
xmr3 nr nr VSS VSS sg13_lv_nmos w=1u l=4u
xmr4 nr nr VSS VSS sg13_lv_nmos w=1u l=4u
xmr5 nr nr VSS VSS sg13_lv_nmos w=1u l=4u
xmr6 nr nr VSS VSS sg13_lv_nmos w=1u l=4u
xmr7 nr nr VSS VSS sg13_lv_nmos w=1u l=4u
xmr8 nr nr VSS VSS sg13_lv_nmos w=1u l=4u
xmrc IFE IFE nr VSS sg13_lv_nmos w=4u l=2u

* fixed sinks, sixteen units
xmf1 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xmf2 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xmf3 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xmf4 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xmf5 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xmf6 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xmf7 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xmf8 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xmf9 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xmf10 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xmf11 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xmf12 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xmf13 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xmf14 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xmf15 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xmf16 sf nr VSS VSS sg13_lv_nmos w=1u l=4u
xcf cf IFE sf VSS sg13_lv_nmos w=8u l=2u
xsf VBANK VDD cf VSS sg13_lv_nmos w=2u l=0.5u

* mantissa sinks, binary groups
xm01 s0 nr VSS VSS sg13_lv_nmos w=1u l=4u
xc0 c0 IFE s0 VSS sg13_lv_nmos w=0.5u l=2u
xs0 VBANK T0 c0 VSS sg13_lv_nmos w=2u l=0.5u

xm11 s1 nr VSS VSS sg13_lv_nmos w=1u l=4u
xm12 s1 nr VSS VSS sg13_lv_nmos w=1u l=4u
xc1 c1 IFE s1 VSS sg13_lv_nmos w=1u l=2u
xs1 VBANK T1 c1 VSS sg13_lv_nmos w=2u l=0.5u

xm21 s2 nr VSS VSS sg13_lv_nmos w=1u l=4u
xm22 s2 nr VSS VSS sg13_lv_nmos w=1u l=4u
xm23 s2 nr VSS VSS sg13_lv_nmos w=1u l=4u
xm24 s2 nr VSS VSS sg13_lv_nmos w=1u l=4u
xc2 c2 IFE s2 VSS sg13_lv_nmos w=2u l=2u
xs2 VBANK T2 c2 VSS sg13_lv_nmos w=2u l=0.5u

xm31 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u
xm32 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u
xm33 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u
xm34 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u
xm35 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u
xm36 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u
xm37 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u
xm38 s3 nr VSS VSS sg13_lv_nmos w=1u l=4u
xc3 c3 IFE s3 VSS sg13_lv_nmos w=4u l=2u
xs3 VBANK T3 c3 VSS sg13_lv_nmos w=2u l=0.5u

* exponent decode
xand ebn T5 T4 VDD VSS sg13g2_and2_1
xor eqn T5 T4 VDD VSS sg13g2_or2_1

* bank diode, eight units, exponent connects 8, 4, 2 or 1
xpa da VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xwa VBANK VSS da VDD sg13_lv_pmos w=12u l=0.3u

xpb db VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xwb VBANK ebn db VDD sg13_lv_pmos w=12u l=0.3u

xpc1 dc VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xpc2 dc VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xwc VBANK T5 dc VDD sg13_lv_pmos w=12u l=0.3u

xpd1 dd VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xpd2 dd VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xpd3 dd VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xpd4 dd VBANK VDD VDD sg13_lv_pmos w=10u l=8u
xwd VBANK eqn dd VDD sg13_lv_pmos w=12u l=0.3u

.ends

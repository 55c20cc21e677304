* Floating-point trim DAC

.subckt fe_trim VDD VSS IFE T5 T4 T3 T2 T1 T0 VBANK

* Each group of 1 um by 4 um sink units is one multi-finger device of the same total
* area: the kit draws its mismatch from the whole gate area, and one device costs the
* transient a single model evaluation instead of one for every unit.

* reference diode and cascode
xmr nr nr VSS VSS sg13_lv_nmos w=8u l=4u ng=8 $ eight 1 um sink fingers carry IFE
xmrc IFE IFE nr VSS sg13_lv_nmos w=4u l=2u $ eight cascode widths, sets the sinks' VDS to nr

* fixed sinks
xmf sf nr VSS VSS sg13_lv_nmos w=16u l=4u ng=16 $ sixteen sink fingers give the 16 of 16+m
xcf cf IFE sf VSS sg13_lv_nmos w=8u l=2u $ cascode, width per finger as xmrc
xsf VBANK VDD cf VSS sg13_lv_nmos w=2u l=0.5u $ always on, gives the fixed group the same path as the mantissa groups

* mantissa bit 0
xm0 s0 nr VSS VSS sg13_lv_nmos w=1u l=4u $ one sink finger for weight 1
xc0 c0 IFE s0 VSS sg13_lv_nmos w=0.5u l=2u $ cascode, width per finger as xmrc
xs0 VBANK T0 c0 VSS sg13_lv_nmos w=2u l=0.5u $ switch, drop under 5 mV at 1 uA

* mantissa bit 1
xm1 s1 nr VSS VSS sg13_lv_nmos w=2u l=4u ng=2 $ two sink fingers for weight 2
xc1 c1 IFE s1 VSS sg13_lv_nmos w=1u l=2u $ cascode, width per finger as xmrc
xs1 VBANK T1 c1 VSS sg13_lv_nmos w=2u l=0.5u $ switch, drop under 5 mV at 1 uA

* mantissa bit 2
xm2 s2 nr VSS VSS sg13_lv_nmos w=4u l=4u ng=4 $ four sink fingers for weight 4
xc2 c2 IFE s2 VSS sg13_lv_nmos w=2u l=2u $ cascode, width per finger as xmrc
xs2 VBANK T2 c2 VSS sg13_lv_nmos w=2u l=0.5u $ switch, drop under 5 mV at 1 uA

* mantissa bit 3
xm3 s3 nr VSS VSS sg13_lv_nmos w=8u l=4u ng=8 $ eight sink fingers for weight 8
xc3 c3 IFE s3 VSS sg13_lv_nmos w=4u l=2u $ cascode, width per finger as xmrc
xs3 VBANK T3 c3 VSS sg13_lv_nmos w=2u l=0.5u $ switch, drop under 5 mV at 1 uA

* exponent decode
xand ebn T5 T4 VDD VSS sg13g2_and2_1
xor eqn T5 T4 VDD VSS sg13g2_or2_1

* bank diode, exponent connects 8, 4, 2 or 1 units
xpa da VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ bank unit, so the ratio to the bank is 1:1 per unit
xwa VBANK VSS da VDD sg13_lv_pmos w=12u l=0.3u $ always on, like the other switches, 40 mV at 3.9 uA and ss_cold
xpb db VBANK VDD VDD sg13_lv_pmos w=10u l=8u $ bank unit
xwb VBANK ebn db VDD sg13_lv_pmos w=12u l=0.3u $ as xwa
xpc dc VBANK VDD VDD sg13_lv_pmos w=20u l=8u ng=2 $ two bank-unit fingers
xwc VBANK T5 dc VDD sg13_lv_pmos w=12u l=0.3u $ as xwa
xpd dd VBANK VDD VDD sg13_lv_pmos w=40u l=8u ng=4 $ four bank-unit fingers
xwd VBANK eqn dd VDD sg13_lv_pmos w=12u l=0.3u $ as xwa

* wire loads
xcv VBANK VSS cparasitic c=10f $ bank gate line to the core, estimated

.ends

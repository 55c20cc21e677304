* Front-end steering switches

.subckt fe_steer VDD I1 I8 Q1 Q8 ST1N ST2N

* phase-1 configuration
xs81 Q1 ST1N I8 VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ eight times xs18, so the drops are alike; small gate so the swap kicks Q1 little
xs18 Q8 ST1N I1 VDD sg13_lv_pmos w=1u l=0.13u $ about 25 mV at 3.9 uA and ss_cold, within the bank's headroom

* phase-2 configuration
xs11 Q1 ST2N I1 VDD sg13_lv_pmos w=1u l=0.13u $ as xs18
xs88 Q8 ST2N I8 VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ as xs81

.ends

Front-end steering switches

.subckt fe_steer VDD I1 I8 Q1 Q8 ST1N ST2N

* phase-1 configuration
xs81 Q1 ST1N I8 VDD sg13_lv_pmos w=24u l=0.2u ng=4 $ eight times xs18, so the drops are alike
xs18 Q8 ST1N I1 VDD sg13_lv_pmos w=3u l=0.2u $ 12 mV at 3.9 uA and ss_cold

* phase-2 configuration
xs11 Q1 ST2N I1 VDD sg13_lv_pmos w=3u l=0.2u $ as xs18
xs88 Q8 ST2N I8 VDD sg13_lv_pmos w=24u l=0.2u ng=4 $ as xs81

.ends

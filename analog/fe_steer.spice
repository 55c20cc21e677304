* Front-end steering switches

.subckt fe_steer VDD VBANK I1 I8 Q1 Q8 ST1N ST2N

* phase-1 configuration
xs81 Q1 ST1N I8 VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ eight times xs18, so the drops are alike; small gate so the swap kicks Q1 little
xs18 Q8 ST1N I1 VDD sg13_lv_pmos w=1u l=0.13u $ about 25 mV at 3.9 uA and ss_cold, within the bank's headroom

* phase-2 configuration
xs11 Q1 ST2N I1 VDD sg13_lv_pmos w=1u l=0.13u $ as xs18
xs88 Q8 ST2N I8 VDD sg13_lv_pmos w=8u l=0.13u ng=2 $ as xs81

* Bank kick compensation
* Each swap moves the I8 drains (eight bank units) and the I1 drain (one unit) 55 mV
* apart, so the bank's gate-drain overlap pulls VBANK by about 0.15 mV, and the trim
* DAC restores it too slowly for Q1 to settle. This off PMOS adds the overlap of seven
* more units on Q8, which moves with I1, so the charges cancel. It sits on Q8 rather
* than on I1 because its p+ diffusion leaks a few nA at 125 C: into I1 that moved dVBE
* by 0.6 % at the lowest code, into Q8 it only adds to the eight units' current.
xkick Q8 VBANK Q8 VDD sg13_lv_pmos w=38u l=0.13u ng=4 $ balances the corners on the extracted core: 34 um left -0.012 % at ss_cold, 52 um +0.021 % at tt

.ends

* seatherm comparator

.subckt comparator VDD VSS INP INN STB RSTL D

* Strobe inversion
xstbn stbn STB VDD VSS sg13g2_inv_1 $ unit drive, six small gates

* StrongARM latch with PMOS inputs
* PMOS inputs leave 0.59 V of source-gate voltage at 1.14 V against 0.55 V of gate-source
* voltage for NMOS inputs at the same common mode, and their body is held at VDD so the
* input gates see no moving well.
xtail tail stbn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ switch, as wide as one input device
xinp p1 INP tail VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ small gate keeps the kick on a floating INP near 8 mV, still 1 ns to resolve 1 mV
xinn p2 INN tail VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ matched to xinp
xlpn outn outp p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ regeneration, as wide as the input device
xlpp outp outn p2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ matched to xlpn
xlnn outn outp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ regeneration, weaker than the PMOS pair
xlnp outp outn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matched to xlnn

* Reset every inner node to VSS
* The tail is reset too, so each evaluation starts from the same state and the charge
* kicked onto INP returns exactly when STB falls.
xrtail tail stbn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, only discharges the tail
xrp1 p1 stbn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, reset within a few ns
xrp2 p2 stbn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched to xrp1
xron outn stbn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, reset within a few ns
xrop outp stbn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched to xron
xcwn outn VSS cparasitic c=2f $ wire to the latch
xcwp outp VSS cparasitic c=2f $ wire to the latch

* SR latch, same pin on both sides for equal loads
xsrq D outn RSTL db VDD VSS sg13g2_nor3_1 $ unit drive into the clock generator
xsrqb db outp VSS D VDD VSS sg13g2_nor3_1 $ same cell as xsrq for symmetry

.ends comparator

* Switched-capacitor integrator
.subckt sc_int VDD VSS X Y OUT VCM VCMP Q1 Q8 P1E P2 TXD TVD TXV TVV BVS BQV RSTI

* Integrating capacitor, six units
XCI1 X Y cap_cmim w=4.47u l=4.47u           $ 30 fF unit, top plate on the summing node
XCI2 X Y cap_cmim w=4.47u l=4.47u
XCI3 X Y cap_cmim w=4.47u l=4.47u
XCI4 X Y cap_cmim w=4.47u l=4.47u
XCI5 X Y cap_cmim w=4.47u l=4.47u
XCI6 X Y cap_cmim w=4.47u l=4.47u

* Delta VBE capacitor, seven units
XCD1 TD Q1 cap_cmim w=4.47u l=4.47u          $ 30 fF unit, bottom plate on Q1
XCD2 TD Q1 cap_cmim w=4.47u l=4.47u
XCD3 TD Q1 cap_cmim w=4.47u l=4.47u
XCD4 TD Q1 cap_cmim w=4.47u l=4.47u
XCD5 TD Q1 cap_cmim w=4.47u l=4.47u
XCD6 TD Q1 cap_cmim w=4.47u l=4.47u
XCD7 TD Q1 cap_cmim w=4.47u l=4.47u

* VBE capacitor, one unit
XCV1 TV BV cap_cmim w=4.47u l=4.47u          $ 30 fF unit

* Feedback switches
XSP1 OUT P1E X VSS sg13_lv_nmos w=2u l=0.13u       $ unity gain in phase 1, wide so that its pole with the load on X sits far above the crossover at ss_cold
XSPD X P1EN X VSS sg13_lv_nmos w=0.85u l=0.13u    $ takes back from X the channel charge that XSP1 leaves there, a little under half of it with 1 pF on OUT
XSP2 OUT P2 Y VSS sg13_lv_nmos w=0.6u l=0.13u      $ its injection on Y offsets what XSP1, XSPD and the top plate switch leave on X
XSRS X RSTI Y VSS sg13_lv_nmos w=0.3u l=0.13u      $ reset only, speed not critical

* Dummy gate, the inverse of P1E
XIDP P1EN P1E VDD VDD sg13_lv_pmos w=0.3u l=0.13u    $ turns XSPD on only after XSP1 is off, so X floats while it fills
XIDN P1EN P1E VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum width, its only load is XSPD's gate

* Top plate switches
XSXD TD TXD X VSS sg13_lv_nmos w=0.3u l=0.13u      $ settles 0.2 pF within a few ns with little injection
XSVD TD TVD VCMP VSS sg13_lv_nmos w=0.3u l=0.13u   $ matched to XSXD
XSXV TV TXV X VSS sg13_lv_nmos w=0.3u l=0.13u      $ matched to XSXD so both selections inject alike
XSVV TV TVV VCMP VSS sg13_lv_nmos w=0.3u l=0.13u   $ matched to XSXV

* Bottom plate switches
XSBS BV BVS VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ 30 fF to VSS
XSBQ BV BQV Q8 VSS sg13_lv_nmos w=0.5u l=0.13u     $ carries the hot end, where Q8 falls to 0.48 V
XSBP BV BVS Q8 VDD sg13_lv_pmos w=1u l=0.13u       $ carries the cold end, where the NMOS alone stops near 0.66 V against Q8 at 0.73 V

* Wire loads
XWX X VSS cparasitic c=4f                    $ summing node routing
XWY Y VSS cparasitic c=4f                    $ integrator output to the comparator
XWO OUT VSS cparasitic c=3f                  $ OTA output
XWD TD VSS cparasitic c=3f                   $ top plate of the delta VBE capacitor
XWV TV VSS cparasitic c=2f                   $ top plate of the VBE capacitor
XWB BV VSS cparasitic c=2f                   $ bottom plate of the VBE capacitor
XWN P1EN VSS cparasitic c=1f                 $ dummy gate, next to XSP1

.ends sc_int

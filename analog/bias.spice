* PTAT bias

.subckt bias VDD VSS IFE IOTA IVCM

* PMOS mirror
xmp1 p p VDD VDD sg13_lv_pmos w=2u l=8u $ long for output resistance, VSG near 0.65 V
xmp2 nc p VDD VDD sg13_lv_pmos w=2u l=8u $ matches xmp1

* NMOS pair with cascodes
xmc1 nc nc n1 VSS sg13_lv_nmos w=1u l=4u $ narrow, so nc sits well above n1
xmn1 n1 n1 VSS VSS sg13_lv_nmos w=10u l=2u $ W/L 5 keeps 1 uA in weak inversion
xmc2 p nc d2 VSS sg13_lv_nmos w=20u l=1u $ wide, holds d2 about 0.3 V above r at every corner
xmn2 d2 n1 r VSS sg13_lv_nmos w=80u l=2u ng=8 $ eight fingers of xmn1 give ln 8; one device, one model evaluation
xr1 r VSS VSS rppd w=0.5u l=135u $ about 70 kohm, sets 1 uA at 27 C

* outputs
xmo1 IFE p VDD VDD sg13_lv_pmos w=2u l=8u $ copy of xmp1, 1:1
xmo2 IOTA p VDD VDD sg13_lv_pmos w=2u l=8u $ copy of xmp1, 1:1
xmo3 IVCM p VDD VDD sg13_lv_pmos w=2u l=8u $ copy of xmp1, 1:1

* wire loads
xcp p VSS cparasitic c=5f $ mirror gate line, estimated
xcn n1 VSS cparasitic c=5f $ NMOS gate line, estimated

* start-up
* The pull-down stack is on only while p sits near VDD, so it draws about 0.1 uA once the core runs.
xms1 start p VDD VDD sg13_lv_pmos w=1u l=8u $ half a mirror unit, outweighs the stack when biased
xms2 start p sd1 VSS sg13_lv_nmos w=0.15u l=10u $ weak stack, 40 um in all
xms3 sd1 p sd2 VSS sg13_lv_nmos w=0.15u l=10u $ weak stack
xms4 sd2 p sd3 VSS sg13_lv_nmos w=0.15u l=10u $ weak stack
xms5 sd3 p VSS VSS sg13_lv_nmos w=0.15u l=10u $ weak stack
xms6 nc start VDD VDD sg13_lv_pmos w=0.5u l=2u $ injector into the cascode gate line, some uA when start is low

.ends

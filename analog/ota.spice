* Folded cascode OTA
.subckt ota VDD VSS IOTA INP INN OUT

* Bias mirror
XMB0 IOTA IOTA VSS VSS sg13_lv_nmos w=2u l=8u          $ narrow and long so VGS stays above 0.2 V at 125 C
XMB1 TR IOTA VSS VSS sg13_lv_nmos w=2u l=8u            $ 1 uA, a tail unit at the tail's drain voltage
XMB2 PC IOTA VSS VSS sg13_lv_nmos w=2u l=8u            $ 1 uA, unit copy of XMB0

* PMOS source gate
* The reference runs through a replica input device and a replica cascode, so that XMB1 and
* XMP0 work at the drain voltages of a tail unit and a folding source. A plain diode let the
* output branches carry nearly twice their share at 125 C, and the gain fell below 60 dB.
XMR PB INP TR VSS sg13_lv_nmos w=2u l=2u               $ current density of XM1, so TR sits at T
XMPR PB PC PS VDD sg13_lv_pmos w=16u l=1u ng=4         $ current density of XM5, so PS sits at F1
XMP0 PS PB VDD VDD sg13_lv_pmos w=16u l=2u ng=4        $ four 0.25 uA fingers, weak inversion

* PMOS cascode gate
XRPC VDD PX VSS rppd w=0.5u l=240u b=0                 $ 125 kohm, source headroom near 5.5 UT leaves XM6 0.2 V at 125 C
XMPC PC PC PX VDD sg13_lv_pmos w=16u l=1u ng=4         $ current density of XM5

* NMOS cascode gate
XMP1 NC PB VDD VDD sg13_lv_pmos w=16u l=2u ng=4        $ 1 uA, copy of XMP0
XMNC NC NC NX VSS sg13_lv_nmos w=16u l=2u ng=4         $ current density of XM7
XRNC NX VSS VSS rppd w=0.5u l=258u b=0                 $ 134 kohm, sink headroom near 5 UT, balanced against XM8 at Y = VCM - 0.2 V

* Tail
XM0A T IOTA VSS VSS sg13_lv_nmos w=2u l=8u             $ eight units give 8 uA
XM0B T IOTA VSS VSS sg13_lv_nmos w=2u l=8u
XM0C T IOTA VSS VSS sg13_lv_nmos w=2u l=8u
XM0D T IOTA VSS VSS sg13_lv_nmos w=2u l=8u
XM0E T IOTA VSS VSS sg13_lv_nmos w=2u l=8u
XM0F T IOTA VSS VSS sg13_lv_nmos w=2u l=8u
XM0G T IOTA VSS VSS sg13_lv_nmos w=2u l=8u
XM0H T IOTA VSS VSS sg13_lv_nmos w=2u l=8u

* Input pair
XM1 F1 INP T VSS sg13_lv_nmos w=8u l=2u ng=2           $ 4 uA, sized for gm with a small load on X
XM2 F2 INN T VSS sg13_lv_nmos w=8u l=2u ng=2           $ matched to XM1

* Folding sources
* The output slews at twice the branch current, because the folding node of the driven side
* collapses. Nineteen fingers leave 0.75 uA per branch. With 0.5 uA the gain was 2.5 dB
* higher, but a Cv step at ss_cold was still 0.1 to 0.5 mV short 100 ns before the end of phase 2.
XM3 F1 PB VDD VDD sg13_lv_pmos w=76u l=2u ng=19        $ nineteen fingers of XMP0, 4.75 uA
XM4 F2 PB VDD VDD sg13_lv_pmos w=76u l=2u ng=19        $ matched to XM3

* PMOS cascodes
XM5 A1 PC F1 VDD sg13_lv_pmos w=12u l=1u ng=4          $ 0.75 uA, wide for weak inversion in 0.2 V at 125 C
XM6 OUT PC F2 VDD sg13_lv_pmos w=12u l=1u ng=4         $ matched to XM5

* NMOS cascodes
XM7 A1 NC B1 VSS sg13_lv_nmos w=12u l=2u ng=4          $ 0.75 uA, wide for weak inversion, short for a high pole
XM8 OUT NC B2 VSS sg13_lv_nmos w=12u l=2u ng=4         $ matched to XM7

* Output mirror
XM9 B1 A1 VSS VSS sg13_lv_nmos w=6u l=2u ng=2          $ weak inversion for the low output swing, small gate for a high mirror pole
XM10 B2 A1 VSS VSS sg13_lv_nmos w=6u l=2u ng=2         $ matched to XM9

* Compensation
XCC OUT VSS cap_cmim w=25.8u l=25.8u                   $ 1 pF keeps 62 degrees at ff_hot, where the OTA's own poles set the margin
.ends ota

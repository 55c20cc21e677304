* Common-mode reference
.subckt vcm VDD VSS IVCM VCM VCMP

* Supply divider
XRT1 VDD T1 VSS rppd w=0.5u l=134.6u b=0                  $ nine of seventeen 68 kohm units above VCM, so VCM = 8/17 of VDD
XRT2 T1 T2 VSS rppd w=0.5u l=134.6u b=0
XRT3 T2 T3 VSS rppd w=0.5u l=134.6u b=0
XRT4 T3 T4 VSS rppd w=0.5u l=134.6u b=0
XRT5 T4 T5 VSS rppd w=0.5u l=134.6u b=0
XRT6 T5 T6 VSS rppd w=0.5u l=134.6u b=0
XRT7 T6 T7 VSS rppd w=0.5u l=134.6u b=0
XRT8 T7 T8 VSS rppd w=0.5u l=134.6u b=0
XRT9 T8 VCM VSS rppd w=0.5u l=134.6u b=0
XRB1 VCM D1 VSS rppd w=0.5u l=134.6u b=0                  $ eight units below VCM
XRB2 D1 D2 VSS rppd w=0.5u l=134.6u b=0
XRB3 D2 D3 VSS rppd w=0.5u l=134.6u b=0
XRB4 D3 D4 VSS rppd w=0.5u l=134.6u b=0
XRB5 D4 D5 VSS rppd w=0.5u l=134.6u b=0
XRB6 D5 D6 VSS rppd w=0.5u l=134.6u b=0
XRB7 D6 D7 VSS rppd w=0.5u l=134.6u b=0
XRB8 D7 VSS VSS rppd w=0.5u l=134.6u b=0
XCF VCM VSS cap_cmim w=25.8u l=25.8u                   $ 1 pF with the 290 kohm divider keeps VCM quiet

* Replica divider
XQT1 VDD U1 VSS rppd w=0.5u l=134.6u b=0                  $ nine of seventeen 68 kohm units above VR, so VR = 8/17 of VDD
XQT2 U1 U2 VSS rppd w=0.5u l=134.6u b=0
XQT3 U2 U3 VSS rppd w=0.5u l=134.6u b=0
XQT4 U3 U4 VSS rppd w=0.5u l=134.6u b=0
XQT5 U4 U5 VSS rppd w=0.5u l=134.6u b=0
XQT6 U5 U6 VSS rppd w=0.5u l=134.6u b=0
XQT7 U6 U7 VSS rppd w=0.5u l=134.6u b=0
XQT8 U7 U8 VSS rppd w=0.5u l=134.6u b=0
XQT9 U8 VR VSS rppd w=0.5u l=134.6u b=0
XQB1 VR E1 VSS rppd w=0.5u l=134.6u b=0                  $ eight units below VR
XQB2 E1 E2 VSS rppd w=0.5u l=134.6u b=0
XQB3 E2 E3 VSS rppd w=0.5u l=134.6u b=0
XQB4 E3 E4 VSS rppd w=0.5u l=134.6u b=0
XQB5 E4 E5 VSS rppd w=0.5u l=134.6u b=0
XQB6 E5 E6 VSS rppd w=0.5u l=134.6u b=0
XQB7 E6 E7 VSS rppd w=0.5u l=134.6u b=0
XQB8 E7 VSS VSS rppd w=0.5u l=134.6u b=0
XCR VR VSS cap_cmim w=18.3u l=18.3u                    $ 0.5 pF steadies the replica against the follower's gate kick

* Bias mirror
XMB0 IVCM IVCM VSS VSS sg13_lv_nmos w=1u l=8u          $ two 0.5 uA units take IVCM
XMB1 IVCM IVCM VSS VSS sg13_lv_nmos w=1u l=8u
XMB2 PB IVCM VSS VSS sg13_lv_nmos w=1u l=8u            $ 0.5 uA for the PMOS diode
XMB3 VR IVCM VSS VSS sg13_lv_nmos w=1u l=8u            $ 0.5 uA, removes the replica current from VR
XMB4 VCMP IVCM VSS VSS sg13_lv_nmos w=1u l=8u          $ two units, 1 uA follower bias
XMB5 VCMP IVCM VSS VSS sg13_lv_nmos w=1u l=8u
XMP0 PB PB VDD VDD sg13_lv_pmos w=4u l=2u              $ 0.5 uA, weak inversion
XMP1 G PB VDD VDD sg13_lv_pmos w=4u l=2u               $ copy of XMP0 feeds the replica

* Level replica and follower
XMR G G VR VSS sg13_lv_nmos w=8u l=4u                  $ 0.5 uA, G sits one VGS above VR
XMF0 VDD G VCMP VSS sg13_lv_nmos w=8u l=4u             $ two copies of XMR at twice its current, so VCMP = VR
XMF1 VDD G VCMP VSS sg13_lv_nmos w=8u l=4u
XCP VCMP VSS cap_cmim w=18.3u l=18.3u                  $ 0.5 pF halves the kick from the parked capacitors

.ends vcm

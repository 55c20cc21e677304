* seatherm clock generator

.subckt clkgen VDD VSS CLK RSTN RUN D P1E P2 TXD TVD TXV TVV BVS BQV ST1N ST2N STB RSTL RSTI

* Clock input buffer
xbufclk ck0 CLK VDD VSS sg13g2_buf_2 $ x2 drive, fans out to five gates and the first delay stage

* Phase delay stages, one slow RC node each
xdrv1 ck0b ck0 VDD VSS sg13g2_inv_1 $ unit drive, R dominates the delay
xrgap1 ck0b slow1 VSS rhigh w=0.5u l=18.3u b=1 $ about 110 kohm, 4 ns gap with 37 fF
xcgap1 slow1 VSS cap_cmim w=5u l=5u $ 37 fF, small to save switching charge
xrst1 ck1 slow1 VDD VSS sg13g2_inv_1 $ unit input, least load on the slow node

xdrv2 ck1b ck1 VDD VSS sg13g2_inv_1 $ unit drive, R dominates the delay
xrgap2 ck1b slow2 VSS rhigh w=0.5u l=18.3u b=1 $ about 110 kohm, 4 ns gap with 37 fF
xcgap2 slow2 VSS cap_cmim w=5u l=5u $ 37 fF, small to save switching charge
xrst2 ck2 slow2 VDD VSS sg13g2_inv_1 $ unit input, least load on the slow node

xdrv3 ck2b ck2 VDD VSS sg13g2_inv_1 $ unit drive, also the inverted steering clock
xrgap3 ck2b slow3 VSS rhigh w=0.5u l=18.3u b=1 $ about 110 kohm, 4 ns gap with 37 fF
xcgap3 slow3 VSS cap_cmim w=5u l=5u $ 37 fF, small to save switching charge
xrst3 ck3 slow3 VDD VSS sg13g2_inv_1 $ unit input, least load on the slow node

* Phase outputs
xp1e P1E ck0 ck3 VDD VSS sg13g2_and2_1 $ unit drive into the OTA feedback switch
xp1n p1n ck1 ck3 VDD VSS sg13g2_nand2_1 $ internal, two loads
xp2 P2 ck1 ck3 VDD VSS sg13g2_nor2_1 $ unit drive into the OTA output switch
xp2e p2e ck0 ck3 VDD VSS sg13g2_nor2_1 $ internal, one load

* Steering, make before break
* The two gates are cross-coupled so that ST1N and ST2N are never high together.
xst1 ST1N ck2 ST2N VDD VSS sg13g2_nor2_1 $ unit drive into two steering gates
xst2 ST2N ck2b ST1N VDD VSS sg13g2_nor2_1 $ unit drive into two steering gates

* Enable, re-timed at the start of phase 1
* The flip-flop is also cleared while RUN is low early in phase 1, far from any change of RUN.
* RST_N clears it too, so the integrator sits in reset from power-up, before the first clock.
xenrst enrstb RUN ck3 s2b VDD VSS sg13g2_nand3b_1 $ unit, static most of the time
xenclr enclrb enrstb RSTN VDD VSS sg13g2_and2_1 $ unit, static most of the time
xen en ck3 RUN enclrb VDD VSS sg13g2_dfrbpq_1 $ smallest kit flip-flop with reset
xrsti RSTI RUN en VDD VSS sg13g2_nor2_1 $ unit drive into the integrator reset switch
xrstl RSTL en VDD VSS sg13g2_inv_1 $ unit drive into the SR latch reset

* Strobe and sampling stages
xdrvs1 s0b ck3 VDD VSS sg13g2_inv_1 $ unit drive, R dominates the delay
xrstb s0b slows1 VSS rhigh w=0.5u l=16.6u b=7 $ about 400 kohm, 40 ns for the OTA to settle
xcstb slows1 VSS cap_cmim w=7u l=7u $ 74 fF with the resistor above
xrsts1 s1 slows1 slows1 slows1 slows1 VDD VSS sg13g2_nor4_1 $ four-high PMOS stack cuts the crowbar current of the slow edge

xdrvs2 s1b s1 VDD VSS sg13g2_inv_1 $ unit drive, also the inverted strobe start
xrdec s1b slows2 VSS rhigh w=0.5u l=15u b=1 $ about 90 kohm, 9 ns for the comparator to decide
xcdec slows2 VSS cap_cmim w=7u l=7u $ 74 fF with the resistor above
xrsts2 s2 slows2 slows2 slows2 slows2 VDD VSS sg13g2_nor4_1 $ four-high PMOS stack cuts the crowbar current of the slow edge

xdrvs3 s2b s2 VDD VSS sg13g2_inv_1 $ unit drive, also the end of the park window
xrjoin s2b slows3 VSS rhigh w=0.5u l=18.3u b=1 $ about 110 kohm, 4 ns gap with 37 fF
xcjoin slows3 VSS cap_cmim w=5u l=5u $ 37 fF, small to save switching charge
xrsts3 s3 slows3 VDD VSS sg13g2_inv_1 $ unit input, least load on the slow node

* Strobe, from the end of settling to the join
xstb STB RSTL s1b s3 VDD VSS sg13g2_nor3_1 $ unit drive into the comparator clock

* Top plate switches
xdb db D VDD VSS sg13g2_inv_1 $ unit, four loads
xjoin join s3 p2e VDD VSS sg13g2_or2_1 $ internal, two loads
xaway away ck3 s2b VDD VSS sg13g2_nand2_1 $ internal, two loads
xtxd TXD en db join VDD VSS sg13g2_and3_1 $ unit drive into one switch gate
xtxv TXV en D join VDD VSS sg13g2_and3_1 $ unit drive into one switch gate
xtvd TVD en db away VDD VSS sg13g2_nand3_1 $ unit drive into one switch gate
xtvv TVV en D away VDD VSS sg13g2_nand3_1 $ unit drive into one switch gate

* Bottom plate of Cv
xbqv BQV P2 D VDD VSS sg13g2_and2_1 $ unit drive into one switch gate
xbvs BVS p1n D VDD VSS sg13g2_nand2_1 $ unit drive into one switch gate

.ends clkgen

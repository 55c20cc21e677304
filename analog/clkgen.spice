* seatherm clock generator

.subckt clkgen VDD VSS CLK RSTN RUN D P1E P2 TXD TVD TXV TVV BVS BQV ST1N ST2N STB RSTL RSTI

* Phase delays, one slow RC node per gap
* Each receiver drives the next resistor itself, so the chain has no separate drivers.
xclknn clkn CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives only the first resistor
xclknp clkn CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ drives only the first resistor
xr1 clkn slow1 VSS rhigh w=0.5u l=18.3u b=1 $ about 110 kohm, 4 ns gap with 37 fF
xc1 slow1 VSS cap_cmim w=5u l=5u $ 37 fF, small to save switching charge
xclk1n clk1 slow1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, least crowbar on the slow input
xclk1p clk1 slow1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ small, least crowbar on the slow input
xr2 clk1 slow2 VSS rhigh w=0.5u l=18.3u b=1 $ about 110 kohm, 4 ns gap with 37 fF
xc2 slow2 VSS cap_cmim w=5u l=5u $ 37 fF, small to save switching charge
xclk2n clk2n slow2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, least crowbar on the slow input
xclk2p clk2n slow2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ small, least crowbar on the slow input
xr3 clk2n slow3 VSS rhigh w=0.5u l=18.3u b=1 $ about 110 kohm, 4 ns gap with 37 fF
xc3 slow3 VSS cap_cmim w=5u l=5u $ 37 fF, small to save switching charge
xclk3n clk3 slow3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ eight gate loads
xclk3p clk3 slow3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ eight gate loads

* Unity gain from the third delay to the falling CLK edge
xp1enpa p1en CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ four gate loads
xp1enpb p1en clk3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ four gate loads
xp1enna p1en CLK p1enx VSS sg13_lv_nmos w=0.45u l=0.13u $ stacked, twice the unit width
xp1ennb p1enx clk3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u $ stacked, twice the unit width
xp1ep P1E p1en VDD VDD sg13_lv_pmos w=0.75u l=0.13u $ OTA feedback switch and the enable latch
xp1en P1E p1en VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ OTA feedback switch and the enable latch

* Integration from the third delay to the first
xp2pa p2x clk1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ stacked, drives the OTA output switch
xp2pb P2 clk3 p2x VDD sg13_lv_pmos w=1u l=0.13u $ stacked, drives the OTA output switch
xp2na P2 clk1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ drives the OTA output switch
xp2nb P2 clk3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ drives the OTA output switch

* Phase 1 of the bottom plate, from the third delay to the first
xp1npa p1n clk1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ one gate load
xp1npb p1n clk3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ one gate load
xp1nna p1n clk1 p1nx VSS sg13_lv_nmos w=0.3u l=0.13u $ one gate load
xp1nnb p1nx clk3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ one gate load

* Steering, make before break inside the middle gap
* The two NOR gates are cross-coupled, so ST1N and ST2N are never high together. ST1N
* takes the slow node itself, which saves an inverter.
xst1pa st1x slow2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u $ as the kit NOR2, two steering gates
xst1pb ST1N ST2N st1x VDD sg13_lv_pmos w=1.12u l=0.13u $ as the kit NOR2, two steering gates
xst1na ST1N slow2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ as the kit NOR2, two steering gates
xst1nb ST1N ST2N VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ as the kit NOR2, two steering gates
xst2pa st2x clk2n VDD VDD sg13_lv_pmos w=1.12u l=0.13u $ as the kit NOR2, two steering gates
xst2pb ST2N ST1N st2x VDD sg13_lv_pmos w=1.12u l=0.13u $ as the kit NOR2, two steering gates
xst2na ST2N clk2n VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ as the kit NOR2, two steering gates
xst2nb ST2N ST1N VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ as the kit NOR2, two steering gates

* Enable latch, open while P1E is high
* RUN changes 1.6 ns after a falling CLK edge, and P1E closes the latch two gates after
* that edge. RSTL is the latch node itself. RSTN low opens the pull-down foot and pulls
* RSTL high, so the integrator sits in reset from power-up.
xenpa enx RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ stacked write, beats the keeper
xenpb RSTL p1en enx VDD sg13_lv_pmos w=0.3u l=0.13u $ stacked write, beats the keeper
xenna RSTL P1E eny VSS sg13_lv_nmos w=0.3u l=0.13u $ stacked write, beats the keeper
xennb eny RUN enfoot VSS sg13_lv_nmos w=0.3u l=0.13u $ stacked write, beats the keeper
xenfoot enfoot RSTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ in series with every pull-down
xenclr RSTL RSTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ clears EN against the weak keeper
xenkp RSTL en VDD VDD sg13_lv_pmos w=0.15u l=2u $ weak keeper, a write overrides it
xenkn RSTL en enfoot VSS sg13_lv_nmos w=0.15u l=2u $ weak keeper, a write overrides it
xenp en RSTL VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ five gate loads
xenn en RSTL VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ five gate loads

* Integrator reset until the first phase 1 with EN
xrstipa rstix RUN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ stacked, drives the reset switch
xrstipb RSTI en rstix VDD sg13_lv_pmos w=0.6u l=0.13u $ stacked, drives the reset switch
xrstina RSTI RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives the reset switch
xrstinb RSTI en VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives the reset switch

* Settling wait from the third delay, about 40 ns
* The RC node falls slowly through the resistor and is set high at once by the falling
* third delay, so the whole strobe chain resets with P2 rising.
xsetpa settle en VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ holds the chain reset while EN is low
xsetpb settle clk3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ resets 74 fF in phase 2
xsetr settle setx VSS rhigh w=0.5u l=18.4u b=7 $ about 450 kohm, with 74 fF
xsetna setx en sety VSS sg13_lv_nmos w=0.3u l=0.13u $ the resistor sets the current
xsetnb sety clk3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ the resistor sets the current
xsetc settle VSS cap_cmim w=7u l=7u $ 74 fF
xsetdp settled settle VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ long, less crowbar on the slow input
xsetdn settled settle VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ long, less crowbar on the slow input
xsetnp settledn settled VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ one gate load
xsetnn settledn settled VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ one gate load

* Decision wait from the strobe, about 9 ns
xdecp decide settled VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ resets 74 fF in phase 2
xdecr decide decx VSS rhigh w=0.5u l=22.5u b=1 $ about 135 kohm, with 74 fF
xdecn decx settled VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ the resistor sets the current
xdecc decide VSS cap_cmim w=7u l=7u $ 74 fF
xdecdp decided decide VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ four gate loads
xdecdn decided decide VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ four gate loads

* Gap from leaving VCMP to joining X, about 4 ns
xjoinp joining decided VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ resets 37 fF in phase 2
xjoinr joining joinx VSS rhigh w=0.5u l=18.3u b=1 $ about 110 kohm, 4 ns gap with 37 fF
xjoinn joinx decided VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ the resistor sets the current
xjoinc joining VSS cap_cmim w=5u l=5u $ 37 fF

* Strobe, from the end of settling to the decision wait
xstbpa stbx settledn VDD VDD sg13_lv_pmos w=1u l=0.13u $ stacked, drives the comparator clock
xstbpb STB decided stbx VDD sg13_lv_pmos w=1u l=0.13u $ stacked, drives the comparator clock
xstbna STB settledn VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ drives the comparator clock
xstbnb STB decided VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ drives the comparator clock

* Selected top plate on X from the join to the rising CLK edge, with EN
xtxpa txx RSTL VDD VDD sg13_lv_pmos w=0.75u l=0.13u $ stacked, two top-plate gates
xtxpb join joining txx VDD sg13_lv_pmos w=0.75u l=0.13u $ stacked, two top-plate gates
xtxpc join CLK txx VDD sg13_lv_pmos w=0.75u l=0.13u $ stacked, two top-plate gates
xtxna join RSTL VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ two top-plate gates
xtxnb join joining txy VSS sg13_lv_nmos w=0.5u l=0.13u $ stacked, two top-plate gates
xtxnc txy CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ stacked, two top-plate gates

* Selected top plate parked from phase 1 to the decision, or always without EN
xtvpa park en VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ two top-plate gates
xtvpb park decided tvx VDD sg13_lv_pmos w=0.75u l=0.13u $ stacked, two top-plate gates
xtvpc tvx p1en VDD VDD sg13_lv_pmos w=0.75u l=0.13u $ stacked, two top-plate gates
xtvna park en tvy VSS sg13_lv_nmos w=0.5u l=0.13u $ stacked, two top-plate gates
xtvnb tvy decided VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ stacked, two top-plate gates
xtvnc tvy p1en VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ stacked, two top-plate gates

* Path selection
* D only changes in the strobe window, where join is low and park high, so the
* transmission gates switch without a glitch on their outputs.
xdbp db D VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ eight gate loads
xdbn db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ eight gate loads
xtxdn join db TXD VSS sg13_lv_nmos w=0.3u l=0.13u $ one switch gate
xtxdp join D TXD VDD sg13_lv_pmos w=0.45u l=0.13u $ one switch gate
xtxdo TXD D VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the idle gate low
xtxvn join D TXV VSS sg13_lv_nmos w=0.3u l=0.13u $ one switch gate
xtxvp join db TXV VDD sg13_lv_pmos w=0.45u l=0.13u $ one switch gate
xtxvo TXV db VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the idle gate low
xtvdn park db TVD VSS sg13_lv_nmos w=0.3u l=0.13u $ one switch gate
xtvdp park D TVD VDD sg13_lv_pmos w=0.45u l=0.13u $ one switch gate
xtvdo TVD db VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ holds the idle plate parked
xtvvn park D TVV VSS sg13_lv_nmos w=0.3u l=0.13u $ one switch gate
xtvvp park db TVV VDD sg13_lv_pmos w=0.45u l=0.13u $ one switch gate
xtvvo TVV D VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ holds the idle plate parked

* Bottom plate of Cv
xbqvn P2 D BQV VSS sg13_lv_nmos w=0.3u l=0.13u $ one switch gate
xbqvp P2 db BQV VDD sg13_lv_pmos w=0.45u l=0.13u $ one switch gate
xbqvo BQV db VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the idle gate low
xbvspa BVS D VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ one switch gate
xbvspb BVS p1n VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ one switch gate
xbvsna BVS D bvsx VSS sg13_lv_nmos w=0.45u l=0.13u $ stacked, one switch gate
xbvsnb bvsx p1n VSS VSS sg13_lv_nmos w=0.45u l=0.13u $ stacked, one switch gate

.ends clkgen

* seatherm clock generator

.subckt clkgen VDD VSS CLK RSTN RUN D P1E P2 TXD TVD TXV TVV BVS BQV ST1N ST2N STB RSTL RSTI

* Buffer the clock
* ck drives the P1E and TX gates. Driven from CLK directly, those gates passed the CLK
* pin's ramp on to Q1 half a nanosecond before they switched, where the charge bench
* samples it.
xclknn clkn CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ first resistor and one inverter
xclknp clkn CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ first resistor and one inverter
xckn ck clkn VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ four gate loads
xckp ck clkn VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ four gate loads

* Delay the clock by three gaps, one slow RC node each
* Each receiver drives the next resistor itself, so the chain has no separate drivers.
* The first two gaps are shorter than the third, which moves the steering earlier in
* both phases and gives Q1 more time to settle before each sample.
xr1 clkn slow1 VSS rhigh w=0.5u l=16.6u b=1 $ about 100 kohm, a 4 ns gap with 37 fF
xc1 slow1 VSS cap_cmim w=5u l=5u $ 37 fF, small to save switching charge
xclk1n clk1 slow1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, little crowbar on the slow input
xclk1p clk1 slow1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ small, little crowbar on the slow input
xr2 clk1 slow2 VSS rhigh w=0.5u l=16.6u b=1 $ about 100 kohm, a 4 ns gap with 37 fF
xc2 slow2 VSS cap_cmim w=5u l=5u $ 37 fF, small to save switching charge
xclk2n clk2n slow2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, little crowbar on the slow input
xclk2p clk2n slow2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ small, little crowbar on the slow input
xr3 clk2n slow3 VSS rhigh w=0.5u l=20u b=1 $ about 120 kohm, a 4.3 ns gap with 37 fF
xc3 slow3 VSS cap_cmim w=5u l=5u $ 37 fF, small to save switching charge
xclk3n clk3 slow3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small, little crowbar on the slow input
xclk3p clk3 slow3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ small, little crowbar on the slow input

* Hold the OTA in unity gain from the third delay to the falling edge
xp1enpa p1en ck VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ four gate loads
xp1enpb p1en clk3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ four gate loads
xp1enna p1en ck p1enx VSS sg13_lv_nmos w=0.45u l=0.13u $ stacked, so wider than the unit
xp1ennb p1enx clk3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u $ stacked, so wider than the unit
xp1ep P1E p1en VDD VDD sg13_lv_pmos w=0.75u l=0.13u $ OTA feedback switch, latch and three resets
xp1en P1E p1en VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ OTA feedback switch, latch and three resets

* Integrate from the third delay after the falling edge to the first after the rising edge
xp2pa p2x clk1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ stacked, drives the OTA output switch
xp2pb P2 clk3 p2x VDD sg13_lv_pmos w=1u l=0.13u $ stacked, drives the OTA output switch
xp2na P2 clk1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ drives the OTA output switch
xp2nb P2 clk3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ drives the OTA output switch

* Mark phase 1 of the Cv bottom plate, from the third delay to the first
xp1npa p1n clk1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ one gate load
xp1npb p1n clk3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ one gate load
xp1nna p1n clk1 p1nx VSS sg13_lv_nmos w=0.3u l=0.13u $ one gate load
xp1nnb p1nx clk3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ one gate load

* Swap the steering make before break in the middle gap
* The two NOR gates are cross-coupled, so ST1N and ST2N are never high together.
* ST1N takes the slow node itself, which saves an inverter. A sharp copy of the delay
* there cost more time points in the conversion deck.
xst1pa st1x slow2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u $ as the kit NOR2, two steering gates
xst1pb ST1N ST2N st1x VDD sg13_lv_pmos w=1.12u l=0.13u $ as the kit NOR2, two steering gates
xst1na ST1N slow2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ as the kit NOR2, two steering gates
xst1nb ST1N ST2N VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ as the kit NOR2, two steering gates
xst2pa st2x clk2n VDD VDD sg13_lv_pmos w=1.12u l=0.13u $ as the kit NOR2, two steering gates
xst2pb ST2N ST1N st2x VDD sg13_lv_pmos w=1.12u l=0.13u $ as the kit NOR2, two steering gates
xst2na ST2N clk2n VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ as the kit NOR2, two steering gates
xst2nb ST2N ST1N VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ as the kit NOR2, two steering gates

* Latch RUN into EN while P1E is high
* RUN changes 1.6 ns after a falling CLK edge, and P1E closes the latch two gates after
* that edge. RSTL is the latch node itself. RSTN low turns off the write's pull-down
* foot and pulls RSTL high against the keeper, so the integrator sits in reset from
* power-up.
* The keeper's NMOS goes straight to VSS. On the foot, the charge deck's first operating
* point failed at ss MOS with bcs passives, -40 C, a numerical stop that other small
* changes moved as well.
xenpa enx RUN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ stacked write, beats the keeper
xenpb RSTL p1en enx VDD sg13_lv_pmos w=0.3u l=0.13u $ stacked write, beats the keeper
xenna RSTL P1E eny VSS sg13_lv_nmos w=0.3u l=0.13u $ stacked write, beats the keeper
xennb eny RUN enfoot VSS sg13_lv_nmos w=0.3u l=0.13u $ stacked write, beats the keeper
xenfoot enfoot RSTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ in series with the write
xenclr RSTL RSTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ clears EN against the weak keeper
xenkp RSTL en VDD VDD sg13_lv_pmos w=0.15u l=2u $ weak keeper, a write overrides it
xenkn RSTL en VSS VSS sg13_lv_nmos w=0.15u l=2u $ weak keeper, a write or RSTN overrides it
xenp en RSTL VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ five gate loads
xenn en RSTL VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ five gate loads

* Reset the integrator from RUN low until EN falls
xrstipa rstix RUN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ stacked, drives the reset switch
xrstipb RSTI en rstix VDD sg13_lv_pmos w=0.6u l=0.13u $ stacked, drives the reset switch
xrstina RSTI RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives the reset switch
xrstinb RSTI en VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives the reset switch

* Wait about 40 ns for the OTA to settle
* The strobe chain runs while P1E is high. P1E falling sets its three RC nodes high at
* once, so their receivers flip together in one burst instead of a cascade.
xsetpa settle en VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ holds the chain reset while EN is low
xsetpb settle P1E VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ resets 37 fF within a nanosecond
xsetr settle setx VSS rhigh w=0.5u l=29.5u b=7 $ about 710 kohm, with 37 fF
xsetna setx en sety VSS sg13_lv_nmos w=0.3u l=0.13u $ the resistor sets the current
xsetnb sety P1E VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ the resistor sets the current
xsetc settle VSS cap_cmim w=5u l=5u $ 37 fF, small to save switching charge
xsetdp settled settle VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ long, little crowbar on the slow input
xsetdn settled settle VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ long, little crowbar on the slow input
xsetnp settledn settled VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ sharpens the slow receiver's edge
xsetnn settledn settled VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ sharpens the slow receiver's edge

* Wait about 9 ns for the decision
xdecp decide settled VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ holds the node until the strobe
xdecq decide P1E VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ resets 37 fF within a nanosecond
xdecr decide decx VSS rhigh w=0.5u l=40.5u b=1 $ about 240 kohm, with 37 fF
xdecn decx settled VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ the resistor sets the current
xdecc decide VSS cap_cmim w=5u l=5u $ 37 fF, small to save switching charge
xdecdp decided decide VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ four gate loads
xdecdn decided decide VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ four gate loads

* Wait about 4 ns between leaving VCMP and joining X
xjoinp joining decided VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ holds the node until the decision
xjoinq joining P1E VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ resets 18 fF within a nanosecond
xjoinr joining joinx VSS rhigh w=0.5u l=31u b=1 $ about 185 kohm, with 18 fF
xjoinn joinx decided VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ the resistor sets the current
xjoinc joining VSS cap_cmim w=3.5u l=3.5u $ 18 fF, small to save switching charge

* Strobe from the end of settling to the decision wait
* p1en keeps the strobe low while the chain resets.
xstbpa stbx settledn stby VDD sg13_lv_pmos w=1u l=0.13u $ stacked, drives the comparator clock
xstbpb STB decided stbx VDD sg13_lv_pmos w=1u l=0.13u $ stacked, drives the comparator clock
xstbpc stby p1en VDD VDD sg13_lv_pmos w=1u l=0.13u $ stacked, drives the comparator clock
xstbna STB settledn VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ drives the comparator clock
xstbnb STB decided VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ drives the comparator clock
xstbnc STB p1en VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ drives the comparator clock

* Join the selected top plate to X until the rising edge, with EN
xtxpa txx RSTL VDD VDD sg13_lv_pmos w=0.75u l=0.13u $ stacked, two top-plate gates
xtxpb join joining txx VDD sg13_lv_pmos w=0.75u l=0.13u $ stacked, two top-plate gates
xtxpc join ck txx VDD sg13_lv_pmos w=0.75u l=0.13u $ stacked, two top-plate gates
xtxna join RSTL VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ two top-plate gates
xtxnb join joining txy VSS sg13_lv_nmos w=0.5u l=0.13u $ stacked, two top-plate gates
xtxnc txy ck VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ stacked, two top-plate gates

* Park the selected top plate from the third delay to the decision, or always without EN
xtvpa park en VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ two top-plate gates
xtvpb park decided tvx VDD sg13_lv_pmos w=0.75u l=0.13u $ stacked, two top-plate gates
xtvpc tvx p1en VDD VDD sg13_lv_pmos w=0.75u l=0.13u $ stacked, two top-plate gates
xtvna park en tvy VSS sg13_lv_nmos w=0.5u l=0.13u $ stacked, two top-plate gates
xtvnb tvy decided VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ stacked, two top-plate gates
xtvnc tvy p1en VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ stacked, two top-plate gates

* Route join and park to the capacitor that D selects
* D only changes in the strobe window, where join is low and park high, so the
* transmission gates switch without a glitch on their outputs.
xdbp db D VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ six gate loads
xdbn db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ six gate loads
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

* Switch the Cv bottom plate when D selects Cv
xbqvn P2 D BQV VSS sg13_lv_nmos w=0.3u l=0.13u $ one switch gate
xbqvp P2 db BQV VDD sg13_lv_pmos w=0.45u l=0.13u $ one switch gate
xbqvo BQV db VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the idle gate low
xbvspa BVS D VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ one switch gate
xbvspb BVS p1n VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ one switch gate
xbvsna BVS D bvsx VSS sg13_lv_nmos w=0.45u l=0.13u $ stacked, one switch gate
xbvsnb bvsx p1n VSS VSS sg13_lv_nmos w=0.45u l=0.13u $ stacked, one switch gate

.ends clkgen

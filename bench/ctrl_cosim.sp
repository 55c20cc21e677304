seatherm controller through d_cosim

* Needs build/rtl/seatherm_ctrl.so, made by "make rtl".

* Supplies and bench stimulus
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vrstn rstn 0 pwl(0 0 0.3u 0 0.302u {vdd})
vstart start 0 pwl(0 0 2.6u 0 2.602u {vdd} 5.6u {vdd} 5.602u 0)
vosr1 osr1 0 0
vosr0 osr0 0 0

* D changes in phase 1 and is high at every third falling edge from 3 us on.
* The edges counted at 4 us to 131 us hold 42 ones. The ones at 3 us (the START
* edge) and 132 us (after the last counted cycle) must not be counted.
vd d 0 pulse(0 {vdd} 2.7u 2n 2n 1u 3u)

* Bridges in with stated delays
ain [d osr1 osr0 start rstn clk] [dd dosr1 dosr0 dstart drstn dclk] bridge_in
.model bridge_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p)

* Controller, din = {D, OSR[1:0], START, RST_N, CLK}, dout = {BS, DONE, RUN, COUNT[14:0]}
actrl [dd dosr1 dosr0 dstart drstn dclk]
+ [dbs ddone drun dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] ctrl
.model ctrl d_cosim simulation="$ROOT/build/rtl/seatherm_ctrl.so"

* Bridges out with stated edges, unit swing for reading the count
aout [dbs ddone drun dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [bs done run c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)

.control
save bs done run c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
tran 10n 134u

* Time of DONE, and RUN in the middle of the conversion
meas tran done_at when v(done)=0.5 rise=1
meas tran run_mid find v(run) at=60u
if done_at < 0
  echo "error: DONE never rose"
  quit 1
end
let done_us = done_at*1e6

* Read COUNT at the end
let last = length(time) - 1
let count = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
  let count = count + weight*(v($bit)[last] gt 0.5)
  let weight = 2*weight
end
let expect = 42
let ok = (count eq expect) and (v(done)[last] gt 0.5) and (v(run)[last] lt 0.5) and (run_mid gt 0.5) and (abs(done_us - 131) lt 0.1)
print count expect done_us ok
quit
.endc
.end

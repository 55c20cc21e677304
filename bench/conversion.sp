seatherm conversion, 128 cycles at the default trim code
.include analog/seatherm.spice
.include design/transfer.spice
.csparam supply={vdd}

* supply and pins
Vdd vdd 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
Rclk clksrc clk 500
Vrst rstsrc 0 pwl(0 0 300n 0 302n {vdd})
Rrst rstsrc rst_n 1k
Vstart startsrc 0 pwl(0 0 1.7u 0 1.702u {vdd} 3.7u {vdd} 3.702u 0)
Rstart startsrc start 1k
Vlow low 0 0
Vhigh high 0 {vdd}
Rosr1 low osr1 1k
Rosr0 low osr0 1k
Rt5 high t5 1k
Rt4 low t4 1k
Rt3 low t3 1k
Rt2 low t2 1k
Rt1 low t1 1k
Rt0 low t0 1k

* Start the op from a reset decision latch; without it the op fails at ss_cold, -40 C
.nodeset v(xdut.d)=0

* Shunt every node with 1 Tohm. Without it the operating point failed at ss_cold, -40 C
* once the extracted core lost its tied-off dummies (gmin and source stepping both gave
* up). At 1 pA a node it moves Q1 and Y by far less than 1 uV.
.option rshunt=1e12

Xdut vdd 0 clk rst_n start osr1 osr0 t5 t4 t3 t2 t1 t0 done bs
+ c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 seatherm

* output pins loaded like a short route to the host
Cdone done 0 5f
Cbs bs 0 5f

* die temperature as a node
Btemp tsense 0 v=temper

.save v(done) v(tsense) i(vdd) v(xdut.txv) v(xdut.txd) v(xdut.p2) v(xdut.y) v(xdut.vcm)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14)

.control
* Run in 10 us pieces, so a long run shows how far it has got
let mark = 10e-6
stop when time > $&mark
tran 20n 131u 0 20n
while mark < 131e-6
  let reached = mark*1e6
  echo "progress: $&reached us of 131 us simulated"
  delete all
  let mark = mark + 10e-6
  if mark < 131e-6
    stop when time > $&mark
  end
  resume
end
rusage all
let cycles = 128
let half = supply/2

* find the end of the conversion
let tdone = -1
meas tran tdone when v(done)=$&half rise=1
if tdone < 0
  echo "conversion: DONE never rose"
  quit 1
end

* read COUNT from the output pins
let t_read = tdone + 200e-9
let count = 0
let weight = 1
let bit = 0
while bit < 15
  let level = -1
  meas tran level find v(c$&bit) at=$&t_read
  if level < 0
    echo "conversion: COUNT bit $&bit could not be read"
    quit 1
  end
  if level > half
    let count = count + weight
  end
  let weight = 2*weight
  let bit = bit + 1
end

* count the cycles that integrate Cv and Cd, sampled in each phase 2
let fall_last = tdone - 100n
let cv_cycles = 0
let cd_cycles = 0
let k = 1
while k <= cycles
  let tk = fall_last - (cycles - k)*1u + 250n
  let phase2 = -1
  let sel_v = -1
  let sel_d = -1
  meas tran phase2 find v(xdut.p2) at=$&tk
  meas tran sel_v find v(xdut.txv) at=$&tk
  meas tran sel_d find v(xdut.txd) at=$&tk
  if phase2 < half
    echo "conversion: phase 2 not active at $&tk"
    quit 1
  end
  if sel_v > half
    let cv_cycles = cv_cycles + 1
  end
  if sel_d > half
    let cd_cycles = cd_cycles + 1
  end
  let k = k + 1
end

* integrator state at the end of the last phase 2, against VCM
let t_end = fall_last + 495n
let y_end = 0
let y_vcm = v(xdut.y) - v(xdut.vcm)
meas tran y_end find y_vcm at=$&t_end
let y_end_mv = y_end*1e3

* reading against the die temperature
let mu = (count - 0.5)/(cycles - 1)
let reading = tr_a*mu + tr_b + tr_c*mu*mu
let die = -300
meas tran die find v(tsense) at=1u
let error = abs(reading - die)

* supply power over the counted cycles
let iavg = 0
let t_first = tdone - 128e-6
meas tran iavg avg i(vdd) from=$&t_first to=$&tdone
if iavg >= 0
  echo "conversion: no supply current was measured"
  quit 1
end
let power = -iavg*supply*1e6

echo "count = $&count"
echo "cv_cycles = $&cv_cycles"
echo "cd_cycles = $&cd_cycles"
let count_mismatch = abs(cv_cycles - count) + abs(cd_cycles - (cycles - count))
echo "count_mismatch = $&count_mismatch"
echo "reading_c = $&reading"
echo "abs_error_c = $&error"
echo "power_uw = $&power"
echo "y_end_mv = $&y_end_mv"
.endc
.end

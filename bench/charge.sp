seatherm sampled front end against its DC values
.include analog/seatherm.spice
.csparam supply={vdd}

* supply and pins
Vdd vdd 0 {vdd}
Vclk clkpulse 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
Vclkdc clksrc clkpulse 0
Rclk clksrc clk 500
Vrst rstsrc 0 pwl(0 0 300n 0 302n {vdd})
Rrst rstsrc rst_n 1k
Vstart startsrc 0 pwl(0 0 1.7u 0 1.702u {vdd})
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

* Shunt every node with 1 Tohm. Without it the first operating point failed at ss_cold
* and at ss MOS with bcs passives, -40 C (timestep too small on an npn13G2 of the core,
* after gmin and source stepping), and small changes in clkgen moved the failure from
* one of them to the other. At 1 pA a node it moves Q1 by far less than 1 uV.
.option rshunt=1e12

Xdut vdd 0 clk rst_n start osr1 osr0 t5 t4 t3 t2 t1 t0 done bs
+ c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 seatherm

.control
let half = supply/2

* DC front end with the clock held in each phase
alter vclkdc dc = $&supply
op
set vbe_high = $&v(xdut.q1)
alter vclkdc dc = 0
op
set vbe_low = $&v(xdut.q1)
set vbe_q8_dc = $&v(xdut.q8)
destroy all
let dvbe_dc = $vbe_high - $vbe_low
let vbe_q8 = $vbe_q8_dc
if dvbe_dc < 0.02
  echo "charge: DC dVBE of $&dvbe_dc V is not a working front end"
  quit 1
end

save v(xdut.q1) v(xdut.q8) v(xdut.p1e) v(xdut.txd) v(xdut.txv) v(xdut.st1n) v(xdut.st2n)
tran 20n 11u 0 20n

* Q1 just before each isolating gate falls: P1E ends phase 1, TXD ends phase 2
let start = 0.9*supply
let done = 0.1*supply
let worst_d = 0
let margin = 1e6
let cycles_d = 0
let m = 1
while m <= 6
  let t_on = -1
  meas tran t_on when v(xdut.txd)=$&half rise=$&m
  if t_on < 0
    break
  end
  let t_a = -1
  let t_a_off = -1
  let t_b = -1
  let t_b_off = -1
  meas tran t_a when v(xdut.p1e)=$&start fall=1 td=$&t_on
  meas tran t_a_off when v(xdut.p1e)=$&done fall=1 td=$&t_on
  meas tran t_b when v(xdut.txd)=$&start fall=1 td=$&t_on
  meas tran t_b_off when v(xdut.txd)=$&done fall=1 td=$&t_on
  if t_b < 0
    break
  end
  if t_a < 0 or t_b < t_a_off
    echo "charge: phase edges out of order in Cd cycle $&m"
    quit 1
  end

  * half a ns ahead, because the gate falls in about 0.3 ns, between two timepoints
  let t_a_sample = t_a - 0.5e-9
  let t_b_sample = t_b - 0.5e-9
  meas tran q1_a find v(xdut.q1) at=$&t_a_sample
  meas tran q1_b find v(xdut.q1) at=$&t_b_sample

  * steering may move only once the isolating switch is off
  let t_steer_a = -1
  let t_steer_b = -1
  meas tran t_steer_a when v(xdut.st2n)=$&start fall=1 td=$&t_a
  meas tran t_steer_b when v(xdut.st1n)=$&start fall=1 td=$&t_b
  if t_steer_a < 0 or t_steer_b < 0
    echo "charge: no steering edge after Cd cycle $&m"
    quit 1
  end
  let early = min(t_steer_a - t_a_off, t_steer_b - t_b_off)*1e9
  if early < margin
    let margin = early
  end

  let step = q1_a - q1_b
  let deviation = abs(step/dvbe_dc - 1)*100
  echo "cd_cycle $&m sampled_dvbe_mv $&step*1e3 deviation_pct $&deviation steer_after_ns $&early"
  if deviation > worst_d
    let worst_d = deviation
  end
  let cycles_d = cycles_d + 1
  let m = m + 1
end

* Q8 just before TXV falls, against the DC VBE of Q8 in phase 2
let worst_v = 0
let cycles_v = 0
let m = 1
while m <= 6
  let t_on = -1
  meas tran t_on when v(xdut.txv)=$&half rise=$&m
  if t_on < 0
    break
  end
  let t_b = -1
  meas tran t_b when v(xdut.txv)=$&start fall=1 td=$&t_on
  if t_b < 0
    break
  end
  let t_b_sample = t_b - 0.5e-9
  meas tran q8_b find v(xdut.q8) at=$&t_b_sample
  let deviation = abs(q8_b/vbe_q8 - 1)*100
  echo "cv_cycle $&m sampled_vbe_mv $&q8_b*1e3 deviation_pct $&deviation"
  if deviation > worst_v
    let worst_v = deviation
  end
  let cycles_v = cycles_v + 1
  let m = m + 1
end

if cycles_d < 1 or cycles_v < 1
  echo "charge: the run selected Cd $&cycles_d times and Cv $&cycles_v times"
  quit 1
end
let dvbe_mv = dvbe_dc*1e3
echo "dvbe_dc_mv = $&dvbe_mv"
echo "cd_charge_error_pct = $&worst_d"
echo "cv_charge_error_pct = $&worst_v"
echo "steer_margin_ns = $&margin"
.endc
.end

Bias start-up from three supply cases

* supplies: 1 us ramp, 1 ms ramp, full supply from the zero state
vs1 vsrc1 0 pwl(0 0 1u {vdd})
rs1 vsrc1 vdd1 10
vs2 vsrc2 0 pwl(0 0 1m {vdd})
rs2 vsrc2 vdd2 10
vs3 vsrc3 0 {vdd}
rs3 vsrc3 vdd3 10

* Each case carries the full front end as its load; the OTA and VCM inputs are stood in by a diode-connected NMOS and a 40 um2 gate.

* case 1: 1 us ramp
xbias1 vdd1 0 ife1 iota1 ivcm1 bias
vife1 ife1 fe1 0
xota1 iota1 iota1 0 0 sg13_lv_nmos w=2u l=4u
xotag1 0 iota1 0 0 sg13_lv_nmos w=10u l=4u
xvcm1 ivcm1 ivcm1 0 0 sg13_lv_nmos w=2u l=4u
xvcmg1 0 ivcm1 0 0 sg13_lv_nmos w=10u l=4u
xtrim1 vdd1 0 fe1 vdd1 0 0 0 0 0 vbank1 fe_trim
xcore1 vdd1 0 vbank1 i1_1 i8_1 q1_1 q8_1 fe_core
xsteer1 vdd1 vbank1 i1_1 i8_1 q1_1 q8_1 0 vdd1 fe_steer

* case 2: 1 ms ramp
xbias2 vdd2 0 ife2 iota2 ivcm2 bias
vife2 ife2 fe2 0
xota2 iota2 iota2 0 0 sg13_lv_nmos w=2u l=4u
xotag2 0 iota2 0 0 sg13_lv_nmos w=10u l=4u
xvcm2 ivcm2 ivcm2 0 0 sg13_lv_nmos w=2u l=4u
xvcmg2 0 ivcm2 0 0 sg13_lv_nmos w=10u l=4u
xtrim2 vdd2 0 fe2 vdd2 0 0 0 0 0 vbank2 fe_trim
xcore2 vdd2 0 vbank2 i1_2 i8_2 q1_2 q8_2 fe_core
xsteer2 vdd2 vbank2 i1_2 i8_2 q1_2 q8_2 0 vdd2 fe_steer

* case 3: zero state at full supply
xbias3 vdd3 0 ife3 iota3 ivcm3 bias
vife3 ife3 fe3 0
xota3 iota3 iota3 0 0 sg13_lv_nmos w=2u l=4u
xotag3 0 iota3 0 0 sg13_lv_nmos w=10u l=4u
xvcm3 ivcm3 ivcm3 0 0 sg13_lv_nmos w=2u l=4u
xvcmg3 0 ivcm3 0 0 sg13_lv_nmos w=10u l=4u
xtrim3 vdd3 0 fe3 vdd3 0 0 0 0 0 vbank3 fe_trim
xcore3 vdd3 0 vbank3 i1_3 i8_3 q1_3 q8_3 fe_core
xsteer3 vdd3 vbank3 i1_3 i8_3 q1_3 q8_3 0 vdd3 fe_steer

* zero-current state for case 3
* Hold the state through .ic without uic, because the kit models drop uic node values at the first step.
.ic v(xbias3.p)={vdd} v(xbias3.start)={vdd} v(xbias3.n1)=0 v(xbias3.nc)=0 v(ife3)=0 v(vbank3)={vdd}

* replica of the case-1 injector, biased from its gate and drain nets
ereplicag replica_gate 0 xbias1.start 0 1
ereplicad replica_drain 0 xbias1.nc 0 1
vreplica replica_drain_sense replica_drain 0
xreplica replica_drain_sense replica_gate vdd1 vdd1 sg13_lv_pmos w=0.5u l=2u

.csparam vsupply={vdd}

.control
save i(vife1) i(vife2) i(vife3) i(vreplica)
tran 100n 1.1m

* Take the last time outside the 0.5 to 2 uA window; a case that ends outside it reads 1e6 us.
let ramp_end = vector(3)
let ramp_end[0] = 1u
let ramp_end[1] = 1m
let ramp_end[2] = 0
let settle_us = 0
let case = 1
while case <= 3
  let current = i(vife$&case)
  let outside = (current lt 0.5u) or (current gt 2u)
  let last_out = vecmax(time * outside)
  let settle = 1e6 * (last_out - ramp_end[case - 1])
  if settle < 0
    let settle = 0
  end
  if outside[length(outside) - 1] > 0
    let settle = 1e6
  end
  let final_na = 1e9 * current[length(current) - 1]
  echo "case $&case settle_time_us $&settle final_current_na $&final_na"
  if settle > settle_us
    let settle_us = settle
  end
  let case = case + 1
end

* injector current after start-up
let injector = i(vreplica)
let injector_na = 1e9 * injector[length(injector) - 1]

echo "settle_us = $&settle_us"
echo "injector_na = $&injector_na"
.endc

.end

VCM reference level and VCMP settling

VDD vdd 0 {vdd}
BI 0 ivcm I = 1u*(temper+273.15)/300.15
Vref vddref 0 {vdd}
XREF vddref 0 ivcm vcm vcmp vcm
XCIN vcmp 0 cparasitic c=5f

* Real load on VCM: the OTA input, with X kicked by 30 mV at each half cycle and settling back
BO 0 iota I = 1u*(temper+273.15)/300.15
XOTA vdd 0 iota vcm x out ota
XCO out 0 cparasitic c=20f
VX xs 0 pulse(0.55 0.58 505n 1n 20n 1n 500n)
RX xs x 10k

* Parked capacitor, seven units as in the integrator
XC1 top bot cap_cmim w=4.47u l=4.47u
XC2 top bot cap_cmim w=4.47u l=4.47u
XC3 top bot cap_cmim w=4.47u l=4.47u
XC4 top bot cap_cmim w=4.47u l=4.47u
XC5 top bot cap_cmim w=4.47u l=4.47u
XC6 top bot cap_cmim w=4.47u l=4.47u
XC7 top bot cap_cmim w=4.47u l=4.47u
XSW top gate vcmp 0 sg13_lv_nmos w=0.3u l=0.13u

* Switch opens for 30 ns at the end of each 500 ns half cycle
VCK ck 0 pulse(0 {vdd} 470n 2n 2n 28n 500n)
XINV gate ck vdd 0 sg13g2_inv_1

* Far plate steps by 55 mV, 10 ns into each half cycle, through a diode-like 5 kohm
VQ qs 0 pulse(0.66 0.715 1010n 2n 2n 498n 1000n)
RQ qs bot 5k

.option method=gear reltol=1e-4
.save v(vcm) v(vcmp) i(vref)

.control
tran 0.5n 5u

* Levels before the first disturbance
meas tran vcm_v find v(vcm) at=1u
meas tran vcmp_v find v(vcmp) at=1u
meas tran idd_a avg i(vref) from=0.5u to=1u
let vcm_idd_ua = -idd_a*1e6
echo "vcm_idd_ua = $&vcm_idd_ua"

* Worst error 450 ns after each step
let worst = 0
let k = 0
while k < 8
  let tk = 1010e-9 + k*500e-9 + 450e-9
  meas tran vcmp_at_check find v(vcmp) at=$&tk
  let e = abs(vcmp_at_check - vcmp_v)
  if e > worst
    let worst = e
  end
  let k = k + 1
end
let vcmp_settle_uv = worst*1e6
echo "vcmp_settle_uv = $&vcmp_settle_uv"
* Change of VCM between the ends of successive half cycles, as the OTA samples it
let worst_step = 0
let previous = -1
let k = 2
while k < 10
  let tk = k*500e-9 + 465e-9
  let vcm_at_end = -1
  meas tran vcm_at_end find v(vcm) at=$&tk
  if vcm_at_end < 0
    echo "vcm: no VCM sample at $&tk"
    quit 1
  end
  if previous > 0
    let e = abs(vcm_at_end - previous)
    if e > worst_step
      let worst_step = e
    end
  end
  let previous = vcm_at_end
  let k = k + 1
end
let vcm_step_uv = worst_step*1e6
echo "vcm_step_uv = $&vcm_step_uv"
meas tran vcmp_pp pp v(vcmp) from=1u to=5u
let vcmp_kick_mv = vcmp_pp*1e3
echo "vcmp_kick_mv = $&vcmp_kick_mv"
.endc

.end

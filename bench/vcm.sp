VCM reference level and VCMP settling

VDD vdd 0 {vdd}
BI 0 ivcm I = 1u*(temper+273.15)/300.15
XREF vdd 0 ivcm vcm vcmp vcm
XCIN vcmp 0 cparasitic c=5f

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
.save v(vcm) v(vcmp) i(vdd)

.control
tran 0.5n 5u

* Levels before the first disturbance
meas tran vcm_v find v(vcm) at=1u
meas tran vcmp_v find v(vcmp) at=1u
meas tran idd_a avg i(vdd) from=0.5u to=1u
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
meas tran vcmp_pp pp v(vcmp) from=1u to=5u
let vcmp_kick_mv = vcmp_pp*1e3
echo "vcmp_kick_mv = $&vcmp_kick_mv"
.endc

.end

Integrator charge steps

VDD vdd 0 {vdd}
BI 0 iota I = 1u*(temper+273.15)/300.15
BV 0 ivcm I = 1u*(temper+273.15)/300.15

* Blocks under test
XREF vdd 0 ivcm vcm vcmp vcm
XAMP vdd 0 iota vcm x out ota
XINT vdd 0 x y out vcm vcmp q1 q8 p1e p2 txd tvd txv tvv bvs bqv rsti sc_int
XCY y 0 cparasitic c=5f
XCP vcmp 0 cparasitic c=5f

* Front-end stand-ins: Q1 steps by 55 mV inside the non-overlap gaps
VQ1 q1s 0 pwl(0n 0.66 6n 0.66 8n 0.715 496n 0.715 498n 0.66 1006n 0.66 1008n 0.715 1496n 0.715 1498n 0.66 2006n 0.66 2008n 0.715 2496n 0.715 2498n 0.66 3006n 0.66 3008n 0.715 3496n 0.715 3498n 0.66 4006n 0.66 4008n 0.715 4496n 0.715 4498n 0.66 5006n 0.66 5008n 0.715 5496n 0.715 5498n 0.66 6006n 0.66 6008n 0.715 6496n 0.715 6498n 0.66 7006n 0.66 7008n 0.715 7496n 0.715 7498n 0.66 8006n 0.66 8008n 0.715 8496n 0.715 8498n 0.66)
RQ1 q1s q1 5k
VQ8 q8s 0 0.66
RQ8 q8s q8 5k

* Switch controls: cycle 0 resets, then Cd and Cv alternate as in a running loop,
* which keeps Y within the range a converter gives it
VP1E p1e_in 0 pwl(0n 0 9n 0 10n {vdd} 490n {vdd} 491n 0 1009n 0 1010n {vdd} 1490n {vdd} 1491n 0 2009n 0 2010n {vdd} 2490n {vdd} 2491n 0 3009n 0 3010n {vdd} 3490n {vdd} 3491n 0 4009n 0 4010n {vdd} 4490n {vdd} 4491n 0 5009n 0 5010n {vdd} 5490n {vdd} 5491n 0 6009n 0 6010n {vdd} 6490n {vdd} 6491n 0 7009n 0 7010n {vdd} 7490n {vdd} 7491n 0 8009n 0 8010n {vdd} 8490n {vdd} 8491n 0 9010n 0)
XBP1E p1e p1e_in vdd 0 sg13g2_buf_1
VP2 p2_in 0 pwl(0n 0 500n 0 501n {vdd} 1003n {vdd} 1004n 0 1500n 0 1501n {vdd} 2003n {vdd} 2004n 0 2500n 0 2501n {vdd} 3003n {vdd} 3004n 0 3500n 0 3501n {vdd} 4003n {vdd} 4004n 0 4500n 0 4501n {vdd} 5003n {vdd} 5004n 0 5500n 0 5501n {vdd} 6003n {vdd} 6004n 0 6500n 0 6501n {vdd} 7003n {vdd} 7004n 0 7500n 0 7501n {vdd} 8003n {vdd} 8004n 0 8500n 0 8501n {vdd} 9003n {vdd} 9004n 0 9010n 0)
XBP2 p2 p2_in vdd 0 sg13g2_buf_1
VTXD txd_in 0 pwl(0n 0 1205n 0 1206n {vdd} 2000n {vdd} 2001n 0 3205n 0 3206n {vdd} 4000n {vdd} 4001n 0 5205n 0 5206n {vdd} 6000n {vdd} 6001n 0 7205n 0 7206n {vdd} 8000n {vdd} 8001n 0 9010n 0)
XBTXD txd txd_in vdd 0 sg13g2_buf_1
VTVD tvd_in 0 pwl(0n {vdd} 1200n {vdd} 1201n 0 2009n 0 2010n {vdd} 3200n {vdd} 3201n 0 4009n 0 4010n {vdd} 5200n {vdd} 5201n 0 6009n 0 6010n {vdd} 7200n {vdd} 7201n 0 8009n 0 8010n {vdd} 9010n {vdd})
XBTVD tvd tvd_in vdd 0 sg13g2_buf_1
VTXV txv_in 0 pwl(0n 0 2205n 0 2206n {vdd} 3000n {vdd} 3001n 0 4205n 0 4206n {vdd} 5000n {vdd} 5001n 0 6205n 0 6206n {vdd} 7000n {vdd} 7001n 0 8205n 0 8206n {vdd} 9000n {vdd} 9001n 0 9010n 0)
XBTXV txv txv_in vdd 0 sg13g2_buf_1
VTVV tvv_in 0 pwl(0n {vdd} 2200n {vdd} 2201n 0 3009n 0 3010n {vdd} 4200n {vdd} 4201n 0 5009n 0 5010n {vdd} 6200n {vdd} 6201n 0 7009n 0 7010n {vdd} 8200n {vdd} 8201n 0 9009n 0 9010n {vdd} 9010n {vdd})
XBTVV tvv tvv_in vdd 0 sg13g2_buf_1
VBVS bvs_in 0 pwl(0n 0 9n 0 10n {vdd} 493n {vdd} 494n 0 1009n 0 1010n {vdd} 1493n {vdd} 1494n 0 2009n 0 2010n {vdd} 2493n {vdd} 2494n 0 3009n 0 3010n {vdd} 3493n {vdd} 3494n 0 4009n 0 4010n {vdd} 4493n {vdd} 4494n 0 5009n 0 5010n {vdd} 5493n {vdd} 5494n 0 6009n 0 6010n {vdd} 6493n {vdd} 6494n 0 7009n 0 7010n {vdd} 7493n {vdd} 7494n 0 8009n 0 8010n {vdd} 8493n {vdd} 8494n 0 9010n 0)
XBBVS bvs bvs_in vdd 0 sg13g2_buf_1
VBQV bqv_in 0 pwl(0n 0 2500n 0 2501n {vdd} 3003n {vdd} 3004n 0 4500n 0 4501n {vdd} 5003n {vdd} 5004n 0 6500n 0 6501n {vdd} 7003n {vdd} 7004n 0 8500n 0 8501n {vdd} 9003n {vdd} 9004n 0 9010n 0)
XBBQV bqv bqv_in vdd 0 sg13g2_buf_1
VRSTI rsti_in 0 pwl(0n {vdd} 480n {vdd} 481n 0 9010n 0)
XBRSTI rsti rsti_in vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.save v(y) v(x) v(out) v(vcm)

.control
tran 0.5n 9us

* Sample Y at the end of each phase 2
let k = 0
let ys = vector(9)
while k < 9
  let tk = k*1e-6 + 995e-9
  meas tran y_end find v(y) at=$&tk
  let ys[k] = y_end
  let k = k + 1
end

* Average the steps of each selection (Cd in odd cycles, Cv in even ones)
let dyd = (ys[1] - ys[0] + ys[3] - ys[2] + ys[5] - ys[4] + ys[7] - ys[6])/4
let dyv = (ys[2] - ys[1] + ys[4] - ys[3] + ys[6] - ys[5] + ys[8] - ys[7])/4
let dy_d_mv = dyd*1e3
let dy_v_mv = dyv*1e3
let ideal_d = 7/6*0.055
let ideal_v = -1/6*0.66
let err_d_pct = (dyd/ideal_d - 1)*100
let err_v_pct = (dyv/ideal_v - 1)*100
meas tran vcm_v find v(vcm) at=995n
let y0_mv = (ys[0] - vcm_v)*1e3
echo "y_reset_offset_mv = $&y0_mv"
echo "dy_d_mv = $&dy_d_mv"
echo "dy_v_mv = $&dy_v_mv"
echo "err_d_pct = $&err_d_pct"
echo "err_v_pct = $&err_v_pct"
print ys
.endc

.end

Charge per cycle against OTA input offset

* supply and bias
VDD vdd 0 {vdd}
XBIAS vdd 0 ife iota ivcm bias

* front end at the default trim code
RT5 t5 vdd 1k
RT4 t4 0 1k
RT3 t3 0 1k
RT2 t2 0 1k
RT1 t1 0 1k
RT0 t0 0 1k
XTRIM vdd 0 ife t5 t4 t3 t2 t1 t0 vbank fe_trim
XCORE vdd 0 vbank i1 i8 q1 q8 fe_core
XSTEER vdd vbank i1 i8 q1 q8 st1n st2n fe_steer
XWQ1 q1 0 cparasitic c=8f
XWQ8 q8 0 cparasitic c=8f
XWBANK vbank 0 cparasitic c=10f

* integrator, with the offset in series with the OTA's non-inverting input
XREF vdd 0 ivcm vcm vcmp vcm
VOFF inp vcm dc 0
XAMP vdd 0 iota inp x out ota
XINT vdd 0 x y out vcm vcmp q1 q8 p1e p2 txd tvd txv tvv bvs bqv rsti sc_int
XCMP vdd 0 y vcmp 0 vdd d comparator

* Controls through kit buffers. Cycle 0 resets, then Cd and Cv alternate. The steering
* swaps after the isolating switch opens and overlaps by 1 ns (make before break).
* P1E starts high so that the operating point holds the OTA in unity gain. Started open,
* the OTA sat at a rail, the reset did not finish at ss_cold and the packets moved by 2 %.
VP1E p1e_in 0 pulse({vdd} 0 490n 1n 1n 518n 1u)
XBP1E p1e p1e_in vdd 0 sg13g2_buf_1
VP2 p2_in 0 pulse(0 {vdd} 500n 1n 1n 502n 1u)
XBP2 p2 p2_in vdd 0 sg13g2_buf_1
VST1 st1_in 0 pulse(0 {vdd} 495n 1n 1n 508n 1u)
XBST1 st1n st1_in vdd 0 sg13g2_buf_1
VST2 st2_in 0 pulse({vdd} 0 493n 1n 1n 512n 1u)
XBST2 st2n st2_in vdd 0 sg13g2_buf_1
VBVS bvs_in 0 pulse({vdd} 0 493n 1n 1n 516n 1u)
XBBVS bvs bvs_in vdd 0 sg13g2_buf_1
VTXD txd_in 0 pulse(0 {vdd} 1205n 1n 1n 794n 2u)
XBTXD txd txd_in vdd 0 sg13g2_buf_1
VTVD tvd_in 0 pulse({vdd} 0 1200n 1n 1n 808n 2u)
XBTVD tvd tvd_in vdd 0 sg13g2_buf_1
VTXV txv_in 0 pulse(0 {vdd} 2205n 1n 1n 794n 2u)
XBTXV txv txv_in vdd 0 sg13g2_buf_1
VTVV tvv_in 0 pulse({vdd} 0 2200n 1n 1n 808n 2u)
XBTVV tvv tvv_in vdd 0 sg13g2_buf_1
VBQV bqv_in 0 pulse(0 {vdd} 2500n 1n 1n 502n 2u)
XBBQV bqv bqv_in vdd 0 sg13g2_buf_1
VRSTI rsti_in 0 pwl(0n {vdd} 480n {vdd} 481n 0)
XBRSTI rsti rsti_in vdd 0 sg13g2_buf_1

.save v(y)

.control

* keep the packets in the constants plot, because each tran opens a plot of its own
let cd_0 = 0
let cv_0 = 0
let cd_2 = 0
let cv_2 = 0

* run without the offset
tran 1n 5u 0 10n
meas tran y0 find v(y) at=0.995u
meas tran y1 find v(y) at=1.995u
meas tran y2 find v(y) at=2.995u
meas tran y3 find v(y) at=3.995u
meas tran y4 find v(y) at=4.995u
let const.cd_0 = (y1 - y0 + y3 - y2)/2
let const.cv_0 = (y2 - y1 + y4 - y3)/2
setplot const

* run with 2 mV of offset
alter voff dc = 2m
tran 1n 5u 0 10n
meas tran y0 find v(y) at=0.995u
meas tran y1 find v(y) at=1.995u
meas tran y2 find v(y) at=2.995u
meas tran y3 find v(y) at=3.995u
meas tran y4 find v(y) at=4.995u
let const.cd_2 = (y1 - y0 + y3 - y2)/2
let const.cv_2 = (y2 - y1 + y4 - y3)/2
setplot const

* reject a run whose packets are not those of a working integrator
let dy_d_mv = cd_0*1e3
let dy_v_mv = cv_0*1e3
echo "dy_d_mv = $&dy_d_mv"
echo "dy_v_mv = $&dy_v_mv"
if dy_d_mv < 20 or dy_d_mv > 150 or dy_v_mv > -50 or dy_v_mv < -200
  echo "offset: packets of $&dy_d_mv mV and $&dy_v_mv mV are not a working integrator"
  quit 1
end

* relative change of each packet, Cd in odd cycles and Cv in even ones
let cd_shift_pct = abs(cd_2/cd_0 - 1)*100
let cv_shift_pct = abs(cv_2/cv_0 - 1)*100
let charge_shift_pct = cd_shift_pct
if cv_shift_pct > charge_shift_pct
  let charge_shift_pct = cv_shift_pct
end
echo "cd_shift_pct = $&cd_shift_pct"
echo "cv_shift_pct = $&cv_shift_pct"
echo "charge_shift_pct = $&charge_shift_pct"
.endc

.end

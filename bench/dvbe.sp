dVBE of one mismatch sample
.include analog/bias.spice
.include analog/fe_trim.spice
.include analog/fe_steer.spice

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 ife iota ivcm bias
xota iota iota 0 0 sg13_lv_nmos w=2u l=4u
xvcm ivcm ivcm 0 0 sg13_lv_nmos w=2u l=4u

* default trim code
rt5 t5 vt5 1k
rt4 t4 vt4 1k
rt3 t3 vt3 1k
rt2 t2 vt2 1k
rt1 t1 vt1 1k
rt0 t0 vt0 1k
vt5 vt5 0 {vdd}
vt4 vt4 0 0
vt3 vt3 0 0
vt2 vt2 0 0
vt1 vt1 0 0
vt0 vt0 0 0
xtrim vdd 0 ife t5 t4 t3 t2 t1 t0 vbank fe_trim

* bank, array and steering
xcore vdd 0 vbank i1 i8 q1 q8 fe_core
xsteer vdd vbank i1 i8 q1 q8 st1n st2n fe_steer
rst1 st1n vst1 1k
rst2 st2n vst2 1k
vst1 vst1 0 0
vst2 vst2 0 {vdd}

.csparam vsupply={vdd}

.control
save v(q1)

* phase 1, then phase 2
op
let q1_high = v(q1)
alter vst1 dc = $&vsupply
alter vst2 dc = 0
op
let dvbe_mv = 1000 * (op1.q1_high - v(q1))
if dvbe_mv < 1
  echo "dvbe: no dVBE"
  quit 1
end
echo "dvbe_mv = $&dvbe_mv"
.endc

.end

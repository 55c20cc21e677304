Supply sensitivity of the reading

.include design/transfer.spice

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

.control
save v(q1) v(q8)

* Keep every vector in the constants plot, because each op opens a new plot.
setplot const
let supplies = vector(3)
let supplies[0] = 1.14
let supplies[1] = 1.2
let supplies[2] = 1.26
let reading = vector(3)
let q1_high = 0
let vbe = 0
let dvbe = 0

echo "supply_v vbe_v dvbe_mv reading_c"
let index = 0
while index < 3

  * set the supply and the full-swing inputs
  let supply = supplies[index]
  alter vdd dc = $&supply
  alter vt5 dc = $&supply

  * phase 1, then phase 2
  alter vst1 dc = 0
  alter vst2 dc = $&supply
  op
  let const.q1_high = v(q1)
  setplot const
  alter vst1 dc = $&supply
  alter vst2 dc = 0
  op
  let const.vbe = v(q8)
  let const.dvbe = q1_high - v(q1)
  setplot const

  * reading from the transfer
  let mu = alpha * dvbe / (vbe + alpha * dvbe)
  let reading[index] = tr_a * mu + tr_b + tr_c * mu * mu
  let dvbe_mv = 1000 * dvbe
  let value = reading[index]
  echo "$&supply $&vbe $&dvbe_mv $&value"
  let index = index + 1
end

let shift_c = vecmax(reading) - vecmin(reading)
echo "shift_c = $&shift_c"
.endc

.end

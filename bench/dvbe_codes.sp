dVBE at the end codes against the default code

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 ife iota ivcm bias
xota iota iota 0 0 sg13_lv_nmos w=2u l=4u
xvcm ivcm ivcm 0 0 sg13_lv_nmos w=2u l=4u

* trim inputs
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

* Keep every vector in the constants plot, because each analysis opens a new plot.
setplot const
let dvbe = vector(6)
let q1_high = vector(2)
let codes = vector(3)
let codes[0] = 32
let codes[1] = 0
let codes[2] = 63

let index = 0
while index < 3

  * set the code
  let code = codes[index]
  let bit5 = vsupply * (floor(code / 32) - 2 * floor(code / 64))
  let bit4 = vsupply * (floor(code / 16) - 2 * floor(code / 32))
  let bit3 = vsupply * (floor(code / 8) - 2 * floor(code / 16))
  let bit2 = vsupply * (floor(code / 4) - 2 * floor(code / 8))
  let bit1 = vsupply * (floor(code / 2) - 2 * floor(code / 4))
  let bit0 = vsupply * (code - 2 * floor(code / 2))
  alter vt5 dc = $&bit5
  alter vt4 dc = $&bit4
  alter vt3 dc = $&bit3
  alter vt2 dc = $&bit2
  alter vt1 dc = $&bit1
  alter vt0 dc = $&bit0

  * phase 1, then phase 2, at -40 and 125 C
  alter vst1 dc = 0
  alter vst2 dc = $&vsupply
  dc temp -40 125 165
  let const.q1_high = v(q1)
  setplot const
  alter vst1 dc = $&vsupply
  alter vst2 dc = 0
  dc temp -40 125 165
  let const.dvbe[2 * index] = q1_high[0] - v(q1)[0]
  let const.dvbe[2 * index + 1] = q1_high[1] - v(q1)[1]
  setplot const
  let index = index + 1
end

* deviation from the default code at the same temperature
echo "code temp_c dvbe_mv deviation_pct"
let dvbe_code_dev_pct = 0
let index = 1
while index < 3
  let point = 0
  while point < 2
    let deviation = 100 * (dvbe[2 * index + point] / dvbe[point] - 1)
    let code = codes[index]
    let temp_c = -40 + 165 * point
    let dvbe_mv = 1000 * dvbe[2 * index + point]
    echo "$&code $&temp_c $&dvbe_mv $&deviation"
    if abs(deviation) > dvbe_code_dev_pct
      let dvbe_code_dev_pct = abs(deviation)
    end
    let point = point + 1
  end
  let index = index + 1
end
let default_cold_mv = 1000 * dvbe[0]
let default_hot_mv = 1000 * dvbe[1]
echo "32 -40 $&default_cold_mv 0"
echo "32 125 $&default_hot_mv 0"
if dvbe[0] < 1m or dvbe[1] < 1m
  echo "dvbe_codes: no dVBE at the default code"
  quit 1
end
echo "dvbe_code_dev_pct = $&dvbe_code_dev_pct"
.endc

.end

Front-end trim code sweep for the model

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
vt5 vt5 0 0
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

* Tighten the DC tolerances. At the header's reltol=1e-4 a sweep's VBE and dVBE
* moved by up to 50 uV between neighbouring points, far more than the model can take.
.option reltol=1e-6 vntol=1e-9

.control
set numdgt=10
set width=300
set height=10000
save v(q1) v(q8)

* Keep every vector in the constants plot, because each op opens a new plot.
setplot const
let code_n = vector(64)
let vbe_v = vector(64)
let dvbe_v = vector(64)
let q1_high = 0
let code = 0
while code < 64

  * set the code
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

  * phase 1, then phase 2
  alter vst1 dc = 0
  alter vst2 dc = $&vsupply
  op
  let const.q1_high = v(q1)
  setplot const
  alter vst1 dc = $&vsupply
  alter vst2 dc = 0
  op
  let const.vbe_v[const.code] = v(q8)
  let const.dvbe_v[const.code] = const.q1_high - v(q1)
  setplot const
  let code_n[code] = code
  destroy all
  let code = code + 1
end

print code_n vbe_v dvbe_v
.endc

.end

Front-end trim code sweep for the model

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 ife iota ivcm bias
xota iota iota 0 0 sg13_lv_nmos w=2u l=4u
xvcm ivcm ivcm 0 0 sg13_lv_nmos w=2u l=4u

* trim code from the swept source vcode, TRIM[5:0]
* The bits that change between two codes ramp over the eighths of the sweep between them.
* With an op for each code, or steps of whole codes, nearly every point fell back to gmin
* stepping (45 s at tt against 8 s).
.func bit(c, n) {floor(c/n) - 2*floor(c/(2*n))}
.func ramp(c, n) {bit(floor(c), n) + (bit(floor(c) + 1, n) - bit(floor(c), n))*(c - floor(c))}
rt5 t5 vt5 1k
rt4 t4 vt4 1k
rt3 t3 vt3 1k
rt2 t2 vt2 1k
rt1 t1 vt1 1k
rt0 t0 vt0 1k
vcode code 0 0
bt5 vt5 0 v={vdd}*ramp(v(code), 32)
bt4 vt4 0 v={vdd}*ramp(v(code), 16)
bt3 vt3 0 v={vdd}*ramp(v(code), 8)
bt2 vt2 0 v={vdd}*ramp(v(code), 4)
bt1 vt1 0 v={vdd}*ramp(v(code), 2)
bt0 vt0 0 v={vdd}*ramp(v(code), 1)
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
save v(q1) v(q8) v(code)

* sweep the codes in eighths in the phase-1 configuration, then in the phase-2 configuration
dc vcode 0 63 0.125
let q1_high = v(q1)
alter vst1 dc = $&vsupply
alter vst2 dc = 0
dc vcode 0 63 0.125
let points = length(v(q8))
if points < 505
  echo "fe_codes: sweep stopped early"
  quit 1
end

* keep the whole codes in the constants plot and print them
let sweep_code = v(code)
let sweep_vbe = v(q8)
let sweep_dvbe = dc1.q1_high - v(q1)
setplot const
let code_n = vector(64)
let vbe_v = vector(64)
let dvbe_v = vector(64)
let k = 0
while k lt 64
  let code_n[k] = dc2.sweep_code[8*k]
  let vbe_v[k] = dc2.sweep_vbe[8*k]
  let dvbe_v[k] = dc2.sweep_dvbe[8*k]
  let k = k + 1
end
print code_n vbe_v dvbe_v
.endc

.end

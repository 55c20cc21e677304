Trim DAC code sweep at 30 C

.include design/transfer.spice

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 ife iota ivcm bias
xota iota iota 0 0 sg13_lv_nmos w=2u l=4u
xvcm ivcm ivcm 0 0 sg13_lv_nmos w=2u l=4u

* trim code from the swept source vcode, TRIM[5:0]
* The bits that change between two codes ramp over the eighths of the sweep between them,
* as in the model's code deck: an op for each code fell back to gmin stepping nearly every time.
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

* A sweep starts each point from the last, so at the header's reltol=1e-4 it stops
* converging up to 50 uV short in VBE and dVBE; the tighter tolerances hold it to the
* op of each code that it replaces.
.option reltol=1e-6 vntol=1e-9

.control
save v(q1) v(q8) v(code)

* sweep the codes in eighths in the phase-1 configuration, then in the phase-2 configuration
dc vcode 0 63 0.125
let q1_high = v(q1)
alter vst1 dc = $&vsupply
alter vst2 dc = 0
dc vcode 0 63 0.125
if length(v(q8)) < 505
  echo "trim: sweep stopped early"
  quit 1
end
let sweep_vbe = v(q8)
let sweep_dvbe = dc1.q1_high - v(q1)

* reading from the transfer at each whole code, kept in the constants plot
setplot const
let reading = vector(64)
let code = 0
while code < 64
  let vbe = dc2.sweep_vbe[8*code]
  let dvbe = dc2.sweep_dvbe[8*code]
  let mu = alpha * dvbe / (vbe + alpha * dvbe)
  let reading[code] = tr_a * mu + tr_b + tr_c * mu * mu
  let code = code + 1
end

* adjacent steps in code order
echo "code_from code_to step_c"
let step_c = 0
let backward_steps = 0
let code = 0
while code < 63
  let step = reading[code + 1] - reading[code]
  let next = code + 1
  echo "$&code $&next $&step"
  if step > 0
    let backward_steps = backward_steps + 1
  end
  if abs(step) > step_c
    let step_c = abs(step)
  end
  let code = code + 1
end

* ranges about the default code 100000
let down_c = reading[0] - reading[32]
let up_c = reading[32] - reading[63]
echo "down_c = $&down_c"
echo "up_c = $&up_c"
echo "step_c = $&step_c"
echo "backward_steps = $&backward_steps"
.endc

.end

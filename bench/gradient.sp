Temperature sensitivities of the front-end core

* bench/gradient.py puts the corner's header, the cells, tsense (the corner's
* temperature) and tstep (half the sweep) after the title line.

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

* bank, array and steering, with the bank's currents measured
xcore vdd 0 vbank i1c i8c q1 q8 fe_core
vmi1 i1c i1 0
vmi8 i8c i8 0
xsteer vdd vbank i1 i8 q1 q8 st1n st2n fe_steer
rst1 st1n vst1 1k
rst2 st2n vst2 1k
vst1 vst1 0 0
vst2 vst2 0 {vdd}

* sensing copy of the core, every group held by ideal sources
* The whole circuit is swept over temperature, but each group of the copy is driven
* apart at the operating point, so each derivative belongs to one group alone: Q8 and
* Q1 at fixed currents, the bank units at fixed gate and drain voltages.
xsense vdd 0 sbank si1 si8 sq1 sq8 fe_core
vsbank sbank 0 0.6
vsi1 si1 0 0.7
vsi8 si8 0 0.7
isq1 0 sq1 1u
isq8 0 sq8 8u

.csparam vsupply={vdd}
.csparam tsense={tsense}
.csparam tstep={tstep}

.control
save v(q1) v(q8) v(i1) v(i8) v(vbank) i(vmi1) i(vmi8) v(sq1) v(sq8) i(vsi1) i(vsi8)

* phase 1: Q1 carries I8
op
let q1_high = v(q1)
let i8_high = i(vmi8)
set phase1_current = $&i8_high

* phase 2: Q1 carries I1, Q8 carries I8
alter vst1 dc = $&vsupply
alter vst2 dc = 0
op
let vbe_v = v(q8)
let dvbe_v = op1.q1_high - v(q1)
let i1_low = i(vmi1)
let i8_low = i(vmi8)
if i1_low < 1e-8
  echo "gradient: no current in I1"
  quit 1
end
let ratio = i8_low / i1_low
let bank_gate = v(vbank)
let drain_i1 = v(i1)
let drain_i8 = v(i8)
set phase2_current = $&i1_low

echo "vbe_v = $&vbe_v"
echo "dvbe_v = $&dvbe_v"
echo "ratio = $&ratio"

* hold the copy at the phase-2 operating point
alter vsbank dc = $&bank_gate
alter vsi1 dc = $&drain_i1
alter vsi8 dc = $&drain_i8
alter isq8 dc = $&i8_low
let tlow = tsense - tstep
let thigh = tsense + tstep
set sweep_low = $&tlow
set sweep_high = $&thigh
set sweep_step = $&tstep

* sweep with Q1 at the phase-1 current
alter isq1 dc = $phase1_current
dc temp $sweep_low $sweep_high $sweep_step
if length(v(sq1)) < 3
  echo "gradient: temperature sweep stopped early"
  quit 1
end
let q1_high = v(sq1)
let q8 = v(sq8)
let bank_i1 = i(vsi1)
let bank_i8 = i(vsi8)
let q1_high_mid = q1_high[1]
let q8_mid = q8[1]
let i1_mid = bank_i1[1]
let i8_mid = bank_i8[1]
let q1_high_span_uv = 1e6 * (q1_high[2] - q1_high[0])
let q8_span_uv = 1e6 * (q8[2] - q8[0])
let i1_span_ppm = 1e6 * (bank_i1[2] - bank_i1[0]) / i1_mid
let i8_span_ppm = 1e6 * (bank_i8[2] - bank_i8[0]) / i8_mid
echo "q1_high_mid = $&q1_high_mid"
echo "q8_mid = $&q8_mid"
echo "q1_high_span_uv = $&q1_high_span_uv"
echo "q8_span_uv = $&q8_span_uv"
echo "i1_span_ppm = $&i1_span_ppm"
echo "i8_span_ppm = $&i8_span_ppm"

* the same with Q1 at the phase-2 current
alter isq1 dc = $phase2_current
dc temp $sweep_low $sweep_high $sweep_step
if length(v(sq1)) < 3
  echo "gradient: temperature sweep stopped early"
  quit 1
end
let q1_low = v(sq1)
let q1_low_mid = q1_low[1]
let q1_low_span_uv = 1e6 * (q1_low[2] - q1_low[0])
echo "q1_low_mid = $&q1_low_mid"
echo "q1_low_span_uv = $&q1_low_span_uv"
.endc

.end

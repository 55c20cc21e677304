Front-end temperature sweep for the model

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 ife iota ivcm bias
xota iota iota 0 0 sg13_lv_nmos w=2u l=4u
xvcm ivcm ivcm 0 0 sg13_lv_nmos w=2u l=4u

* trim code from the parameter code, TRIM[5:0]
rt5 t5 vt5 1k
rt4 t4 vt4 1k
rt3 t3 vt3 1k
rt2 t2 vt2 1k
rt1 t1 vt1 1k
rt0 t0 vt0 1k
vt5 vt5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4 vt4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 vt3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 vt2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 vt1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 vt0 0 {vdd*(code-2*floor(code/2))}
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

* sweep in the phase-1 configuration
dc temp -40 125 5
let sweep_temp = "temp-sweep"
let q1_high = v(q1)

* sweep in the phase-2 configuration
alter vst1 dc = $&vsupply
alter vst2 dc = 0
dc temp -40 125 5
let points = length(v(q8))
if points < 34
  echo "fe_sweep: sweep stopped early"
  quit 1
end

* print the table
let temp_c = dc1.sweep_temp
let vbe_v = v(q8)
let dvbe_v = dc1.q1_high - v(q1)
print temp_c vbe_v dvbe_v
echo "fe_sweep_points = $&points"
.endc

.end

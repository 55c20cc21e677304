Integrator charge per cycle for the model

* The script includes the circuit (integrator_circuit.sp) and its switch controls,
* and sets code, cycles, t_first and period. Cycle k starts at t_first + (k - 1)*period
* with the rising CLK edge, and cycle 0 resets the integrator.

.csparam vsupply={vdd}
.csparam cycles={cycles}
.csparam t_first={t_first}
.csparam period={period}
.csparam strobe={e_stb_rise}
.csparam strobe_end={e_stb_fall}

.control
set numdgt=10
set width=300
set height=10000

* Keep the samples in the constants plot, so that the table has no time column.
setplot const
let half = vsupply/2
let count = cycles + 1
let y_held_v = vector(count)
let y_strobe_v = vector(count)
let vcmp_strobe_v = vector(count)
let d_level_v = vector(count)

save v(y) v(vcm) v(vcmp) v(stb) v(d) v(q1) v(q8)
let t_stop = t_first + cycles*period + strobe_end + 5e-9
tran 0.2n $&t_stop 0 10n
rusage all

* Y against VCM held by the OTA at the end of each phase 2, 1 ns before the top
* plate opens, and as the comparator sees it at the strobe that follows. Measures
* keep six digits, so they take the differences, not the node voltages.
let y_vcm = v(y) - v(vcm)
let vcmp_vcm = v(vcmp) - v(vcm)
let k = 0
while k < count
  let index = k + 1
  let t_strobe = -1
  meas tran t_strobe when v(stb)=$&half rise=$&index
  let t_expect = t_first + k*period + strobe
  if abs(t_strobe - t_expect) > 1e-9
    echo "charge: strobe $&index at $&t_strobe s, expected at $&t_expect s"
    quit 1
  end
  let t_held = t_first + k*period - 1e-9
  meas tran y_end find y_vcm at=$&t_held
  meas tran y_at find y_vcm when v(stb)=$&half rise=$&index
  meas tran vcmp_at find vcmp_vcm when v(stb)=$&half rise=$&index
  meas tran d_at find v(d) when v(stb)=$&half fall=$&index
  let const.y_held_v[k] = y_end
  let const.y_strobe_v[k] = y_at
  let const.vcmp_strobe_v[k] = vcmp_at
  let const.d_level_v[k] = d_at
  let k = k + 1
end
setplot const
print y_held_v y_strobe_v vcmp_strobe_v d_level_v

* DC front end with the steering held in each phase, at tighter tolerances than
* the transient's, which leave up to 50 uV of error in VBE and dVBE
option reltol=1e-6 vntol=1e-9
alter vst1n dc = 0
alter vst2n dc = $&vsupply
op
let q1_high = v(q1)
alter vst1n dc = $&vsupply
alter vst2n dc = 0
op
let vbe_run_v = v(q8)
let dvbe_run_v = op1.q1_high - v(q1)
print vbe_run_v dvbe_run_v
.endc

.end

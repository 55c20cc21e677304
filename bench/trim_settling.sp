Wait after a TRIM change at the lowest code

.include design/transfer.spice

* supply
vdd vdd 0 {vdd}

* TRIM from the default code 100000 to the lowest code 000000 at 10 us, and back at 110 us
* Only T5 differs between the two codes. Every pin has its own 1 kohm source resistor.
vt5 vt5 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 110u 0 110.001u {vdd})
vlow vlow 0 0

* dVBE is Q1 at 8 Iu less Q1 at Iu, so the front end is built twice, once in each
* steering configuration, each copy with its own bias and trim DAC.

* copy 1: phase-1 configuration, Q1 carries I8
xbias1 vdd 0 ife1 iota1 ivcm1 bias
xota1 iota1 iota1 0 0 sg13_lv_nmos w=2u l=8u $ the OTA's bias diode
xotag1 0 iota1 0 0 sg13_lv_nmos w=20u l=8u $ its ten other mirror gates
xvcm1 ivcm1 ivcm1 0 0 sg13_lv_nmos w=2u l=8u $ the VCM cell's two bias diodes
xvcmg1 0 ivcm1 0 0 sg13_lv_nmos w=4u l=8u $ its four other mirror gates
rt5_1 t5_1 vt5 1k
rt4_1 t4_1 vlow 1k
rt3_1 t3_1 vlow 1k
rt2_1 t2_1 vlow 1k
rt1_1 t1_1 vlow 1k
rt0_1 t0_1 vlow 1k
xtrim1 vdd 0 ife1 t5_1 t4_1 t3_1 t2_1 t1_1 t0_1 vbank1 fe_trim
xcore1 vdd 0 vbank1 i1_1 i8_1 q1_1 q8_1 fe_core
xsteer1 vdd vbank1 i1_1 i8_1 q1_1 q8_1 st1n_1 st2n_1 fe_steer
rst1_1 st1n_1 vlow 1k
rst2_1 st2n_1 vdd 1k

* copy 2: phase-2 configuration, Q1 carries I1 and Q8 carries I8 (VBE)
xbias2 vdd 0 ife2 iota2 ivcm2 bias
xota2 iota2 iota2 0 0 sg13_lv_nmos w=2u l=8u $ the OTA's bias diode
xotag2 0 iota2 0 0 sg13_lv_nmos w=20u l=8u $ its ten other mirror gates
xvcm2 ivcm2 ivcm2 0 0 sg13_lv_nmos w=2u l=8u $ the VCM cell's two bias diodes
xvcmg2 0 ivcm2 0 0 sg13_lv_nmos w=4u l=8u $ its four other mirror gates
rt5_2 t5_2 vt5 1k
rt4_2 t4_2 vlow 1k
rt3_2 t3_2 vlow 1k
rt2_2 t2_2 vlow 1k
rt1_2 t1_2 vlow 1k
rt0_2 t0_2 vlow 1k
xtrim2 vdd 0 ife2 t5_2 t4_2 t3_2 t2_2 t1_2 t0_2 vbank2 fe_trim
xcore2 vdd 0 vbank2 i1_2 i8_2 q1_2 q8_2 fe_core
xsteer2 vdd vbank2 i1_2 i8_2 q1_2 q8_2 st1n_2 st2n_2 fe_steer
rst1_2 st1n_2 vdd 1k
rst2_2 st2n_2 vlow 1k

* integrator and top-level wire loads
* Cd's seven units sit on Q1 and one Cv unit on Q8 by their bottom plates, as in sc_int,
* with the top plates on VSS where the integrator holds them at X or VCMP.
xcd1_1 0 q1_1 cap_cmim w=4.47u l=4.47u
xcd2_1 0 q1_1 cap_cmim w=4.47u l=4.47u
xcd3_1 0 q1_1 cap_cmim w=4.47u l=4.47u
xcd4_1 0 q1_1 cap_cmim w=4.47u l=4.47u
xcd5_1 0 q1_1 cap_cmim w=4.47u l=4.47u
xcd6_1 0 q1_1 cap_cmim w=4.47u l=4.47u
xcd7_1 0 q1_1 cap_cmim w=4.47u l=4.47u
xcv_1 0 q8_1 cap_cmim w=4.47u l=4.47u
xwq1_1 q1_1 0 cparasitic c=8f
xwq8_1 q8_1 0 cparasitic c=8f
xwbank_1 vbank1 0 cparasitic c=10f
xcd1_2 0 q1_2 cap_cmim w=4.47u l=4.47u
xcd2_2 0 q1_2 cap_cmim w=4.47u l=4.47u
xcd3_2 0 q1_2 cap_cmim w=4.47u l=4.47u
xcd4_2 0 q1_2 cap_cmim w=4.47u l=4.47u
xcd5_2 0 q1_2 cap_cmim w=4.47u l=4.47u
xcd6_2 0 q1_2 cap_cmim w=4.47u l=4.47u
xcd7_2 0 q1_2 cap_cmim w=4.47u l=4.47u
xcv_2 0 q8_2 cap_cmim w=4.47u l=4.47u
xwq1_2 q1_2 0 cparasitic c=8f
xwq8_2 q8_2 0 cparasitic c=8f
xwbank_2 vbank2 0 cparasitic c=10f

.control
save v(q1_1) v(q1_2) v(q8_2)
tran 10n 211u 0 50n

let vbe = v(q8_2)
let dvbe = v(q1_1) - v(q1_2)

* steps at 10 and 110 us, each followed by 100 us at its new code
let step_at = vector(2)
let step_at[0] = 10u
let step_at[1] = 110u
let window = 100u
let vbe_end = vector(2)
let settle = vector(2)

echo "step vbe_final_v dvbe_final_mv vbe_tol_uv dvbe_tol_uv vbe_settle_us dvbe_settle_us"
let step = 0
while step < 2
  let start = step_at[step]
  let stop = start + window

  * final values over the last microsecond of the step, VBE over the microsecond before it
  let last_us = (time gt stop - 1u) and (time le stop)
  let before_us = (time gt start - 1u) and (time le start)
  if mean(last_us) = 0 or mean(before_us) = 0
    echo "trim_settling: the run ended before step $&step was over"
    quit 1
  end
  let vbe_final = mean(vbe * last_us) / mean(last_us)
  let dvbe_final = mean(dvbe * last_us) / mean(last_us)
  let vbe_before = mean(vbe * before_us) / mean(before_us)
  if vbe_final <= 0 or dvbe_final <= 0
    echo "trim_settling: no VBE or dVBE at the end of step $&step"
    quit 1
  end
  let vbe_end[step] = vbe_final

  * bands of 0.05 C, from the fixed transfer at the final VBE and dVBE
  let sum = vbe_final + alpha * dvbe_final
  let mu = alpha * dvbe_final / sum
  let slope = tr_a + 2 * tr_c * mu
  let vbe_tol = 0.05 / abs(slope * alpha * dvbe_final / (sum * sum))
  let dvbe_tol = 0.05 / abs(slope * alpha * vbe_final / (sum * sum))

  * A step that leaves VBE inside ten bands never reached the DAC, so it fails rather than reading as fast.
  if abs(vbe_before - vbe_final) < 10 * vbe_tol
    echo "trim_settling: VBE did not move at step $&step"
    quit 1
  end

  * last time outside each band
  let inside = (time gt start) and (time lt stop)
  let vbe_out = (abs(vbe - vbe_final) gt vbe_tol) * inside
  let dvbe_out = (abs(dvbe - dvbe_final) gt dvbe_tol) * inside
  let vbe_settle = 1e6 * (vecmax(time * vbe_out) - start)
  let dvbe_settle = 1e6 * (vecmax(time * dvbe_out) - start)
  if vbe_settle < 0
    let vbe_settle = 0
  end
  if dvbe_settle < 0
    let dvbe_settle = 0
  end

  * The last 20 us must stay within a tenth of each band, or the window is too short for a final value.
  let late = (time gt stop - 20u) and (time lt stop)
  let vbe_drift = vecmax(abs(vbe - vbe_final) * late)
  let dvbe_drift = vecmax(abs(dvbe - dvbe_final) * late)
  if vbe_drift > 0.1 * vbe_tol or dvbe_drift > 0.1 * dvbe_tol
    echo "trim_settling: still moving at the end of step $&step"
    quit 1
  end

  * the later of the two
  let settle[step] = vbe_settle
  if dvbe_settle > vbe_settle
    let settle[step] = dvbe_settle
  end

  let vbe_tol_uv = 1e6 * vbe_tol
  let dvbe_tol_uv = 1e6 * dvbe_tol
  let dvbe_final_mv = 1e3 * dvbe_final
  echo "$&step $&vbe_final $&dvbe_final_mv $&vbe_tol_uv $&dvbe_tol_uv $&vbe_settle $&dvbe_settle"
  let step = step + 1
end

* the lowest code must give the lower VBE
if vbe_end[0] >= vbe_end[1]
  echo "trim_settling: VBE at the lowest code is not below the default"
  quit 1
end

let settle_down_us = settle[0]
let settle_up_us = settle[1]
let settle_us = vecmax(settle)
echo "settle_down_us = $&settle_down_us"
echo "settle_up_us = $&settle_up_us"
echo "settle_us = $&settle_us"
.endc

.end

Comparator threshold in the integrator for the model

* The script includes the circuit (integrator_circuit.sp), switch controls for the
* reset cycle and one cycle of the capacitor named in the controls, and a probe that
* steps a bench source by {probe} V through 20 fF onto X in the reset cycle's phase 2.
* The search bisects the probe between probe_low and probe_high until Y - VCM, held
* before cycle 2, brackets the level at which the strobe of cycle 2 flips D to within
* resolution.

.param probe=0
.csparam vsupply={vdd}
.csparam t_first={t_first}
.csparam period={period}
.csparam strobe_end={e_stb_fall}
.csparam probe_low={probe_low}
.csparam probe_high={probe_high}
.csparam resolution={resolution}

.control
set numdgt=10

* Keep the search in the constants plot, because each run opens a new plot.
setplot const
let half = vsupply/2
let t_held = t_first + period - 1e-9
let t_stop = t_first + period + strobe_end + 5e-9
let low = probe_low
let high = probe_high
let level_low = 0
let level_high = 0
let y_low = 0
let y_high = 0
let level = 0
let held = 0
let comparisons = 0
save v(y) v(vcm) v(stb) v(d)

* the bracket's ends first, then halves of it; measures keep six digits, so
* they take Y - VCM, not the node voltages
let step = 0
while step lt 30
  let value = (low + high)/2
  if step = 0
    let value = low
  end
  if step = 1
    let value = high
  end
  alterparam probe = $&value
  reset
  tran 0.2n $&t_stop 0 10n
  let y_vcm = v(y) - v(vcm)
  meas tran y_end find y_vcm at=$&t_held
  meas tran d_at find v(d) when v(stb)=$&half fall=2
  let const.held = y_end
  let const.level = d_at
  setplot const
  destroy all
  let comparisons = comparisons + 1
  if step = 0
    let y_low = held
    let level_low = level
  end
  if step = 1
    let y_high = held
    let level_high = level
    if (level_low gt half) = (level_high gt half)
      echo "threshold: D is the same at Y - VCM = $&y_low V and $&y_high V"
      quit 1
    end
  end
  if step gt 1
    if (level gt half) = (level_low gt half)
      let low = value
      let y_low = held
    else
      let high = value
      let y_high = held
    end
  end
  let step = step + 1
  if step gt 1 and abs(y_high - y_low) lt resolution
    break
  end
end

* the flip level, with D low below it
let threshold_low_v = y_low
let threshold_high_v = y_high
if y_low gt y_high
  let threshold_low_v = y_high
  let threshold_high_v = y_low
end
let d_rises = (level_high gt half) = (y_high gt y_low)
print threshold_low_v threshold_high_v comparisons d_rises
.endc

.end

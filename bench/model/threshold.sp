Comparator threshold in the integrator for the model

* The script includes the circuit (integrator_circuit.sp) and switch controls for the
* reset cycle and one cycle of the capacitor named in the controls. In each run vprobe
* ramps to a probe voltage in 1 ns in the reset cycle's phase 2 and steps X through
* probe_capacitance, which sets Y - VCM before cycle 2, and the strobe of cycle 2
* decides. The probe voltages form a grid of cells between probe_low and probe_high,
* each a bisection of that bracket narrower than the resolution. The search tests both
* ends of the cell named by start, widens from there while D stays the same, and
* bisects once D differs.

.csparam vsupply={vdd}
.csparam t_first={t_first}
.csparam period={period}
.csparam strobe_end={e_stb_fall}
.csparam probe_start={t_first - period/2 + probe_time}
.csparam probe_end={t_first - period/2 + probe_time + 1e-9}
.csparam probe_low={probe_low}
.csparam probe_high={probe_high}
.csparam cells={cells}
.csparam start={start}

vprobe probe 0 pwl(0 0 1 0)
cprobe probe x {probe_capacitance}

.control
set numdgt=10

* Keep the search in the constants plot, because each run opens a new plot.
setplot const
let half = vsupply/2
let t_held = t_first + period - 1e-9
let t_stop = t_first + period + strobe_end + 0.5e-9
let low = -1
let high = -1
let y_low = 0
let y_high = 0
let level = 0
let held = 0
let jump = 1

* .csparam hands the start cell over a few 1e-14 off its integer, so round it
let point = floor(start + 0.5)
let comparisons = 0
let d_rises = 1
save v(y) v(vcm) v(stb) v(d)

while comparisons lt 2*cells

  * one run at a grid point; measures keep six digits, so they take Y - VCM
  let value = probe_low + (probe_high - probe_low)*point/cells
  alter @vprobe[pwl] = [ 0 0 $&probe_start 0 $&probe_end $&value ]
  tran 0.2n $&t_stop 0 10n
  let y_vcm = v(y) - v(vcm)
  meas tran y_end find y_vcm at=$&t_held
  meas tran d_at find v(d) when v(stb)=$&half fall=2
  let const.held = y_end
  let const.level = d_at
  setplot const
  destroy all
  let comparisons = comparisons + 1

  * the highest point with D low and the lowest with D high
  if level gt half
    if (high lt 0) or (point lt high)
      let high = point
      let y_high = held
    end
  else
    if point gt low
      let low = point
      let y_low = held
    end
  end
  if (high ge 0) and (low gt high)
    let d_rises = 0
    break
  end

  * done, bisect, or widen the step away from the start
  if (low ge 0) and (high ge 0)
    if high - low lt 1.5
      break
    end
    let point = floor((low + high)/2)
  else
    if high lt 0
      if low ge cells
        echo "threshold: D is low at the top of the bracket, Y - VCM = $&y_low V"
        quit 1
      end
      let point = low + jump
      if point gt cells
        let point = cells
      end
    else
      if high le 0
        echo "threshold: D is high at the bottom of the bracket, Y - VCM = $&y_high V"
        quit 1
      end
      let point = high - jump
      if point lt 0
        let point = 0
      end
    end
    let jump = 2*jump
  end
end

* the flip level, with D low below it
let threshold_low_v = y_low
let threshold_high_v = y_high
let low_cell = low
print threshold_low_v threshold_high_v comparisons d_rises low_cell
.endc

.end

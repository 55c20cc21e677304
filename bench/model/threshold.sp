Comparator thresholds in the integrator for the model

* The script includes the circuit (integrator_circuit.sp) and the switch controls, and
* sets the Cd and Cv steps, a first estimate of each threshold, and the bench buffer's
* delay and edge. One transient runs the integrator as the converter would: D low at a
* strobe selects Cd for that cycle and D high selects Cv, and the next strobe compares
* the level that the cycle left, Y - VCM held 1 ns before it ends, with the threshold
* after that capacitor. The script pauses the transient twice in every cycle. At the
* first pause, between the strobe and the selection, it reads D and sets the cycle's
* selection and the ramps of vprobe, a bench source behind 20 fF on X: one at the start
* of phase 2 cancels most of the capacitor's step, and one 250 ns later, set at the
* second pause, puts Y on the level. A ramp in the reset cycle's phase 2 puts Y one Cd
* step below the first level.

.csparam vsupply={vdd}
.csparam t_first={t_first}
.csparam period={period}
.csparam cycles={cycles}
.csparam buffer={buffer}
.csparam edge={edge}
.csparam strobe_rise={e_stb_rise}
.csparam strobe_end={e_stb_fall}
.csparam tx_rise={e_tx_rise}
.csparam tx_fall={e_tx_fall}
.csparam tv_fall={e_tv_fall}
.csparam tv_rise={e_tv_rise}
.csparam bvs_fall={e_bvs_fall}
.csparam bvs_rise={e_bvs_rise}
.csparam bqv_rise={e_bqv_rise}
.csparam bqv_fall={e_bqv_fall}
.csparam cancel_start={e_p1e_fall}
.csparam cancel_end={e_p2_rise}
.csparam trim_time={e_p2_rise + 250e-9}
.csparam cd_step={cd_step}
.csparam cv_step={cv_step}
.csparam cd_guess={cd_guess}
.csparam cv_guess={cv_guess}
.csparam gain={gain}
.csparam spacing={spacing}
.csparam resolution={resolution}

vprobe probe 0 pwl(0 0 1 0)
cprobe probe x 20f

.control
set numdgt=10
setplot const
let half = vsupply/2

* probe corners: a start, the ramp in the reset cycle, then two ramps a cycle
let points = 3 + 4*cycles
let pw = 0*vector(2*points)
let pw[2] = t_first - period/2 + 100e-9
let pw[4] = pw[2] + 1e-9
let k = 1
while k le cycles
  let start = t_first + (k - 1)*period
  let index = 8*k - 2
  let pw[index] = start + cancel_start
  let pw[index + 2] = start + cancel_end
  let pw[index + 4] = start + trim_time
  let pw[index + 6] = start + trim_time + 1e-9
  let k = k + 1
end

* selection corners: four a cycle on each switch control, at its rest level until selected
let corners = 2 + 8*cycles
let w_txd = 0*vector(corners)
let w_tvd = 0*vector(corners)
let w_txv = 0*vector(corners)
let w_tvv = 0*vector(corners)
let w_bvs = 0*vector(corners)
let w_bqv = 0*vector(corners)
let w_tvd[1] = vsupply
let w_tvv[1] = vsupply
let w_bvs[1] = vsupply
let k = 1
while k le cycles
  let start = t_first + (k - 1)*period - buffer
  let index = 8*k - 6
  let n = 0
  while n lt 4
    let shift = edge*(n - 2*floor(n/2) - 0.5)
    let first = floor(n/2)
    let w_txd[index + 2*n] = start + shift + tx_rise + first*(tx_fall - tx_rise)
    let w_txv[index + 2*n] = w_txd[index + 2*n]
    let w_tvd[index + 2*n] = start + shift + tv_fall + first*(tv_rise - tv_fall)
    let w_tvv[index + 2*n] = w_tvd[index + 2*n]
    let w_bvs[index + 2*n] = start + shift + bvs_fall + first*(bvs_rise - bvs_fall)
    let w_bqv[index + 2*n] = start + shift + bqv_rise + first*(bqv_fall - bqv_rise)
    let w_tvd[index + 2*n + 1] = vsupply
    let w_tvv[index + 2*n + 1] = vsupply
    let w_bvs[index + 2*n + 1] = vsupply
    let n = n + 1
  end
  let k = k + 1
end

* the first cycle integrates Cd
let w_txd[5] = vsupply
let w_txd[7] = vsupply
let w_tvd[5] = 0
let w_tvd[7] = 0
alter @vprobe[pwl] = pw
alter @vtxd[pwl] = w_txd
alter @vtvd[pwl] = w_tvd
alter @vtxv[pwl] = w_txv
alter @vtvv[pwl] = w_tvv
alter @vbvs[pwl] = w_bvs
alter @vbqv[pwl] = w_bqv

* pauses: before the first ramp, then between each strobe and selection, and before each trim ramp
let pause = t_first - period/2 + 90e-9
stop when time = $&pause
let decide = (strobe_rise + tv_fall - buffer - edge/2)/2
let k = 1
while k le cycles
  let start = t_first + (k - 1)*period
  let pause = start + decide
  stop when time = $&pause
  let pause = start + trim_time - 5e-9
  stop when time = $&pause
  let k = k + 1
end

* search state of Cd (0) and Cv (1)
let level = 0*vector(cycles + 1)
let decision = 0*vector(cycles + 1)
let kind = 0*vector(cycles + 1)
let role = 0*vector(cycles + 1)
let whole = 0*vector(cycles + 1)
let aim = 0*vector(cycles + 1)
let compared = 0*vector(cycles + 1)
let step = 0*vector(2)
let step[0] = cd_step
let step[1] = cv_step
let target = 0*vector(2)
let target[0] = cd_guess - spacing/2
let target[1] = cv_guess + spacing/2
let low = 0*vector(2)
let high = 0*vector(2)
let has_low = 0*vector(2)
let has_high = 0*vector(2)
let jump = spacing + 0*vector(2)
let found = 0*vector(2)
let count = 0*vector(2)
let drift = 0*vector(4)
let role[1] = 1
let whole[1] = 1
let aim[1] = target[0]
let probe_value = 0
let probe_gain = gain
let trim_step = 0
let y_start = 0
let y_trim = 0
let y_now = 0
let y_early = 0
let y_middle = 0
let d_now = 0
let d_end = 0
let cycle = 0
let stage = 0
let t_stop = t_first + (cycles - 1)*period + decide + 1e-9

save v(y) v(vcm) v(stb) v(d)
tran 0.2n $&t_stop 0 10n
set run = $curplot

while stage le 2*cycles

  * read Y - VCM, and D between the strobe and the selection
  setplot const
  let odd = stage - 2*floor(stage/2)
  let cycle = floor((stage + 1)/2)
  let start = t_first + (cycle - 1)*period
  let t_read = start - 1e-9
  let t_decide = start + decide - 0.5e-9
  let strobe = cycle - 1
  if stage = 0
    let t_read = t_first - period/2 + 89e-9
  end
  if (stage gt 0) and (odd = 0)
    let t_read = start + trim_time - 6e-9
  end
  setplot $run
  let y_vcm = v(y) - v(vcm)
  meas tran y_read find y_vcm at=$&t_read
  let const.y_now = y_read
  if (stage gt 0) and (odd = 0)
    let t_early = t_read - 60e-9
    meas tran y_early_read find y_vcm at=$&t_early
    let t_middle = t_read - 30e-9
    meas tran y_middle_read find y_vcm at=$&t_middle
    let const.y_early = y_early_read
    let const.y_middle = y_middle_read
  end
  if odd = 1
    meas tran d_read find v(d) at=$&t_decide
    let const.d_now = d_read
  end
  if (odd = 1) and (cycle gt 1)
    meas tran d_end_read find v(d) when v(stb)=$&half fall=$&strobe
    let const.d_end = d_end_read
  end
  setplot const

  * in the reset cycle, put Y one Cd step below the first level
  if stage = 0
    let y_start = y_now
    let probe_value = (aim[1] - step[0] - y_start)/gain
    let n = 5
    while n lt 2*points
      let pw[n] = probe_value
      let n = n + 2
    end
  end

  if odd = 1
    if abs(d_now - half) lt 0.3*vsupply
      echo "threshold: D at $&d_now V, undecided $&decide s into cycle $&cycle"
      quit 1
    end
    if cycle gt 1
      if (d_end gt half) ne (decision[cycle - 2] gt half)
        echo "threshold: D changed after the selection of cycle $&strobe"
        quit 1
      end
    end
    let level[cycle - 1] = y_now
    let decision[cycle - 1] = d_now
    if cycle = 1
      let probe_gain = (y_now - y_start)/probe_value
    else

      * a level counts if the decision before its cycle selected that capacitor
      let last = kind[cycle - 1]
      if (role[cycle - 1] = 1) and ((decision[cycle - 2] gt half) = last)
        let compared[cycle - 1] = 1
        let count[last] = count[last] + 1
        if d_now gt half
          if (has_high[last] = 0) or (y_now lt high[last])
            let high[last] = y_now
          end
          let has_high[last] = 1
        else
          if (has_low[last] = 0) or (y_now gt low[last])
            let low[last] = y_now
          end
          let has_low[last] = 1
        end

        * done, or the next level: bisect the bracket, or widen the step from the nearest level
        if (has_low[last] = 1) and (has_high[last] = 1)
          if (high[last] gt low[last]) and (high[last] - low[last] le resolution)
            let found[last] = 1
          end
          let target[last] = (low[last] + high[last])/2
        else
          if has_low[last] = 1
            let target[last] = low[last] + jump[last]
          else
            let target[last] = high[last] - jump[last]
          end
          let jump[last] = 4*jump[last]
        end
      end

      * the capacitor's own step in the last cycle, and how far Y missed the trim's aim
      let step[last] = y_now - level[cycle - 2] - probe_gain*(pw[8*cycle - 3] - pw[8*cycle - 9])
      let drift[2*last + whole[cycle - 1]] = y_now - y_trim - probe_gain*trim_step
      if (found[0] = 1) and (found[1] = 1)
        break
      end
      if cycle ge cycles
        break
      end

      * the decision selects this cycle's capacitor; once its search is done, the cycle
      * ends a step away from the other capacitor's level
      let now = 0
      if d_now gt half
        let now = 1
      end
      let kind[cycle] = now
      let role[cycle] = 1
      let aim[cycle] = target[now]
      if found[now] = 1
        let role[cycle] = 0
        let aim[cycle] = target[1 - now] - step[1 - now]
      end
      let n = 8*cycle - 3
      if now = 0
        let w_txd[n] = vsupply
        let w_txd[n + 2] = vsupply
        let w_tvd[n] = 0
        let w_tvd[n + 2] = 0
      else
        let w_txv[n] = vsupply
        let w_txv[n + 2] = vsupply
        let w_tvv[n] = 0
        let w_tvv[n + 2] = 0
        let w_bvs[n] = 0
        let w_bvs[n + 2] = 0
        let w_bqv[n] = vsupply
        let w_bqv[n + 2] = vsupply
      end
      let cancel = (aim[cycle] - y_now - step[now])/probe_gain
      let whole[cycle] = abs(probe_gain*cancel) lt 0.02
      let n = 8*cycle + 1
      while n lt 2*points
        let pw[n] = pw[n] + cancel
        let n = n + 2
      end
    end
  end

  * before the trim ramp, extrapolate the settling of Y and aim it at the level
  if (stage gt 0) and (odd = 0)
    let y_trim = y_now
    let rise = y_now - y_middle
    let ratio = rise/(y_middle - y_early)
    if (ratio gt 0) and (ratio lt 0.8)
      let y_trim = y_now + rise*ratio/(1 - ratio)
    end
    let trim_step = (aim[cycle] - y_trim - drift[2*kind[cycle] + whole[cycle]])/probe_gain
    let n = 8*cycle + 5
    while n lt 2*points
      let pw[n] = pw[n] + trim_step
      let n = n + 2
    end
  end

  alter @vprobe[pwl] = pw
  alter @vtxd[pwl] = w_txd
  alter @vtvd[pwl] = w_tvd
  alter @vtxv[pwl] = w_txv
  alter @vtvv[pwl] = w_tvv
  alter @vbvs[pwl] = w_bvs
  alter @vbqv[pwl] = w_bqv
  let stage = stage + 1
  resume
end

* the brackets, with D low on every level below them
setplot const
if (found[0] = 0) or (found[1] = 0)
  echo "threshold: no bracket within $&resolution V in $&cycle cycles"
  quit 1
end
let rises = 1 + 0*vector(2)
let k = 1
while k lt cycle
  if compared[k] = 1
    if (decision[k] gt half) and (level[k] lt low[kind[k]])
      let rises[kind[k]] = 0
    end
    if (decision[k] lt half) and (level[k] gt high[kind[k]])
      let rises[kind[k]] = 0
    end
  end
  let k = k + 1
end
let level_v = level[1,cycle - 1]
let decision_v = decision[1,cycle - 1]
let cv_cycle = kind[1,cycle - 1]
let compared_n = compared[1,cycle - 1]
print level_v decision_v cv_cycle compared_n
let cd_low_v = low[0]
let cd_high_v = high[0]
let cd_comparisons = count[0]
let cd_rises = rises[0]
let cv_low_v = low[1]
let cv_high_v = high[1]
let cv_comparisons = count[1]
let cv_rises = rises[1]
print cd_low_v cd_high_v cd_comparisons cd_rises
print cv_low_v cv_high_v cv_comparisons cv_rises
rusage all
.endc

.end

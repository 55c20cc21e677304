Integrator loop phase margin

.param vq1=0.66 vq8=0.66 dy=0.2
VDD vdd 0 {vdd}

* Gates are static: vdd is on, 0 is off. Each copy has its own bias cell. IFE carries
* the load that fe_trim presents (its reference cascode over eight 1/4 um sinks), and
* the comparator sits on Y and VCMP with its strobe low, as in phase 2.

* Phase 1, unity gain through P1E, both top plates parked
XB1 vdd 0 ife1 iota1 ivcm1 bias
XFC1 ife1 ife1 nr1 0 sg13_lv_nmos w=4u l=2u
XFS1 nr1 nr1 0 0 sg13_lv_nmos w=8u l=4u ng=8
VQ11 q1s1 0 {vq1}
RQ11 q1s1 q11 5k
VQ81 q8s1 0 {vq8}
RQ81 q8s1 q81 5k
XV1 vdd 0 ivcm1 vcm1 vcmp1 vcm
XA1 vdd 0 iota1 vcm1 inn1 out1 ota
VI1 inn1 x1 dc 0 ac 1
II1 0 x1 dc 0 ac 0
XS1 vdd 0 x1 y1 out1 vcm1 vcmp1 q11 q81 vdd 0 0 vdd 0 vdd vdd 0 0 sc_int
XC1 vdd 0 y1 vcmp1 0 vdd d1 comparator

* Phase 2 with Cd on X, DC path through a bench inductor
XB2 vdd 0 ife2 iota2 ivcm2 bias
XFC2 ife2 ife2 nr2 0 sg13_lv_nmos w=4u l=2u
XFS2 nr2 nr2 0 0 sg13_lv_nmos w=8u l=4u ng=8
VQ12 q1s2 0 {vq1}
RQ12 q1s2 q12 5k
VQ82 q8s2 0 {vq8}
RQ82 q8s2 q82 5k
XV2 vdd 0 ivcm2 vcm2 vcmp2 vcm
XA2 vdd 0 iota2 vcm2 inn2 out2 ota
VI2 inn2 x2 dc 0 ac 1
II2 0 x2 dc 0 ac 0
XS2 vdd 0 x2 y2 out2 vcm2 vcmp2 q12 q82 0 vdd vdd 0 0 vdd 0 0 0 sc_int
XC2 vdd 0 y2 vcmp2 0 vdd d2 comparator
L2 out2 x2 1e12

* Phase 2 with Cv on X
XB3 vdd 0 ife3 iota3 ivcm3 bias
XFC3 ife3 ife3 nr3 0 sg13_lv_nmos w=4u l=2u
XFS3 nr3 nr3 0 0 sg13_lv_nmos w=8u l=4u ng=8
VQ13 q1s3 0 {vq1}
RQ13 q1s3 q13 5k
VQ83 q8s3 0 {vq8}
RQ83 q8s3 q83 5k
XV3 vdd 0 ivcm3 vcm3 vcmp3 vcm
XA3 vdd 0 iota3 vcm3 inn3 out3 ota
VI3 inn3 x3 dc 0 ac 1
II3 0 x3 dc 0 ac 0
XS3 vdd 0 x3 y3 out3 vcm3 vcmp3 q13 q83 0 vdd 0 vdd vdd 0 0 vdd 0 sc_int
XC3 vdd 0 y3 vcmp3 0 vdd d3 comparator
L3 out3 x3 1e12

* Phase 2 with Cd, Y held at VCM - 0.2 V
XB4 vdd 0 ife4 iota4 ivcm4 bias
XFC4 ife4 ife4 nr4 0 sg13_lv_nmos w=4u l=2u
XFS4 nr4 nr4 0 0 sg13_lv_nmos w=8u l=4u ng=8
VQ14 q1s4 0 {vq1}
RQ14 q1s4 q14 5k
VQ84 q8s4 0 {vq8}
RQ84 q8s4 q84 5k
XV4 vdd 0 ivcm4 vcm4 vcmp4 vcm
XA4 vdd 0 iota4 vcm4 inn4 out4 ota
VI4 inn4 x4 dc 0 ac 1
II4 0 x4 dc 0 ac 0
XS4 vdd 0 x4 y4 out4 vcm4 vcmp4 q14 q84 0 vdd vdd 0 0 vdd 0 0 0 sc_int
XC4 vdd 0 y4 vcmp4 0 vdd d4 comparator
L4 out4 m4 1e12
VS4 x4 m4 {dy}

* Phase 2 with Cd, Y held at VCM + 0.2 V
XB5 vdd 0 ife5 iota5 ivcm5 bias
XFC5 ife5 ife5 nr5 0 sg13_lv_nmos w=4u l=2u
XFS5 nr5 nr5 0 0 sg13_lv_nmos w=8u l=4u ng=8
VQ15 q1s5 0 {vq1}
RQ15 q1s5 q15 5k
VQ85 q8s5 0 {vq8}
RQ85 q8s5 q85 5k
XV5 vdd 0 ivcm5 vcm5 vcmp5 vcm
XA5 vdd 0 iota5 vcm5 inn5 out5 ota
VI5 inn5 x5 dc 0 ac 1
II5 0 x5 dc 0 ac 0
XS5 vdd 0 x5 y5 out5 vcm5 vcmp5 q15 q85 0 vdd vdd 0 0 vdd 0 0 0 sc_int
XC5 vdd 0 y5 vcmp5 0 vdd d5 comparator
L5 out5 m5 1e12
VS5 m5 x5 {dy}

.save v(inn1) i(vi1) v(inn2) i(vi2) v(inn3) i(vi3) v(inn4) i(vi4) v(inn5) i(vi5) v(out1) v(y4) v(y5) v(vcm4) v(vcm5)

.control
op
let ota_out_v = v(out1)
let ylo = v(y4) - v(vcm4)
let yhi = v(y5) - v(vcm5)
echo "ota_out_v = $&ota_out_v"
echo "y_lo_offset_v = $&ylo"
echo "y_hi_offset_v = $&yhi"

* Inject voltage, then current, for the return ratio
ac dec 40 1u 1g
alter vi1 acmag = 0
alter ii1 acmag = 1
alter vi2 acmag = 0
alter ii2 acmag = 1
alter vi3 acmag = 0
alter ii3 acmag = 1
alter vi4 acmag = 0
alter ii4 acmag = 1
alter vi5 acmag = 0
alter ii5 acmag = 1
ac dec 40 1u 1g

* Combine both runs into the loop gain of each copy
let d1 = 2*(ac1.i(vi1)*v(inn1) - ac1.v(inn1)*i(vi1)) + ac1.v(inn1) + i(vi1)
let t1 = 1/d1 - 1
let d2 = 2*(ac1.i(vi2)*v(inn2) - ac1.v(inn2)*i(vi2)) + ac1.v(inn2) + i(vi2)
let t2 = 1/d2 - 1
let d3 = 2*(ac1.i(vi3)*v(inn3) - ac1.v(inn3)*i(vi3)) + ac1.v(inn3) + i(vi3)
let t3 = 1/d3 - 1
let d4 = 2*(ac1.i(vi4)*v(inn4) - ac1.v(inn4)*i(vi4)) + ac1.v(inn4) + i(vi4)
let t4 = 1/d4 - 1
let d5 = 2*(ac1.i(vi5)*v(inn5) - ac1.v(inn5)*i(vi5)) + ac1.v(inn5) + i(vi5)
let t5 = 1/d5 - 1
let m1 = db(t1)
let m2 = db(t2)
let m3 = db(t3)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let p3 = 180/pi*cph(t3)
let g4 = db(t4)
let g5 = db(t5)

* Preset every figure so that a measure that finds nothing fails the run
let ugf_p1_hz = 0
let ugf_p2d_hz = 0
let ugf_p2v_hz = 0
meas ac ugf_p1_hz when m1=0 fall=1 from=1k
meas ac ugf_p2d_hz when m2=0 fall=1 from=1k
meas ac ugf_p2v_hz when m3=0 fall=1 from=1k
if ugf_p1_hz = 0 | ugf_p2d_hz = 0 | ugf_p2v_hz = 0
  echo "loop: no unity-gain crossing"
  quit 1
end
meas ac loop_phase_p1_deg find p1 at=$&ugf_p1_hz
meas ac loop_phase_p2d_deg find p2 at=$&ugf_p2d_hz
meas ac loop_phase_p2v_deg find p3 at=$&ugf_p2v_hz
meas ac gain_lo_db find g4 at=1u
meas ac gain_hi_db find g5 at=1u

* Report the margins
* Fold the unwrapped phase into one turn
let pm1 = 180 + loop_phase_p1_deg - 360*floor((loop_phase_p1_deg + 180)/360)
let pm2 = 180 + loop_phase_p2d_deg - 360*floor((loop_phase_p2d_deg + 180)/360)
let pm3 = 180 + loop_phase_p2v_deg - 360*floor((loop_phase_p2v_deg + 180)/360)
let worst = pm1
if pm2 < worst
  let worst = pm2
end
if pm3 < worst
  let worst = pm3
end
echo "pm_p1_deg = $&pm1"
echo "pm_p2d_deg = $&pm2"
echo "pm_p2v_deg = $&pm3"
echo "phase_margin_deg = $&worst"
.endc

.end

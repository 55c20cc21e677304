Integrator loop phase margin

.param vq1=0.66 vq8=0.66 dy=0.2
VDD vdd 0 {vdd}

* Gates are static: vdd is on, 0 is off. Each copy has its own bias cell. IFE carries
* the load that fe_trim presents (its reference cascode over eight 1/4 um sinks), and
* the comparator sits on Y and VCMP with its strobe low. Every copy breaks the loop at
* the OTA's INN input: VI in series (INN driven, X driving) and II into X.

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

* Phase 1 with Cd joined to X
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
XS2 vdd 0 x2 y2 out2 vcm2 vcmp2 q12 q82 vdd 0 vdd 0 0 vdd vdd 0 0 sc_int
XC2 vdd 0 y2 vcmp2 0 vdd d2 comparator

* Phase 1 with Cv joined to X, its bottom plate on VSS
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
XS3 vdd 0 x3 y3 out3 vcm3 vcmp3 q13 q83 vdd 0 0 vdd vdd 0 vdd 0 0 sc_int
XC3 vdd 0 y3 vcmp3 0 vdd d3 comparator

* Phase 2 with Cd on X, DC path through a bench inductor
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
L4 out4 x4 1e12

* Phase 2 with Cv on X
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
XS5 vdd 0 x5 y5 out5 vcm5 vcmp5 q15 q85 0 vdd 0 vdd vdd 0 0 vdd 0 sc_int
XC5 vdd 0 y5 vcmp5 0 vdd d5 comparator
L5 out5 x5 1e12

* Phase 2 with Cd, Y held at VCM - 0.2 V
XB6 vdd 0 ife6 iota6 ivcm6 bias
XFC6 ife6 ife6 nr6 0 sg13_lv_nmos w=4u l=2u
XFS6 nr6 nr6 0 0 sg13_lv_nmos w=8u l=4u ng=8
VQ16 q1s6 0 {vq1}
RQ16 q1s6 q16 5k
VQ86 q8s6 0 {vq8}
RQ86 q8s6 q86 5k
XV6 vdd 0 ivcm6 vcm6 vcmp6 vcm
XA6 vdd 0 iota6 vcm6 inn6 out6 ota
VI6 inn6 x6 dc 0 ac 1
II6 0 x6 dc 0 ac 0
XS6 vdd 0 x6 y6 out6 vcm6 vcmp6 q16 q86 0 vdd vdd 0 0 vdd 0 0 0 sc_int
XC6 vdd 0 y6 vcmp6 0 vdd d6 comparator
L6 out6 m6 1e12
VS6 x6 m6 {dy}

* Phase 2 with Cd, Y held at VCM + 0.2 V
XB7 vdd 0 ife7 iota7 ivcm7 bias
XFC7 ife7 ife7 nr7 0 sg13_lv_nmos w=4u l=2u
XFS7 nr7 nr7 0 0 sg13_lv_nmos w=8u l=4u ng=8
VQ17 q1s7 0 {vq1}
RQ17 q1s7 q17 5k
VQ87 q8s7 0 {vq8}
RQ87 q8s7 q87 5k
XV7 vdd 0 ivcm7 vcm7 vcmp7 vcm
XA7 vdd 0 iota7 vcm7 inn7 out7 ota
VI7 inn7 x7 dc 0 ac 1
II7 0 x7 dc 0 ac 0
XS7 vdd 0 x7 y7 out7 vcm7 vcmp7 q17 q87 0 vdd vdd 0 0 vdd 0 0 0 sc_int
XC7 vdd 0 y7 vcmp7 0 vdd d7 comparator
L7 out7 m7 1e12
VS7 m7 x7 {dy}

.save v(x1) v(inn1) i(vi1) v(x2) v(inn2) i(vi2) v(x3) v(inn3) i(vi3) v(x4) v(inn4) i(vi4) v(x5) v(inn5) i(vi5) v(x6) v(inn6) i(vi6) v(x7) v(inn7) i(vi7) v(out1) v(y6) v(y7) v(vcm6) v(vcm7)

.control
op
let ota_out_v = v(out1)
let ylo = v(y6) - v(vcm6)
let yhi = v(y7) - v(vcm7)
echo "ota_out_v = $&ota_out_v"
echo "y_lo_offset_v = $&ylo"
echo "y_hi_offset_v = $&yhi"

* Inject voltage, then current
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
alter vi6 acmag = 0
alter ii6 acmag = 1
alter vi7 acmag = 0
alter ii7 acmag = 1
ac dec 40 1u 1g

* Write both injections for loop.py, which combines them
let vx1 = ac1.v(x1)
let vn1 = ac1.v(inn1)
let ic1 = i(vi1)
let vx2 = ac1.v(x2)
let vn2 = ac1.v(inn2)
let ic2 = i(vi2)
let vx3 = ac1.v(x3)
let vn3 = ac1.v(inn3)
let ic3 = i(vi3)
let vx4 = ac1.v(x4)
let vn4 = ac1.v(inn4)
let ic4 = i(vi4)
let vx5 = ac1.v(x5)
let vn5 = ac1.v(inn5)
let ic5 = i(vi5)
let vx6 = ac1.v(x6)
let vn6 = ac1.v(inn6)
let ic6 = i(vi6)
let vx7 = ac1.v(x7)
let vn7 = ac1.v(inn7)
let ic7 = i(vi7)
set wr_singlescale
set wr_vecnames
wrdata loop_ac.txt vx1 vn1 ic1 vx2 vn2 ic2 vx3 vn3 ic3 vx4 vn4 ic4 vx5 vn5 ic5 vx6 vn6 ic6 vx7 vn7 ic7
.endc

.end

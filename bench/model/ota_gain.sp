OTA DC gain in phase 2 for the model

* Three copies of the loop bench's phase-2 copy with Cd on X, each with its own bias
* cell, trim load and VCM cell: Y held at VCM - 0.2 V, at VCM and at VCM + 0.2 V. The
* loop closes for DC through a bench inductor, and the return ratio at 1 uHz is the
* OTA's DC gain.
.param vq1=0.66 vq8=0.66 dy=0.2
vdd vdd 0 {vdd}

* Y at VCM - 0.2 V
xb1 vdd 0 ife1 iota1 ivcm1 bias
xfc1 ife1 ife1 nr1 0 sg13_lv_nmos w=4u l=2u
xfs1 nr1 nr1 0 0 sg13_lv_nmos w=8u l=4u ng=8
vq11 q1s1 0 {vq1}
rq11 q1s1 q11 5k
vq81 q8s1 0 {vq8}
rq81 q8s1 q81 5k
xv1 vdd 0 ivcm1 vcm1 vcmp1 vcm
xa1 vdd 0 iota1 vcm1 inn1 out1 ota
vi1 inn1 x1 dc 0 ac 1
ii1 0 x1 dc 0 ac 0
xs1 vdd 0 x1 y1 out1 vcm1 vcmp1 q11 q81 0 vdd vdd 0 0 vdd 0 0 0 sc_int
xc1 vdd 0 y1 vcmp1 0 vdd d1 comparator
l1 out1 m1 1e12
vs1 x1 m1 {dy}

* Y at VCM
xb2 vdd 0 ife2 iota2 ivcm2 bias
xfc2 ife2 ife2 nr2 0 sg13_lv_nmos w=4u l=2u
xfs2 nr2 nr2 0 0 sg13_lv_nmos w=8u l=4u ng=8
vq12 q1s2 0 {vq1}
rq12 q1s2 q12 5k
vq82 q8s2 0 {vq8}
rq82 q8s2 q82 5k
xv2 vdd 0 ivcm2 vcm2 vcmp2 vcm
xa2 vdd 0 iota2 vcm2 inn2 out2 ota
vi2 inn2 x2 dc 0 ac 1
ii2 0 x2 dc 0 ac 0
xs2 vdd 0 x2 y2 out2 vcm2 vcmp2 q12 q82 0 vdd vdd 0 0 vdd 0 0 0 sc_int
xc2 vdd 0 y2 vcmp2 0 vdd d2 comparator
l2 out2 x2 1e12

* Y at VCM + 0.2 V
xb3 vdd 0 ife3 iota3 ivcm3 bias
xfc3 ife3 ife3 nr3 0 sg13_lv_nmos w=4u l=2u
xfs3 nr3 nr3 0 0 sg13_lv_nmos w=8u l=4u ng=8
vq13 q1s3 0 {vq1}
rq13 q1s3 q13 5k
vq83 q8s3 0 {vq8}
rq83 q8s3 q83 5k
xv3 vdd 0 ivcm3 vcm3 vcmp3 vcm
xa3 vdd 0 iota3 vcm3 inn3 out3 ota
vi3 inn3 x3 dc 0 ac 1
ii3 0 x3 dc 0 ac 0
xs3 vdd 0 x3 y3 out3 vcm3 vcmp3 q13 q83 0 vdd vdd 0 0 vdd 0 0 0 sc_int
xc3 vdd 0 y3 vcmp3 0 vdd d3 comparator
l3 out3 m3 1e12
vs3 m3 x3 {dy}

.save v(inn1) i(vi1) v(inn2) i(vi2) v(inn3) i(vi3) v(y1) v(y2) v(y3) v(vcm1) v(vcm2) v(vcm3)

.control
set numdgt=10
op
let y_lo_v = v(y1) - v(vcm1)
let y_mid_v = v(y2) - v(vcm2)
let y_hi_v = v(y3) - v(vcm3)
print y_lo_v y_mid_v y_hi_v

* inject voltage, then current, for the return ratio
ac dec 1 1u 1u
alter vi1 acmag = 0
alter ii1 acmag = 1
alter vi2 acmag = 0
alter ii2 acmag = 1
alter vi3 acmag = 0
alter ii3 acmag = 1
ac dec 1 1u 1u

* combine both runs into the loop gain of each copy
let d1 = 2*(ac1.i(vi1)*v(inn1) - ac1.v(inn1)*i(vi1)) + ac1.v(inn1) + i(vi1)
let d2 = 2*(ac1.i(vi2)*v(inn2) - ac1.v(inn2)*i(vi2)) + ac1.v(inn2) + i(vi2)
let d3 = 2*(ac1.i(vi3)*v(inn3) - ac1.v(inn3)*i(vi3)) + ac1.v(inn3) + i(vi3)
let gain_lo_db = db(1/d1 - 1)
let gain_mid_db = db(1/d2 - 1)
let gain_hi_db = db(1/d3 - 1)
print gain_lo_db gain_mid_db gain_hi_db
.endc

.end

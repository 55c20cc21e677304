Ideal two-pole loop

* Transconductor into 1 Mohm and 15 pF
G1 out 0 inn 0 1m
R1 out 0 1meg
C1 out 0 15p

* Unity buffer onto the summing node through 20 kohm
E1 buf 0 out 0 1
R2 buf x 20k
C2 x 0 0.5p

* Break at the transconductor's input, as in the loop bench
VI1 inn x dc 0 ac 1
II1 0 x dc 0 ac 0
R3 inn 0 1meg
C3 inn 0 0.2p

.control
ac dec 40 1u 1g
alter vi1 acmag = 0
alter ii1 acmag = 1
ac dec 40 1u 1g
let vx1 = ac1.v(x)
let vn1 = ac1.v(inn)
let ic1 = i(vi1)
set wr_singlescale
set wr_vecnames
wrdata loop_ac.txt vx1 vn1 ic1
.endc

.end

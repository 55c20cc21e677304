* Integrator with its front end, shared by the charge and threshold decks

* Edge times of clkgen after the rising CLK edge of their cycle, at half supply on
* the cell outputs. They were read from 7 us of the top level in bench/charge.sp at tt
* (27 C, 1.2 V, trtol 1), whose sources are those of bench/conversion.sp, with the CLK
* pin of the top as reference: the reset release and four decisions, Cd and Cv twice
* each. The steering (st1n, st2n), phase (p1e, p2) and strobe edges repeat every cycle,
* the selected pair (tx and tv, with bvs and bqv for Cv) follows the decision of its
* cycle, and RUN releases rsti 1.6 ns after a falling edge.
.param e_p1e_rise=13.46n e_p1e_fall=500.49n
.param e_p2_rise=513.28n e_p2_fall=1004.51n
.param e_st1n_fall=8.46n e_st1n_rise=509.24n
.param e_st2n_rise=9.04n e_st2n_fall=508.88n
.param e_stb_rise=54.56n e_stb_fall=63.64n
.param e_tv_fall=63.64n e_tv_rise=1013.50n
.param e_tx_rise=67.54n e_tx_fall=1000.43n
.param e_bvs_fall=504.67n e_bvs_rise=1013.34n
.param e_bqv_rise=513.33n e_bqv_fall=1004.57n
.param e_rsti_fall=501.58n e_rstl_fall=13.61n

* Shunt every node with 1 Tohm. Without it the transient stopped at ff_hot, -40 C, on
* inner nodes of the VCM cell's replica divider ("timestep too small" on xvcm.e7 at
* trtol 7, on xvcm.u4 at trtol 1). At 1 pA it moves Y by under 3 uV a cycle.
.option rshunt=1e12

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 ife iota ivcm bias

* trim code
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

* front end, with the wires of the top
xtrim vdd 0 ife t5 t4 t3 t2 t1 t0 vbank fe_trim
xcore vdd 0 vbank i1 i8 q1 q8 fe_core
xsteer vdd vbank i1 i8 q1 q8 st1n st2n fe_steer
xwq1 q1 0 cparasitic c=8f
xwq8 q8 0 cparasitic c=8f
xwbank vbank 0 cparasitic c=10f

* integrator, with the comparator as the load on Y
xvcm vdd 0 ivcm vcm vcmp vcm
xota vdd 0 iota vcm x out ota
xint vdd 0 x y out vcm vcmp q1 q8 p1e p2 txd tvd txv tvv bvs bqv rsti sc_int
xcmp vdd 0 y vcmp stb rstl d comparator

* decision load, the gate area of clkgen's D input
xldn 0 d 0 0 sg13_lv_nmos w=1.95u l=0.13u
xldp vdd d vdd vdd sg13_lv_pmos w=2.25u l=0.13u

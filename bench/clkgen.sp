seatherm clock generator timing

* Supplies, the generator on its own source for its current
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* Clock, RSTN and D through source resistors; RUN from a kit buffer
vclk clksrc 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclk clksrc clk 2k
vrun runsrc 0 pwl(0 0 1.005u 0 1.007u {vdd} 4.005u {vdd} 4.007u 0)
* RUN from a kit buffer, as in the top (Xrun). Through 2 kohm alone gear stopped on it
* at ff with wcs passives, 1.14 V, 125 C ("Timestep too small", trouble with node run,
* 4.04 us) even with the 5 fF below, a numerical stop.
xbrun run runsrc vdd 0 sg13g2_buf_1
vrstn rstnsrc 0 pwl(0 0 0.2u 0 0.202u {vdd})
rrstn rstnsrc rstn 2k
* D changes 30 ns into phase 1, after the steering swap at every corner and before
* the selected plate leaves VCMP, as a decision would.
vd dsrc 0 pwl(0 0 1.53u 0 1.532u {vdd} 2.53u {vdd} 2.532u 0 3.53u 0 3.532u {vdd} 4.53u {vdd} 4.532u 0)
rd dsrc d 2k
* 5 fF of wire on each input, as on the outputs. Without it a 2 kohm input had only gate
* load, and gear stopped on RUN at ss with bcs passives, 1.14 V, -40 C ("Timestep too
* small", 1.51 us), a numerical stop, before RUN got its buffer.
xcwclk clk 0 cparasitic c=5f
xcwrun run 0 cparasitic c=5f
xcwrstn rstn 0 cparasitic c=5f
xcwd d 0 cparasitic c=5f

xdut vddc 0 clk rstn run d p1e p2 txd tvd txv tvv bvs bqv st1n st2n stb rstl rsti clkgen

* Loads: switch gates as in the integrator and front end, plus 5 fF of wire each
.subckt nload g vss
xmn vss g vss vss sg13_lv_nmos w=1u l=0.13u
xcw g vss cparasitic c=5f
.ends
.subckt pload g vdd vss
xmp vdd g vdd vdd sg13_lv_pmos w=2u l=0.13u
xcw g vss cparasitic c=5f
.ends
xlp1e1 p1e 0 nload
xlp1e2 p1e 0 nload
xlp1e3 p1e 0 nload
xlp21 p2 0 nload
xlp22 p2 0 nload
xltxd txd 0 nload
xltvd tvd 0 nload
xltxv txv 0 nload
xltvv tvv 0 nload
xlbvs bvs 0 nload
xlbqv bqv 0 nload
xlrsti rsti 0 nload
xlst11 st1n vdd 0 pload
xlst12 st1n vdd 0 pload
xlst21 st2n vdd 0 pload
xlst22 st2n vdd 0 pload
xlstbn stb 0 nload
xlstbp stb vdd 0 pload
xlrstl rstl 0 nload

.control
save vdd clk p1e p2 txd tvd txv tvv bvs bqv st1n st2n stb rstl rsti xdut.p1n vddc#branch
tran 10n 4.8u
let vh = 0.5*v(vdd)[0]
let von = 0.25*v(vdd)[0]
let voff = 0.75*v(vdd)[0]

* Rising edge at 2.5 us, Cv was selected
meas tran t_p2_fall when v(p2)=$&vh fall=1 td=2.45u
meas tran t_st1n_fall when v(st1n)=$&vh fall=1 td=2.45u
meas tran t_st2n_rise when v(st2n)=$&vh rise=1 td=2.45u
meas tran t_p1e_rise when v(p1e)=$&vh rise=1 td=2.45u
meas tran t_txv_fall when v(txv)=$&vh fall=1 td=2.45u
meas tran t_tvv_rise when v(tvv)=$&vh rise=1 td=2.45u
meas tran t_bqv_fall when v(bqv)=$&vh fall=1 td=2.45u
meas tran t_bvs_rise when v(bvs)=$&vh rise=1 td=2.45u

* Phase 1 from 2.5 us, Cd is selected
meas tran t_stb_rise when v(stb)=$&vh rise=1 td=2.45u
meas tran t_stb_fall when v(stb)=$&vh fall=1 td=2.45u
meas tran t_tvd_fall when v(tvd)=$&vh fall=1 td=2.45u
meas tran t_txd_rise when v(txd)=$&vh rise=1 td=2.45u

* Falling edge at 3 us
meas tran t_p1e_fall when v(p1e)=$&vh fall=1 td=2.95u
meas tran t_p1_fall when v(xdut.p1n)=$&vh rise=1 td=2.95u
meas tran t_st2n_fall when v(st2n)=$&vh fall=1 td=2.95u
meas tran t_st1n_rise when v(st1n)=$&vh rise=1 td=2.95u
meas tran t_p2_rise when v(p2)=$&vh rise=1 td=2.95u

* Falling edge at 4 us, Cv is selected
meas tran t_bvs_fall when v(bvs)=$&vh fall=1 td=3.95u
meas tran t_bqv_rise when v(bqv)=$&vh rise=1 td=3.95u

* Supply current over one converting cycle
meas tran i_avg avg vddc#branch from=2.5u to=3.5u

* Gaps in ns
let gap_tx_p2_ns = 1e9*(t_p2_fall - t_txv_fall)
let gap_p2_st_ns = 1e9*(t_st1n_fall - t_p2_fall)
let make_ns = 1e9*(t_st2n_rise - t_st1n_fall)
let gap_st_p1_ns = 1e9*(t_p1e_rise - t_st2n_rise)
let gap_p1e_p1_ns = 1e9*(t_p1_fall - t_p1e_fall)
let gap_p1_st_ns = 1e9*(t_st2n_fall - t_p1_fall)
let gap_st_p2_ns = 1e9*(t_p2_rise - t_st1n_rise)
let stb_delay_ns = 1e9*(t_stb_rise - t_p1e_rise)
let decide_ns = 1e9*(t_tvd_fall - t_stb_rise)
let gap_tv_tx_ns = 1e9*(t_txd_rise - t_tvd_fall)
let gap_tx_tv_ns = 1e9*(t_tvv_rise - t_txv_fall)
let tx_join_ns = 1e9*(t_txd_rise - t_stb_rise)
let sample_ns = 1e9*(t_p1e_fall - t_txd_rise)
let stb_fall_margin_ns = 1e9*(t_p1e_fall - t_stb_fall)
let gap_bqv_bvs_ns = 1e9*(t_bvs_rise - t_bqv_fall)
let gap_bvs_bqv_ns = 1e9*(t_bqv_rise - t_bvs_fall)
let clk_ua = -1e6*i_avg

* Overlaps over the whole run, switches counted as on above a quarter of the supply
let ov_d = vecmax((v(txd) gt von) * (v(tvd) gt von))
let ov_v = vecmax((v(txv) gt von) * (v(tvv) gt von))
let ov_b = vecmax((v(bvs) gt von) * (v(bqv) gt von))
let ov_p = vecmax((v(p1e) gt von) * (v(p2) gt von))
let ov_st = vecmax((v(st1n) gt voff) * (v(st2n) gt voff))

* Gating: no strobe or capacitor on X between the first clearing of EN and its rise,
* and three strobes while converting
let before = (time gt 0.52e-6) and (time lt 1.5e-6)
let idle_tx = vecmax(before * ((v(txd) gt von) + (v(txv) gt von) + (v(stb) gt von)))
meas tran stb_count_a when v(stb)=$&vh rise=3
meas tran rsti_fall when v(rsti)=$&vh fall=1
meas tran rsti_idle find v(rsti) at=0.4u
meas tran rsti_rise when v(rsti)=$&vh rise=1 td=1.1u

let gaps = 1
foreach gap gap_tx_p2_ns gap_p2_st_ns make_ns gap_st_p1_ns gap_p1e_p1_ns gap_p1_st_ns gap_st_p2_ns gap_tv_tx_ns gap_tx_tv_ns gap_bqv_bvs_ns gap_bvs_bqv_ns decide_ns
  let gaps = gaps and ($gap gt 0.1)
end
let order_ok = gaps and (ov_d eq 0) and (ov_v eq 0) and (ov_b eq 0) and (ov_p eq 0) and (ov_st eq 0) and (idle_tx eq 0) and (stb_fall_margin_ns gt 0) and (rsti_idle gt vh) and (rsti_fall lt 1.1e-6) and (rsti_rise gt 4.5e-6) and (stb_count_a lt 3.6e-6)
print gap_tx_p2_ns gap_p2_st_ns make_ns gap_st_p1_ns gap_p1e_p1_ns gap_p1_st_ns gap_st_p2_ns
print stb_delay_ns decide_ns gap_tv_tx_ns gap_tx_tv_ns tx_join_ns sample_ns stb_fall_margin_ns
print gap_bqv_bvs_ns gap_bvs_bqv_ns clk_ua order_ok
quit
.endc
.end

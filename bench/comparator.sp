seatherm comparator decision and kickback

* Supplies, the resolving comparator on its own source for its current
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* Strobe and latch reset through kit buffers, strobes at 0.5 us and 1.0 us
vstb stbsrc 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 15n 0.5u)
xbstb stb stbsrc vdd 0 sg13g2_buf_1
vrstl rstlsrc 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
xbrstl rstl rstlsrc vdd 0 sg13g2_buf_1

* Resolution: INP 1 mV above INN for the first strobe, 1 mV below for the second
vinp inpsrc 0 pwl(0 0.551 0.8u 0.551 0.801u 0.549)
rinp inpsrc inp 1k
vinn innsrc 0 0.55
rinn innsrc inn 1k
xres vddc 0 inp inn stb rstl d comparator

* Kickback: INP on 0.18 pF held by a low-impedance source at VCM. INP starts
* 1 mV above INN through 100 Mohm, which holds the node for the operating point
* and leaves it floating over the test (time constant 18 us).
vx xsrc 0 0.55
rx xsrc x 100
xcint y x cap_cmim w=11u l=11u
vpre pre 0 0.551
rpre pre y 100meg
xcy y 0 cparasitic c=3f
rinnk innsrc innk 1k
xkick vdd 0 y innk stb rstl dk comparator

* The same with INP 5 mV below INN. The kick on a floating INP reads as an
* offset of a few mV, so the floating check is made beyond it.
xcintl yl x cap_cmim w=11u l=11u
vprel prel 0 0.545
rprel prel yl 100meg
xcyl yl 0 cparasitic c=3f
rinnl innsrc innl 1k
xkickl vdd 0 yl innl stb rstl dkl comparator

* Loads on D: the clock generator's gate inputs
xl1 l1 d vdd 0 sg13g2_inv_1
xl2 l2 d vdd 0 sg13g2_inv_1
xl3 l3 d vdd 0 sg13g2_inv_1
xl4 l4 d vdd 0 sg13g2_inv_1
xl5 l5 dk vdd 0 sg13g2_inv_1
xl6 l6 dk vdd 0 sg13g2_inv_1
xl7 l7 dk vdd 0 sg13g2_inv_1
xl8 l8 dk vdd 0 sg13g2_inv_1
xl9 l9 dkl vdd 0 sg13g2_inv_1
xl10 l10 dkl vdd 0 sg13g2_inv_1
xl11 l11 dkl vdd 0 sg13g2_inv_1
xl12 l12 dkl vdd 0 sg13g2_inv_1

.control
save vdd stb d dk dkl y vddc#branch
tran 0.5n 1.3u
let vh = 0.5*v(vdd)[0]

* Resolution time from STB to D, D rising for +1 mV and falling for -1 mV
meas tran t_stb1 when v(stb)=$&vh rise=1
meas tran t_d1 when v(d)=$&vh rise=1
meas tran t_stb2 when v(stb)=$&vh rise=2
meas tran t_d2 when v(d)=$&vh fall=1 td=0.9u
meas tran d_first find v(d) at=0.7u
meas tran d_second find v(d) at=1.2u
let resolve_up_ns = 1e9*(t_d1 - t_stb1)
let resolve_down_ns = 1e9*(t_d2 - t_stb2)
let resolve_ns = resolve_up_ns
if resolve_down_ns gt resolve_ns
  let resolve_ns = resolve_down_ns
end
let d_ok = (d_first gt vh) and (d_second lt vh)

* Kickback over one comparison with INP floating
meas tran y_before find v(y) at=0.49u
meas tran y_after find v(y) at=0.9u
meas tran y_peak max v(y) from=0.49u to=0.6u
meas tran dk_first find v(dk) at=0.7u
let y_shift_uv = 1e6*abs(y_after - y_before)
let y_kick_mv = 1e3*(y_peak - y_before)
meas tran dkl_first find v(dkl) at=0.7u
let d_float_ok = (dk_first gt vh) and (dkl_first lt vh)

* Average current at one comparison per microsecond, from a half-microsecond window
* that holds one comparison
meas tran i_avg avg vddc#branch from=0.3u to=0.8u
let cmp_ua = -1e6*i_avg*0.5

print resolve_up_ns resolve_down_ns resolve_ns d_ok y_shift_uv y_kick_mv d_float_ok cmp_ua
quit
.endc
.end

* seatherm top
.subckt seatherm VDD VSS CLK RST_N START OSR1 OSR0 T5 T4 T3 T2 T1 T0
+ DONE BS COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7
+ COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0

* bias and front end
Xbias VDD VSS ife iota ivcm bias
Xtrim VDD VSS ife T5 T4 T3 T2 T1 T0 vbank fe_trim
Xcore VDD VSS vbank i1 i8 q1 q8 fe_core
Xsteer VDD vbank i1 i8 q1 q8 st1n st2n fe_steer

* integrator and comparator
Xvcm VDD VSS ivcm vcm vcmp vcm
Xota VDD VSS iota vcm x out ota
Xint VDD VSS x y out vcm vcmp q1 q8 p1e p2 txd tvd txv tvv bvs bqv rsti sc_int
Xcmp VDD VSS y vcmp stb rstl d comparator

* phases
Xclkin clkbuf CLK VDD VSS sg13g2_buf_2 $ x2 input buffer, drives clkgen and the controller bridge
Xclk VDD VSS clkbuf RST_N run d p1e p2 txd tvd txv tvv bvs bqv st1n st2n stb rstl rsti clkgen

* wires between blocks
XWQ1 q1 VSS cparasitic c=8f $ route from the array to Cd, estimated
XWQ8 q8 VSS cparasitic c=8f $ route from the array to the Cv switches, estimated
XWBANK vbank VSS cparasitic c=10f $ gate line from the trim DAC to the bank, estimated

* controller pins into the d_cosim model
Xdout dbuf d VDD VSS sg13g2_buf_1 $ keeps the bridge off the latch output
Ain [dbuf OSR1 OSR0 START RST_N clkbuf] [dd dosr1 dosr0 dstart drst_n dclk] seatherm_in
Actrl [dd dosr1 dosr0 dstart drst_n dclk]
+ [dbs ddone drun dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ seatherm_ctrl
Aout [dbs ddone drun dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [BS DONE runraw COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7
+ COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0] seatherm_out
Xrun run runraw VDD VSS sg13g2_buf_1 $ a kit cell, not the bridge, drives clkgen

* bridge delays of about one gate, so the controller sees real edge times
.model seatherm_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p)
.model seatherm_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=200p t_fall=200p)
.model seatherm_ctrl d_cosim simulation="$ROOT/build/rtl/seatherm_ctrl.so"
.ends seatherm

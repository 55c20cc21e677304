Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix.

OTA gain of 38 to 55 dB in the first cut
   The output mirror and the PMOS current sources of the folded cascode left
   saturation, and too much current ran in the output branch. Every stacked device
   now works in weak inversion, PTAT-biased rppd resistors set the headroom, and the
   tail carries 8 uA against 0.5 uA in each output branch.

Output-branch current moving by a factor of two over corners
   Bias mirrors of L = 2 to 4 um followed their drain voltages. They are now 8 um
   long.

Phase margin of 32 to 56 degrees
   Mirror and cascode gates of about 0.5 pF each put a doublet near the unity-gain
   frequency. Smaller mirror and cascode devices and a larger tail ratio moved it
   away. The loop bench then read 74 to 92 degrees over the three corners, through
   arithmetic that was wrong (see the phase margin of 40 degrees below).

False unity-gain crossing near 100 MHz in the loop bench
   A single voltage injection read the capacitive feedforward path as loop gain.
   The bench now uses two injections at INN and takes the first falling crossing.

Low DC gain reading at ff_hot
   Off-switch leakage at 125 C competed with the bench's 1e12 H DC-feedback
   inductor at 1 mHz. The gain is read at 1 uHz.

Integrator step offset of -2 mV per cycle
   The 1 um OUT-to-Y switch dumped its channel charge on Y. It is 0.6 um wide, so
   its injection on Y balances that of the unity-gain and top-plate switches on X.

VCM disturbed by the parking output
   The VCMP follower's replica hung on the VCM node, so the gate kick of every
   parked top plate reached the OTA's reference and left a tail of 117 to 170 uV.
   The replica now has a divider of its own, and VCM carries only the OTA's input
   and its 1 pF decoupling. VCM now moves by 0.4 to 0.6 uV between the ends of
   successive half cycles (vcm bench, every corner). VCMP itself still moves by
   150 to 190 uV, which costs nothing, because the parked plate is sampled again at
   X and the comparator's threshold only shifts the integrator state.

Integrator steps that stall at ss_cold with four Cd cycles in a row
   The OUT-to-Y NMOS switch stops conducting near 0.65 V at ss_cold, 1.14 V,
   -40 C. A running converter only integrates Cd while Y is below the threshold, so
   Y peaks near VCM + alpha*dVBE*Cu/Cint, about 0.59 V at ss_cold, which the switch
   passes. The switch stays NMOS, because a p+ diffusion on Y leaks at 125 C.

Transient stopped at the steering swaps
   Every 128-cycle conversion stopped with "timestep too small" on Q1 a few ns after
   a CLK edge, where the steering swaps. Looser absolute tolerances only moved the
   stop later. The first cause was the 24 um by 0.2 um I8 steering switch, whose
   channel charge threw Q1 by about 150 mV in under a nanosecond. The switches are
   now 8 um and 1 um wide at L = 0.13 um, which keeps their drop near 25 mV at
   ss_cold at the top code. The runs at -40 and 125 C still stopped until the kit's
   self-heating network of the active npn13G2 units was turned off (selft=0). The
   fe_dc sweep at tt shows what that leaves out: dVBE reads 0.03 to 0.11 % higher
   without self-heating, 0.05 to 0.2 C of reading, which the model must add back.

Charge check that read injection as a race
   The first charge bench sampled Q1 and X at the instant each top-plate gate
   crossed half supply, and read a 5.5 % error. Q1 itself stepped by the DC dVBE
   within 0.05 %. The error was the switch's own channel charge, kicking Q1 and X
   by about 3 mV at that instant. The bench now samples Q1 where the isolating gate
   starts to fall, and checks separately that the steering starts only after that
   gate is off.

Looser tolerances for the long conversion
   reltol = 1e-3, with or without tighter absolute tolerances, cut the CPU time of a
   conversion by about a third, but runs then stopped on Q1 at a steering swap at
   unpredictable times (2 to 121 us in). The conversion keeps the project's
   reltol = 1e-4 with gear integration and a 20 ns maximum step, and the CPU target
   of about 5 minutes for 128 cycles is not met (see the README).

Sampled dVBE 0.05 % below its DC value (row cd_charge_error)
   The charge bench at tt sampled Q1 at 55.049 mV of step against 55.076 mV of DC
   dVBE, where the row allows 0.01 %, and the three corners read 0.033 to 0.071 %.
   The steering was not the cause: it starts 8 ns after the isolating switch is
   off. A trace of VBANK in a copy of the charge deck showed the cause. Every swap
   moves the I1 drain (one bank unit) and the I8 drains (eight units) 55 mV apart,
   so the bank's gate-drain overlap pulls VBANK by 0.15 mV, and the trim DAC's
   diode restores its 9.5 pF with a time constant near 1 us. VBANK therefore rode
   a sawtooth, and Q1 sat 12 to 14 uV away from both DC levels at the sampling
   instants. An off PMOS in fe_steer (``xkick``), source and drain on I1 and gate
   on VBANK, now adds the overlap of the seven missing units on the I1 side. Its
   width was swept in the charge deck: 35, 45 and 50 um gave 0.015, 0.0044 and
   0.0016 % at tt, and 40 and 56 um gave 0.022 and 0.012 % at ss_cold. At 52 um
   the row reads 0.0038, 0.0071 and 0.0034 % at tt, ss_cold and ff_hot
   (``signoff sim`` of the charge bench, schematic). The remainder at ss_cold
   moves by about 6 uV from cycle to cycle with the Cd and Cv pattern.

Kick compensation leaking into I1 at 125 C (row trim_code_dvbe)
   With ``xkick`` on I1, dvbe_codes read 0.97 % at ff_hot, 125 C, against 0.5 %,
   and the crossings run missed the row at all six crossings. The off PMOS's p+
   source and drain leak a few nA into the n-well at 125 C, and on I1 that current
   is lost from the one-unit branch, which moves dVBE most at the lowest trim code.
   Q8 moves with I1 at every swap (both rise or fall by VT ln 8), so ``xkick`` now
   sits on Q8, where the leak is a small part of eight units' current:
   trim_code_dvbe is back to 0.39 %. On the extracted core, which adds the drawn
   wiring (VBANK 138 fF, Q8 54 fF), the width that nulls the kick moved: on Q8,
   52 um read 0.021 %, 0.023 % and 0.021 % (tt, ss_cold, ff_hot), 35 um 0.0013 %
   at tt, 34 um 0.012 % at ss_cold the other way, and no compensation -0.043 % at
   tt. At 38 um the row reads 0.0036, 0.0059 and 0.0051 % (``signoff sim`` of the
   charge bench on the extracted core), which is the second attempt that the row
   asked for, at its cause.

Clock generator stopped on RUN at one crossing
   At ss MOS with bcs passives, 1.14 V and -40 C, the clkgen bench stopped at
   1.51 us with "Timestep too small", trouble with node run, while CK3 rose and
   clocked the EN flip-flop. RUN was a 2 kohm node with only gate load. With trap
   integration, with gmin at 1e-15, with 200 ohm in place of 2 kohm or with 5 fF on
   RUN the same run passed with the same timing, so the stop was numerical, not a
   fault of the cell. The bench now puts 5 fF of wire on each input as on each
   output, and clock_order holds at tt, ss_cold, ff_hot and that crossing.
   The crossings run of issue 6 stopped it again in the same way at ff MOS with
   wcs passives, 1.14 V and 125 C (4.04 us, after RUN fell), with the 5 fF in place.
   20 fF more or a kit buffer on RUN each let it pass with the same timing. RUN now
   comes from sg13g2_buf_1, as in the top (Xrun), and clock_order holds at that
   crossing, ss_bcs_cold, slow_cold and fast_hot_low (one clkgen run at each).

Enable flip-flop flipped in one time step with trtol 7
   The crossings run of issue 6 stopped the charge bench at ff MOS with wcs
   passives, 1.14 V and -40 C: "phase edges out of order", because TXD rose at
   2.519 us, half a cycle early. EN, the clkgen flip-flop that re-times RUN, rose
   while its clock CK3 was still high: in one accepted step of 0.24 ns the master
   latch went from 1.14 V to 0.24 V with its transmission gate off and nothing
   driving it. With ``xtrtol`` at 3 or at 1 the same deck held the latch, EN rose at
   the next CK3 edge, and the charge error came out at 0.00378 % both times, so the
   flip was numerical, allowed by the looser truncation-error test of trtol 7.
   On 12 us of the conversion deck at ss_cold, -40 C, trtol 7, 3 and 1 took 7768,
   10491 and 15574 time points, 39694, 45199 and 56773 Newton iterations, and 168,
   193 and 227 s of CPU (three runs side by side, with other runs on the machine).
   With ``xtrtol`` at 3, though, the 128-cycle conversions at tt and at ff_hot,
   both at -40 C, stopped with "timestep too small" on Q8's npn13G2 (at 56.5 us
   and 36.0 us), and at ff_hot trtol 7, trtol 1, or trtol 3 with gmin at 1e-15 or
   rshunt at 1e12 each ran past that point: stops that any small change of the
   options moves. ``xtrtol`` is therefore 1 in ``[spice]`` of
   ``signoff/seatherm.toml``, the value that ngspice itself sets with XSPICE
   devices in the circuit, and the time that trtol 7 saved is given back
   (``conversion_cpu`` in ``signoff/pending``).

Cv short of charge at ss_cold
   A 128-cycle conversion at ss_cold and -40 C counted 40 where tt counts 37, and
   read 15.6 C high. The NMOS switch that puts Cv's bottom plate on Q8 had 0.41 V of
   gate drive against Q8 at 0.73 V and stopped near 0.66 V, so every Cv packet was
   about 10 % short. Cv's bottom plate is neither X nor Y, so a PMOS now sits in
   parallel, driven by BVS, which is low from the end of phase 1 through phase 2 of
   every Cv cycle. The NMOS to VSS turns off before the PMOS turns on, and the other
   way round, at both temperature ends. With Q8 held at 0.73 V the Cv step is now
   within 0.5 % of Cu times Q8 (integrator bench at ss_cold). sc_int gained a VDD pin
   for the PMOS well.

Operating point lost at ss_cold, -40 C
   After the PMOS went onto Cv's bottom plate, the conversion's operating point at
   ss_cold and -40 C failed in gmin and source stepping, and the transient stopped
   at its first timepoint. The decision latch sat at a mid level in the op, so BVS
   half-opened both bottom-plate paths. A nodeset of the decision node at 0 (the
   latch's reset state) in the conversion and charge benches lets the op converge.

Beta multiplier following the supply
   The plain multiplier moved its output by 3.6 % over 1.14 to 1.26 V, because its
   NMOS drain followed VDD while the resistor dropped only about 70 mV. NMOS cascodes
   brought the bias to 0.42 % and Iu, bank included, to 0.88 %.

Trim mirror error
   Without cascodes Iu came out 1.24 times IFE and followed the supply, because the
   sinks' drains sat at VBANK and the reference diode near 0.25 V. Each sink group
   now has its own cascode and the reference is a stacked diode.

Start-up injector on the wrong node
   After the cascodes went in, the injector still fed the core's gate line while the
   cascode gate line stayed at 0 from a true zero state, and the zero-state start
   took 5.5 us at tt. The injector now feeds the cascode gate line, and the core
   settles in 0.26 us at ss_cold.

A zero state that was not zero
   With uic the kit models dropped the .ic node values, so the start-up bench's zero
   state was really a kick start, which hid the fault above. The bench uses .ic
   without uic.

Controller build and test
   A comment that began with the word Verilator was read as a pragma, ngspice took
   vlnggen's Verilator options as its own until they followed "--", and Icarus
   never ran the asynchronous reset while RST_N was simply 0 at time zero (the
   testbench drives it from X to 0).

Clock generator current and a race on EN
   The first clock generator drew 2.15 uA, from its delay capacitors and crowbar
   current in the slow-node receivers. Smaller capacitors on rhigh and four-high
   NOR receivers brought it to 1.43 uA. Clearing EN on RUN low raced with RUN
   falling at the falling edge, so TXV briefly overlapped TVV. The clear now acts only
   in the first 50 ns of phase 1.

Comparator kickback
   Inputs of 2 um by 0.26 um kicked Y by 19 mV during evaluation. Inputs of 1 um by
   0.13 um kick 7.6 mV, and the reset returns the charge, so Y moves by 5.9 uV at
   most across one comparison.

Idle integrator kicked above VDD before START
   Before START, Y sat at 1.08 V and was kicked to 1.285 V at the first CLK edge.
   EN comes from a flip-flop that RUN clears only early in phase 1, so before the
   first clock edge its state is whatever the operating point found, and the
   conversion deck found EN high: the integrator ran open, with no reset and no
   clock. Clearing the flip-flop on RUN low at any time held the integrator in
   reset, but brought back the race of the first cut, in which TXV and TVV overlap
   when RUN falls at the end of a conversion (the clkgen bench failed
   ``clock_order``). RST_N now clears the flip-flop as well, through an AND gate
   with the phase-1 clear. Y then stays within 9 mV of VCM from power-up until the
   first cycle (a 4 us run of the conversion deck at tt), and the clkgen bench
   checks that RSTI is high before the first clock edge.

Conversion time bound by Newton iterations
   A 16 us piece of the conversion deck at ss_cold, -40 C took 152 s of CPU, with
   21100 time points and 75700 Newton iterations. ``set xtrtol=7`` (ngspice lowers
   trtol to 1 when XSPICE devices are present) halved the time points, but the
   iterations fell only to 53743, because each time point near an edge then took
   more of them: 117 s. A trtol of 20 cut the time points to 7202 and left the
   iterations at 53682, and a trtol of 50 stopped at a steering swap (timestep too
   small on Q1). ``itl4 = 40`` changed nothing, so no time point was rejected for
   want of iterations. ``reltol = 1e-3`` lost the operating point at ss_cold, KLU
   did not run with the XSPICE devices, ``abstol = 1e-10`` saved 2 %, and trapezoidal
   integration saved 8 % with more ringing in the per-cycle charge, so neither was
   kept. The iterations cluster at the edges: per cycle about 1000 in the strobe
   and decision window, 1000 at the rising CLK edge and 1200 at the falling edge and
   the strobe chain's reset, against 130 in the settled parts of both phases.
   Merging the static unit devices of the trim DAC and the bias pair into
   multi-finger devices of the same area (44 fewer PSP instances) saved only 3 %,
   so the cost per iteration lies in the devices that switch.

Cd charge error at ss MOS with bcs passives and 125 C
   The crossings run of issue 6 found cd_charge_error at 0.0214 % at ss MOS with
   bcs passives, 1.14 V and 125 C, against 0.01 %, while the three corners and the
   five other crossings hold 0.0059 % or less. The sampled dVBE comes out high.
   A sweep of the kick-compensation PMOS on Q8 at that crossing (charge bench,
   one run a width) gave -0.021 % without it, +0.013 % at 30 um, +0.021 % at 38 um
   and +0.030 % at 46 um, so the crossing wants about 19 um where ss_cold wants
   38 um or more. A fixed overlap capacitance cannot follow how fast VBANK recovers
   at each corner; the fix must come from VBANK itself. Not fixed yet: listed as
   crossing_cd_charge_error in signoff/pending.

Cd charge error at ss MOS with bcs passives and 125 C, second attempt
   A reduced deck of the front end (bias, fe_trim, the extracted fe_core and
   fe_steer, with Cd and Cv as fixed loads and ideal steering edges) reads 0.0201 %
   at that crossing where the charge bench reads 0.0214 %, and its waveforms show
   the cause. At ss MOS and 125 C the steering PMOS have about 0.55 V of gate drive,
   because their sources sit near VBE. The one-unit switch to Q8 drops 145 mV where
   the one to Q1 drops 83 mV, so at a swap the I1 drain moves by 13 mV while Q8
   moves by 74 mV, and the I8 drains move by 33 mV. ``xkick`` on Q8 is sized for
   seven units at the full swing (7 times 74 mV), while the bank's own net is 8
   times 33 mV less 13 mV, about half of that. VBANK is therefore kicked the other
   way, by 75 to 100 uV, and is still 20 uV off at the sampling instants. A
   capacitor from VBANK to I1 does not balance it either, since 15 and 25 fF read
   -0.024 and -0.012 % at tt but -0.018 and -0.016 % at the crossing (reduced deck).

   Without ``xkick`` the kick is about 170 uV at tt, and the trim DAC's diode
   restores VBANK with a time constant near 0.4 us (9.8 pF against 24 uS, from an AC
   run of the reduced deck). That is close to the half cycle, where a smaller
   capacitance raises the kick as much as it speeds the recovery. Parking the gates
   of unselected exponent units at VDD cut VBANK to 6.4 pF and moved the error only
   from -0.044 to -0.040 % at tt. A decoupling capacitor would have to bring the
   ripple, which tends to the kick over the total capacitance, down about six times,
   and a calculation from these two values puts that near 100 pF of cmim. Coupling
   VBANK into the sinks' gates through 2 to 4 pF read -0.007 to -0.011 % but
   stretched trim_settling to 30 us. Recovery therefore needs conductance, which the
   diode only gets from current, and twice the DAC current still read -0.011 % at
   tt.

   The candidate runs every sink group and exponent group at three times its scale
   (6 uA in the diode at the default code), parks the gates of unselected exponent
   units at VDD through transmission gates, and has no ``xkick``. Its cascodes keep
   their finger width, because single wide cascodes gave 1.6 % more bank current.
   The front end then draws 14.8 uA at tt against 10.8 uA (reduced deck), over the
   plan's 11 uA. cd_charge_error reads as follows. The figures before are from
   ``signoff sim`` of the charge bench on the unchanged netlists, except the five
   crossings other than ss_bcs_hot, which are from the Crossings document. The
   candidate's are from ``signoff sim`` at the corners and ``tools/crossings.py``
   with the front-end and charge benches at the crossings (extracted core).

   ==============  ==========  =============
   Point           Before (%)  Candidate (%)
   ==============  ==========  =============
   tt              0.0036      0.0036
   ss_cold         0.0059      0.0130
   ff_hot          0.0051      0.0011
   slow_cold       0.0059      0.0130
   fast_hot_low    0.0059      0.0019
   ss_bcs_cold     0.0028      0.0033
   ss_bcs_hot      0.0214      0.0012
   ff_wcs_cold     0.0038      0.0052
   ff_wcs_hot      0.0059      0.0003
   ==============  ==========  =============

   Every other figure of the trim, trim_settling, dvbe, dvbe_codes and supply
   benches stays within its row at the three corners, and the longest trim_settling
   falls from 2.56 to 0.82 us. The candidate misses at ss_cold and at slow_cold,
   which is the same point, so it is not in the netlists.

   A run of the charge deck at ss_cold with VBANK held by an ideal source at its
   operating point reads 0.0038 to 0.0090 % over the five Cd cycles. Q1 is then
   still about 1.3 uV above its final value at the end of phase 2, decaying with a
   time constant near 120 ns, while Q8 at the same VBE has settled, so the remainder
   comes from the integrator through Cd. ``xkick`` met ss_cold only because its
   overcompensation of VBANK added about 1.2 uV to the sampled step there (reduced
   deck). VBANK recovery alone therefore cannot meet the row at ss_cold with margin
   until Q1 settles faster in phase 2. Note also that the charge bench keeps the DC
   values of VBE to six digits, so its DC dVBE has a resolution of 1 uV, which is
   0.0024 % at -40 C.

Conversion still about seven times the planned CPU time
   With trtol back at 1, a 128-cycle conversion at ss_cold, -40 C takes 184952 time
   points and 664680 Newton iterations, as before issue 6, and 2151 s of CPU alone
   on one core (README, simulation time). Attempt 2 measured reltol 1e-3 in the
   transient alone and a 5 ns maximum step on 12 us pieces of the deck at trtol 3:
   32 % and 7 % less CPU. Attempt 3 measured reltol 1e-3 in the transient at trtol
   1: 39076 iterations and 6944 time points on the same 12 us against 56773 and
   15574, 31 % fewer iterations. Neither was kept, because no whole conversion at
   every corner has been shown unchanged with it, and neither comes near the target.
   The analysis: the target of 300 s allows about 100000 to 136000 iterations at
   2.2 to 3.2 ms each, under 1100 a cycle, while the clock, strobe and decision
   edges alone take about 3000 a cycle; and each iteration evaluates all of about
   380 PSP devices, of which clkgen has 168. Reaching the target needs both far
   fewer devices in the conversion (a smaller clock generator, the trim DAC's idle
   branches) and fewer iterations an edge; conversion_cpu stays in
   signoff/pending until then (ci_time left it with the CI run of commit 7cdcb85,
   26 minutes and 164 CPU minutes on this session's 8-core machine).

Charge steps fitted at the strobe missed their line by 21 mV
   The first charge runs for the model sampled Y at each comparator strobe. The
   strobe comes 41 ns into phase 1, while the OTA still slews from its phase-2
   output to unity gain, so Y there was off its settled value by up to 63 mV at
   Y = VCM + 175 mV (tt, 45 C) and a straight line through the steps missed by
   21 mV. The runs now take Y 1 ns before the end of phase 2, against the OTA's own
   reference node, and the lines meet every step within 80 uV. Within the
   converter's band the slewing strobe still decides the right way.

Integrator does not settle above VCM + 50 mV at ss_cold
   At ss_cold, -40 C the NMOS switch from the OTA to Y (XSP2 in sc_int) is almost
   off when Y sits above VCM, and a Cd cycle that ended at VCM + 77 mV was still
   3 mV short at the end of phase 2, with 30 mV across the switch. At tt, 45 C a
   step to VCM + 175 mV rang and was 0.6 mV off. The plan assumed that the OTA
   settles 0.2 V to 1e-4 within 400 ns. The converter's own band ends near
   VCM + 45 mV at ss_cold, so its conversions stay inside, and the model's charge
   runs are held to that band (threshold plus a Cv step, less 40 mV, to threshold
   plus a Cd step, plus 5 mV) instead of VCM +- 0.2 V. Not fixed in the circuit: a
   wider switch or a transmission gate on Y would cost injection and p+ leakage.

Comparator threshold taken from the comparator alone
   The comparator bench alone puts the decision at Y = VCM + 12.0 mV at tt, but in
   the integrator the parked Cd and Cv kick VCMP by several mV at each strobe, and
   VCMP sits 15 to 28 mV above VCM from -40 to 125 C. The model's threshold is
   therefore searched inside the integrator: a probe step onto X sets Y in the
   reset cycle, one forced Cd or Cv cycle follows, and the next strobe decides.
   After a Cd cycle the decision flips 2.5 to 5.5 mV above where it flips after a
   Cv cycle; the model takes the mean. A shift of the threshold by 6 mV moves a
   128-cycle count by about 0.04 counts.

Self-heating sweep stalled on the dummy bipolars
   The model's sweep with selft=1 on every npn13G2 would heat the dummies too,
   which carry no current, and the kit's self-heating network can stall there. The
   copy of the extracted core with self-heating keeps selft=0 on the dummies. With
   it, self-heating moves dVBE by -17.6 to -24.1 uV and VBE by about -3 uV at tt.

ff_hot integrator runs stopped at -40 C
   The charge runs at ff_hot and -40 C stopped with "timestep too small" on two
   nodes of the vcm cell's replica divider, at trtol 7 and at trtol 1 alike. The
   integrator decks carry rshunt = 1e12, which draws 0.55 pA from X at VCM (under
   3 uV of Y in a cycle), and the runs pass. The transistor conversions at
   ff_hot and -40 C pass without it, so the conversion deck was not changed.

Trimmed error set by a transfer fitted to DC values (row trimmed_error_stretch)
   The model read 1.19, 1.82 and 0.90 C after trim at tt, ss_cold and ff_hot in the
   CI run of commit 33d6900, against the stretch 1.5 C. The transfer had been fitted
   to the DC VBE and dVBE of the fe_dc sweep, but Cd moves 0.3 to 0.6 % less charge
   than 7/6 of the DC dVBE, so even a typical part read 1.36 C low at 30 C. The trim
   then moved VBE by a PTAT amount to cancel what was an error of the transfer, and
   that left an error growing with the distance from 30 C (-0.69 C at -40 C,
   +1.19 C at 125 C at tt). The transfer is now fitted to the counts that the model
   gives every degree at the default code with the block runs of the tt corner of
   that CI run (tools/balance.py, design/balance_tt.csv), and the trim table is made
   again through it. Fed the block runs of that same CI run at each corner (a script
   outside the project that repeats model_error's steps, with new DC sweeps at the
   new trim codes), the model then read 0.12, 0.85 and 0.46 C after trim at tt,
   ss_cold and ff_hot, with trim codes 32, 26 and 33. First attempt at the row. The
   CI run of commit 09e3e7d gave the same figures from its own block runs (0.121,
   0.849 and 0.459 C), so the stretch row is met at every corner.
Controller power of 4.46 uW against a budget of 1.2 uW
   The kit has no falling-edge flip-flop, so each of the controller's 51
   flip-flops was a rising-edge cell with a clock inverter of its own, and every one
   was clocked in every cycle. CLK is now inverted once, and seven kit clock gates
   (sg13g2_lgcp_1) clock each register group only in the cycles where one of its
   registers can change. The start and result registers are clocked when START
   changes, in the restart cycle and in the last cycle. The cycle and ones counters
   have three segments each, and the upper two count only on a carry out of the bits
   below. The ones counter is clocked only when D is 1. A gate whose enable implies
   that of another gate takes its clock from that gate's output.

   The registers keep the load conditions of the ungated design. ``make ctrl-test``
   runs the controller in lockstep with a copy of the ungated one
   (``tests/ctrl/seatherm_ctrl_ungated.sv``) in Icarus and in Verilator, for 300000
   cycles of random inputs with restarts, short START pulses and resets, and compares
   every pin twice a cycle. In simulation the gate is a latch and an AND gate. Under
   ``SYNTHESIS`` it is the kit cell, so ``tests/logic/synth.tcl`` defines
   ``SYNTHESIS`` as the stock flow does.

   With the stock clock tree settings the routed controller took 1.79 uW, because
   CTS buffered every gated net and added 42 delay buffers to balance the latency of
   the cascaded gates. Clock trees of sg13g2_buf_1 are now built only on the three
   gated nets with more than 8 sinks, the fanout limit of the kit's Liberty, and
   these switch a few times per conversion.

   The figures below come from ``flow/flow.py`` on commit 3aeddbc (before) and from
   ``make flow`` on commit 42b04a0 (after). The split of the 1.06 uW by instance is
   from OpenSTA's ``report_power -instances`` on the same routed netlist and activity.

   ============================== ============ ============
   Figure                         Before       After
   ============================== ============ ============
   Power (uW)                     4.46         1.06
   Sequential (uW)                3.00         0.513
   Clock network (uW)             1.24         0.269
   Combinational (uW)             0.224        0.282
   Setup slack, worst corner (ns) 297.4646     297.6556
   Hold slack, worst corner (ns)  0.1244       0.0492
   Cells without fill             380          350
   ============================== ============ ============

   Of the 1.06 uW, the flip-flops take 513 nW: 190 nW in the two lowest cycle bits,
   88 nW in BS, 82 nW in the two lowest ones bits and 64 nW in the middle cycle
   segment. The clock gates take 220 nW, the other logic 210 nW, the hold buffers
   36 nW, the port buffers 36 nW and the clock tree buffers 9 nW. The flow copies the root inverter beside each of
   the two gates that it drives, and the two copies take 40 nW.

Planted logic fault that no longer applied
   The CI run of commit 09e3e7d ended in SIGNOFF FAIL: the hunk of
   ``tests/faults/count_drops_last.patch`` was written against the controller
   before its clock gating, so patch refused it and the fault check could not run.
   The patch now leaves the last decision out of the new COUNT load
   (``COUNT <= ones`` for ``ones_next``); on a copy it gives 5 failures of the logic
   bench, as before. Every other check of that run passed.

Tied-off dummies evaluated in every iteration
   The extracted core holds 16 dummy PMOS with every terminal on VDD and 16 dummy
   npn13G2 with every terminal on VSS. They carry no current and no charge, but
   ngspice evaluates each of them in every Newton iteration, 32 of about 405
   devices in the conversion. ``tools/extracted_selft.py`` now leaves out every
   device whose terminals all sit on one net when it writes the simulated copy.
   12 us of the conversion deck at ss_cold, -40 C took 56199 iterations and 15583
   time points without them against 56773 and 15574 with them, and over the first
   6 us Y - VCM at the end of each phase 2 differed by at most 0.8 uV, which is the
   solver's rounding in another matrix order. The
   kit's mismatch draws follow netlist order, so the working devices get other
   draws at the same seed: ``core_dvbe_spread`` at tt read 0.152 % with the
   dummies and 0.204 % without them at signoff's default seed, and 0.132 to
   0.184 % against 0.136 to 0.172 % over seeds 1 to 7 (``signoff sim
   signoff/fe_core.toml dvbe --seed N``), so the spread is the same population.

Trim bench spent its time in gmin stepping
   The trim bench took an op for each of the 64 codes in both steering states, and
   nearly every op fell back to gmin stepping, about 31 s a run at tt with 13 runs
   in CI. It now sweeps the codes as one DC sweep in eighths of a code, with the
   changing bits ramped between codes, as the model's code deck does, at reltol 1e-6
   and vntol 1e-9 (a sweep starts each point from the last and would otherwise stop
   up to 50 uV short). At tt the ranges read the same to six digits (10.4208 and
   9.02412 C) and no step moved by more than 4.2e-5 C: 11 s against 31 s (``signoff
   sim signoff/seatherm.toml trim --corner tt --samples 0``, old and new deck).

Operating point lost at ss_cold once the dummies were gone
   With the lean clock generator and the extracted core without its tied-off
   dummies, the conversion deck's first operating point failed at ss_cold, -40 C:
   dynamic and true gmin stepping and source stepping all gave up, and the
   transient op stopped with "timestep too small". The same deck with the 32
   dummies back found its operating point by dynamic gmin stepping, and the
   helper's charge runs failed the same way at ss MOS with bcs passives, -40 C,
   moving from one crossing to another with small changes in clkgen. The dummies
   had only helped the solver, so the conversion and charge decks now shunt every
   node with 1 Tohm (``.option rshunt=1e12``), as the model's integrator decks
   already did, and the operating point is found by dynamic gmin stepping. At 1 pA
   a node this moves Q1 and Y by far less than 1 uV.

Clock generator that cost half of every iteration
   The first clock generator held 174 of the 342 MOS devices of the conversion,
   built from kit cells, and made most of a cycle's transitions: a buffered clock,
   three delay stages each with a driver and a receiver, a 26-device flip-flop for
   EN that toggled on every clock, a strobe chain of three more stages that also
   rippled back at every falling edge, and AND and OR cells that carried an inverter
   each. The lean generator draws the same edges in the same order from 101
   sg13_lv devices of its own: each delay receiver drives the next resistor itself,
   EN is a latch that is open while P1E is high, the strobe chain runs only while
   P1E is high and its three nodes are set high together when P1E falls, so the
   chain resets in one burst, and the path selection is a set of transmission gates
   that D switches inside the strobe window, where join is low and park is high.
   On 12 us of the conversion deck at ss_cold, -40 C (time points and iterations
   from ngspice's rusage), the netlist without the core's dummies took 56199
   iterations and 15583 time points with the old generator, and 40099 and 10968
   with the new one, with 260 devices evaluated an iteration against 335.

   Driven from CLK directly, the P1E and TX gates passed the CLK pin's ramp on to
   Q1 half a nanosecond before they switched, where the charge bench samples it,
   so the clock is buffered once for them. The first two gaps are shorter than the
   third, which moves the steering earlier in both phases and gives Q1 more time
   to settle before each sample: cd_charge_error at ss MOS with bcs passives,
   125 C reads 0.0214 % again, as with the old generator. The enable latch's keeper
   first had its NMOS on the write path's foot, and the charge deck's first
   operating point then failed at ss MOS with bcs passives, -40 C; its NMOS now
   goes straight to VSS.

Conversion at reltol 1e-3 stopped at tt, 125 C
   On 12 us of the conversion deck at ss_cold, -40 C, reltol 1e-3 in the transient
   cut the iterations by 35 % (26016 against 40099) and moved Y at the end of each
   phase 2 by at most 42 uV over ten cycles, with every decision kept, and the whole
   conversion at ss_cold, -40 C counted 37 with 320553 iterations. In the CI run of
   commit 539ba5f the conversion at tt, 125 C stopped at 36 us with "timestep too
   small" on a Q8 unit of the core, a numerical stop at a steering swap like those
   that the first cut met. The deck is back at the reltol 1e-4 of every other run.

Strobe 14 ns early in the first cut of the lean generator
   The first cut fed the settling RC node to two receivers, the strobe's NOR and a
   long-channel inverter that started the decision wait. Their thresholds differ, so
   at tt the strobe came 27 ns after P1E instead of 41 ns and the decision wait read
   17.6 ns instead of 9 ns. One receiver now sees the node, a second inverter
   sharpens its edge for the strobe gate, and the three stages give 41, 9 and 4 ns at
   tt (clkgen bench).

Strobe chain that reset as a cascade
   Each receiver reset the next RC node, so the reset edges spread over 3 to 4 ns
   after P2 rose, and on 12 us of the conversion deck at ss_cold, -40 C the 20 to 30
   ns after the falling edge took 108 accepted time points a cycle, against 29 with
   ideal sources in place of clkgen. P1E falling now sets all three RC nodes high at
   once, and p1en holds STB low while their receivers settle. Slower output stages
   (L = 0.5 and 1 um) were tried as well and raised the iterations of that piece
   from 41573 to about 46500, because each edge spread over more time points, so
   they were not kept.

Clock foot reaching Q1 before the sampling instants
   Driven from CLK directly, the P1E and TX gates began to move half a nanosecond
   before they switched, on the slow foot of the bench's 2 ns CLK edge, and moved Q1
   by about 0.1 uV where the charge bench samples it: cd_charge_error at ss MOS with
   bcs passives, 125 C read 0.02168 % against 0.021411 % with the old generator.
   An inverter pair now buffers CLK for those gates, and the first two gaps are
   shorter than the third, so the steering swaps about 0.8 ns earlier: 0.021411 %
   again. With the charge bench's 1 Tohm shunt both generators read 0.0215456 %
   there.

A generator of ideal sources as a floor
   With ideal PWL sources in place of clkgen, 6 us of the conversion deck at
   ss_cold, -40 C took 10564 iterations, against 17598 for the first cut of the lean
   generator. Even a generator that cost nothing would leave most of the work in the
   other blocks, so a quarter of the old device evaluations cannot come from the
   clock generator alone.

Phase margin of 40 degrees hidden by the loop bench's arithmetic
   The loop bench combined its voltage and current injections as
   d = 2(i_v v_c - v_v i_c) + v_v + i_c and T = 1/d - 1, which is not the loop gain
   for the way its sources sit. On an ideal two-pole loop whose loop gain crosses
   unity at 8.42 MHz with 54.1 degrees, it read 76.1 degrees. With Middlebrook's
   T = (Tv Ti - 1)/(Tv + Ti + 2) the integrator had 39.98 degrees at ss_cold (phase 1
   with Cv joined to X, where the bench had read 86.5) and 58.52 and 58.31 degrees
   at tt and ff_hot. ``bench/loop.py`` now combines the injections that the deck
   writes, with known-answer tests on a Thevenin loop in closed form and on the
   ideal loop through ngspice, judges every unity-gain crossing above 1 kHz rather
   than the first falling one, and phase 1 is measured with Cd and with Cv joined to
   X as well as with both plates parked. The cause in the circuit was the
   unity-gain switch XSP1, 0.3 um wide. Its on-resistance at ss, 1.14 V, -40 C with
   the load on X put a pole near the 5 to 9 MHz crossover. At 2 um the margin at
   ss_cold rose to 65 degrees, but ff_hot stayed near 61, where the OTA's own poles
   set it, so the output capacitor grew from 0.9 to 1 pF: 67.07, 66.94 and 62.60
   degrees at tt, ss_cold and ff_hot, and 62.07 to 68.19 degrees at the six
   crossings (``make crossings``).

Charge kick from the wide unity-gain switch
   A 2 um XSP1 leaves about seven times the channel charge of the old one on X. A
   2.4 um XSP2 on Y held the charge per cycle near its old value (-0.63 against
   -0.59 mV a cycle on Y at tt, integrator bench), but X was still kicked at the
   start of phase 2, the kick reached Q1 through Cd, and cd_charge_error read
   0.0149 % at ss_cold against its limit of 0.01 % (0.0163 % with XSP1 alone
   widened, 0.0111 % with 1 um). A dummy switch on X now takes the charge back as
   XSP1 opens: XSPD, 0.85 um, on the inverse of P1E from an inverter inside sc_int,
   so that it fills only once X floats. XSP2 stays 0.6 um, and cd_charge_error
   reads 0.0080 % at ss_cold. A dummy of half XSP1's width (1 um) took back too
   much, -1.98 mV a cycle on Y at tt against -0.53 mV with 0.85 um, because with
   1 pF on OUT less than half of XSP1's channel goes to X.


Conversion at tt, 125 C stopped on Q1
   With the new integrator the 128-cycle conversion at tt, 125 C stopped at 69.04 us
   with timestep too small on the npn13G2 Q1 of the core (CI run of commit b543a9d),
   at the same instant on every run. maxord=2 and chgtol=1e-16 stopped there too.
   With a largest step of 10 or 5 ns instead of 20 ns the transient ran past it, and
   the whole run at 10 ns counted 66, as the model does, with 484561 iterations and
   139388 time points, about as many as the other conversions take at 20 ns. The
   conversion bench now reruns a transient that stopped with timestep too small,
   first with a largest step of 10 ns and then of 5 ns, keeps each stopped log as
   ``conversion.stopped_N.log`` and counts the CPU of every run, as the block runs of
   the model already rerun a threshold search with 1 ns steps.

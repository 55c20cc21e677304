Verification
============

This document gives the figures of the sign-off runs, what each bench costs, and how the
drawn core, the model and the controller are checked. The README gives the macro's key
figures and the two commands that you need first.

Results
-------

The table below is signoff's own ``spec/table.md`` of the CI run of commit 7cdcb85
(``.ci/run`` in a fresh clone with ``../shared`` beside it, 2026-12-26), one line a
row, for both configurations, which both ended in SIGNOFF PASS. That run simulated
fe_core from its extracted layout (with ``selft=0`` and without its tied-off dummies,
see below) and every other block from its schematic, which signoff calls "met on the
schematic". Its conversion at tt, 125 C stopped once with timestep too small and ran
again with steps of 10 ns at most (design notes).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - Error after one-point trim at 30 C, -40 to 125 C, 16384-cycle conversions (model)
     - at most 2.5 C
     - 0.8487 C
     - ss_cold
     - met on the schematic
   * - Error after one-point trim, stretch goal (model)
     - at most 1.5 C
     - 0.8487 C
     - ss_cold
     - met on the schematic (stretch)
   * - Trim range below the default code, from DC VBE and dVBE at 30 C (transistors)
     - at least 8 C
     - 10.324 C
     - ss_cold temp=30
     - met on the schematic
   * - Trim range above the default code, from DC VBE and dVBE at 30 C (transistors)
     - at least 8 C
     - 8.9238 C
     - ss_cold temp=30
     - met on the schematic
   * - Largest step between adjacent trim codes at 30 C (transistors)
     - at most 0.6 C
     - 0.46691 C
     - tt temp=30
     - met on the schematic
   * - dVBE ratio spread before trim, fixed-seed mismatch at 27 C (extracted front end)
     - at most 0.0025
     - 0.0020417
     - tt temp=27, sigma/mean of 30 samples
     - met on the schematic
   * - Reading error left by a 100 mW source 200 um away, worst angle, on the drawn unit positions
     - at most 0.05 C
     - 0.0093772 C
     - ff_hot
     - met on the schematic
   * - Reading shift from DC VBE and dVBE over 1.14 to 1.26 V at 27 C (transistors)
     - at most 0.3 C
     - 0.046898 C
     - ss_cold temp=27
     - met on the schematic
   * - Power while converting at 27 C (transistors, controller included)
     - at most 85 uW
     - 40.267 uW
     - tt temp=27
     - met on the schematic
   * - Reading error of a 128-cycle conversion at the default trim code, typical corner (transistors)
     - at most 7 C
     - 2.4907 C
     - tt temp=27
     - met on the schematic
   * - Reading error of a 128-cycle conversion at the default trim code, every corner (transistors)
     - at most 13 C
     - 3.263 C
     - ss_cold temp=27
     - met on the schematic
   * - Bitstream count after 128 cycles, model against the transistor conversion of the same run
     - at most 1 count
     - 0 count
     - tt temp=-40
     - met on the schematic
   * - Phase margin of the OTA loop in the integrator, worst phase (transistors)
     - at least 60 deg
     - 62.604 deg
     - ff_hot
     - met on the schematic
   * - Bias core settling time after a supply ramp (transistors)
     - at most 20 us
     - 0.26149 us
     - ss_cold
     - met on the schematic
   * - Failures of the controller's self-checking bench around the model
     - at most 0 count
     - 0 count
     - tt
     - met
   * - Unknown outputs after reset in Icarus
     - at most 0 count
     - 0 count
     - tt
     - met
   * - Routing and DRC violations of the controller after the OpenROAD flow
     - at most 0 count
     - 0 count
     - tt
     - met
   * - Worst setup slack of the controller at the slow and fast corners with a 5% derate
     - at least 0 ns
     - 297.66 ns
     - tt
     - met
   * - Worst hold slack of the controller at the slow and fast corners with a 5% derate
     - at least 0 ns
     - 0.0492 ns
     - tt
     - met
   * - Trim steps that run backwards in code order, at 30 C (transistors)
     - at most 0 count
     - 0 count
     - tt temp=30
     - met on the schematic
   * - Largest step between adjacent trim codes at 30 C, in each of 10 fixed-seed mismatch samples (transistors)
     - at most 0.6 C
     - 0.4921 C
     - tt temp=30 sample 1
     - met on the schematic
   * - Trim steps that run backwards in code order at 30 C, in each of 10 fixed-seed mismatch samples (transistors)
     - at most 0 count
     - 0 count
     - tt temp=30 sample 1
     - met on the schematic
   * - dVBE at the lowest and highest trim codes against the default code, -40 and 125 C (transistors)
     - at most 0.5 %
     - 0.38854 %
     - tt
     - met on the schematic
   * - Largest difference between the committed trim table and the shifts that the same run's 64 codes predict at 30 C (transistors)
     - at most 0.05 C
     - 3.5814e-05 C
     - tt
     - met on the schematic
   * - Time for VBE and dVBE to settle within 0.05 C after a TRIM change to and from the lowest code, the datasheet's wait (transistors)
     - at most 10 us
     - 2.564 us
     - tt
     - met on the schematic
   * - Cycles that integrate Cv and Cd against COUNT and N - COUNT (transistors)
     - at most 0 count
     - 0 count
     - tt temp=-40
     - met on the schematic
   * - Q1 step that Cd samples against the DC dVBE of the same run (transistors)
     - at most 0.01 %
     - 0.0080378 %
     - ss_cold
     - met on the schematic
   * - Change of the Cd and Cv charge per cycle with 2 mV at the OTA's non-inverting input (transistors)
     - at most 0.05 %
     - 0.01818 %
     - ss_cold
     - met on the schematic
   * - Time from an isolating top-plate switch being off to the steering starting to move (transistors)
     - at least 0 ns
     - 3.66 ns
     - ff_hot
     - met on the schematic
   * - Shift of the floating integrator output across one comparison (transistors)
     - at most 30 uV
     - 5.9 uV
     - ff_hot
     - met on the schematic
   * - Decisions on +1 mV and -1 mV both right (transistors)
     - at least 1 flag
     - 1 flag
     - tt
     - met on the schematic
   * - OTA DC gain in the integrator with Y = VCM - 0.2 V, at both ends of the temperature range (transistors)
     - at least 60 dB
     - 62.476 dB
     - ss_cold temp=125
     - met on the schematic
   * - OTA DC gain in the integrator with Y = VCM + 0.2 V, at both ends of the temperature range (transistors)
     - at least 60 dB
     - 63.39 dB
     - ss_cold temp=125
     - met on the schematic
   * - Change of VCM between the ends of successive half cycles, with the parking output kicked (transistors)
     - at most 5 uV
     - 1.6 uV
     - ff_hot
     - met on the schematic
   * - Every phase, steering and top-plate edge in order with no overlap (transistors)
     - at least 1 flag
     - 1 flag
     - tt
     - met on the schematic
   * - Controller in d_cosim counts a known bitstream (logic through bridges)
     - at least 1 flag
     - 1 flag
     - tt
     - met
   * - Violations of LU.b and of the wide-line spacing rules in the drawn core (the project's own script)
     - at most 0 count
     - 0 count
     - tt
     - met
   * - Largest distance from N+ outside a well to a contacted substrate tie in the drawn core (LU.b)
     - at most 20 um
     - 2.1 um
     - tt
     - met
   * - dVBE ratio spread of the drawn and extracted front-end core, fixed-seed mismatch at 27 C, before trim
     - at most 0.0025
     - 0.0020417
     - tt temp=27, sigma/mean of 30 samples
     - met
   * - Area of the drawn front-end core
     - no limit um2
     - 7155.1 um2
     - the bounding box of fe_core
     - measured (stretch)

Layout of the front-end core
----------------------------

``layout/fe_core.py`` draws fe_core with klayout.db from the kit's PyCells (library
SG13_dev), and ``make layout`` writes ``build/layout/fe_core.gds``; the GDS is never
committed. The core measures 74.20 x 96.43 um (7155 um2, the stretch row
``core_area``). In the CI run signoff found no DRC error in the kit's KLayout deck
(density and antenna rules are not run on a lone cell), matched 50 devices and 7
ports in LVS, and extracted 258.6 fF of wiring (no wire resistance: signoff extracts
resistance only where ``parasitics = "rc"``). A planted slip in the layout script
(``tests/faults/open_bank_drain.patch``, one ring unit's drain off the I8 track) must
and does fail LVS.

signoff writes each extracted npn13G2 back with ``nx`` alone, so the schematic's
``selft=0`` would be lost, and self-heating had stopped the conversions at -40 and
125 C. Both configurations therefore simulate ``build/extracted/fe_core_selft0.spice``:
signoff's own extraction with ``selft=0`` added on each of the 9 working npn13G2, and
without the 32 tied-off dummies, by ``tools/extracted_selft.py``, whose test shows
that nothing else changes. This is a
deviation from signoff's flow and stands in ``signoff/pending`` as
``fe_core_selft_extraction``; no transistor run carries self-heating, which the model
adds back in ``model_error`` from DC sweeps with and without it.

Two of the kit's rules are measured by ``layout/kit_rules.py`` on the drawn GDS: every
part of an N+ area outside a well lies within 20 um of a substrate tie (LU.b), and
the spacing beside wide lines on Metal1 to Metal5 and TopMetal2. signoff cannot
carry these rows in ``signoff/fe_core.toml`` (a command bench in a configuration of
kind analog needs a cell, and with the cell it refuses figures from a command that
reads no netlist), so they run in ``signoff/seatherm.toml`` at tt, and the item stands
in ``signoff/pending`` as ``kit_rules_in_fe_core`` with a reason that starts with
'tool:'.

``tools/gradient.py`` reads the unit positions from the drawn GDS and returns the
reading error that a 100 mW source 200 um away leaves, at every angle, through the
temperature sensitivities that the ``gradient`` bench simulates at each corner (row
``gradient_residue``).

Model and trim
--------------

``model/seatherm_model.sv`` is a real-number SystemVerilog model of the macro with its
pins and a real die temperature, ``TEMP_C``. It contains the controller RTL itself,
so the counting rule is the transistor circuit's. In each cycle the comparator
decides on Y - VCM against its threshold, and in phase 2 the selected capacitor
moves Y by

    dY(Cd) = g_d * Cd/Cint * dVBE(T, code) + e_d(T) + s_d(T) * (Y - VCM)
    dY(Cv) = -g_v * Cv/Cint * VBE(T, code) + e_v(T) + s_v(T) * (Y - VCM)

where g = 1/(1 + (1 + C/Cint)/A) is the settled gain with the OTA's DC gain A, and
e and s are what the transistor charge runs leave over the signal at their own
code: injection, leakage, kickback and settling, with their slope against Y. The
code moves VBE by the shift that the codes table gives at 30 C, scaled by absolute
temperature, and scales dVBE by the table's ratio, so the model never takes the
default code's front end for another code.

The parameters come from block runs at one corner (``bench/model_blocks.py``, decks in
``bench/model/``), each through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``:

.. list-table::
   :header-rows: 1

   * - Run
     - What it gives
   * - ``fe_sweep.sp``
     - VBE and dVBE every 5 C from -40 to 125 C at a trim code, with the extracted core's ``selft=0`` and again with self-heating on the working units
   * - ``fe_codes.sp``
     - VBE and dVBE at all 64 codes at 30 C, from one DC sweep in eighths of a code with the changing bits ramped between codes
   * - ``charge.sp``
     - the step of Y in each of 11 cycles of front end, vcm, OTA, integrator and comparator, with the switch controls from bench sources through kit buffers at clkgen's edge times (no clkgen, no controller), at -40, 0, 45, 65, 85, 105 and 125 C; a line through four or more steps of each capacitor
   * - ``ota_gain.sp``
     - the OTA's DC gain at Y = VCM - 0.2 V, VCM and VCM + 0.2 V at the same temperatures
   * - ``threshold.sp``
     - the level of Y - VCM at which the comparator flips inside the integrator, after a Cd and after a Cv cycle, to 0.25 mV: one run a level on a grid of 512 probe steps, starting from the cell that holds the threshold at that corner and temperature (``THRESHOLD_START``), so two runs a capacitor while the cell still holds it, and a wider search when it does not


The file format is checked strictly: a missing, garbled or other-corner file stops
the model with a clear error (``tests/test_model.py``, ``tests/test_model_blocks.py``).
The model adds the self-heating of the DC sweeps only in ``model_error``, because no
transistor run carries it; where it is compared with the transistors it leaves it
out too.

``bench/model_error.py`` runs the block runs at its corner, converts once at 30 C for
16384 cycles at the default code, takes the trim code from ``design/trim_table.csv``
(``tools/trim.py``), sweeps VBE and dVBE again at that code, converts every 5 C from
-40 to 125 C at it and prints the largest error, ``error_c``. The trim table is made by
``python3 tools/trim.py PARAMS`` from the codes table of a tt run and says so in its
header; the project row ``trim_table_match`` holds it to the tt run of each CI. A
reading beyond the trim range takes the end code and sets ``beyond_trim_range``.
``bench/conversion.py`` runs the transistor deck, then the block runs at the same
corner and temperature, then the model's own 128-cycle conversion from the same
start, and prints ``count_diff``.

Controller
----------

``bench/logic.py`` runs two parts in Icarus Verilog: the self-checking bench
``tests/logic/logic_tb.sv`` around the model (counts at known temperatures against the
model's own charge balance, every OSR, START during a conversion, a held START, a
START too short to be seen, RST_N in mid-conversion, COUNT and DONE against BS), and
the reset test ``tests/logic/reset_tb.sv`` on the netlist that Yosys synthesises to
sg13g2_stdcell, with the kit's cell models and every flip-flop starting unknown.
``flow/flow.py`` takes the controller through the kit's stock OpenROAD flow with the
slow and fast Liberty corners, times it at both with a 5 % derate on cells and nets,
and writes OpenSTA's power report at the activity of a 128-cycle conversion of the
routed netlist into ``build/flow/controller_power.txt``. Every register group is
clocked through one of seven kit clock gates (sg13g2_lgcp_1; a latch and an AND gate
in simulation) only in the cycles in which it can change, and the upper segments of
the cycle and ones counters only on a carry, so the routed controller draws 1.06 uW
at a conversion's activity. ``make ctrl-test`` runs it in lockstep with a copy of the
ungated controller (``tests/ctrl/seatherm_ctrl_ungated.sv``) in Icarus and Verilator
for 300000 cycles of random inputs. The committed copy,
``flow/controller_power.txt``, is held to it by a ``[[rebuilt]]`` entry (``make
flow-power`` renews it), and ``bench/conversion.py`` adds it to ``power_uw``. The flow's
violation count leaves out the kit's global density and coverage rules, which a lone
block of 152 um cannot meet and which chip-level fill serves; ``flow/flow.py`` prints
the rules that it leaves out on each run.

Simulation time
---------------

A 128-cycle conversion is a transient of 131 us of the whole transistor netlist with
the controller in d_cosim. Device evaluation takes most of the time: each Newton
iteration evaluates every PSP device (about 5 us each on one core in the CI run of
commit 7cdcb85, with nine runs on eight cores), and the iterations gather at the clock, strobe and
decision edges. Two changes cut the work. The clock generator was redesigned from
174 MOS devices in kit cells to 101 devices of its own with fewer transitions a
cycle (design notes, "Clock generator that cost half of every iteration"), and the
simulated copy of the extracted core leaves out its 32 tied-off dummies, which carry
nothing. A conversion now evaluates 265 devices an iteration (256 MOS and 9
npn13G2, with the integrator's dummy switch and its inverter) against 367 (342 and 25).

12 us of the conversion deck at ss_cold, -40 C, one ngspice thread, with ngspice's
``rusage all``. The deck is the one that ``signoff sim signoff/seatherm.toml
conversion --corner ss_cold --at temp=-40`` writes, cut to 12 us. The CPU times
marked (*) ran beside 6 to 11 other simulations and do not compare with the first
row; time points and iterations do not depend on the load.

.. list-table::
   :header-rows: 1

   * - Netlist
     - reltol
     - Devices
     - Time points (rejected)
     - Newton iterations
     - Device evaluations
     - CPU (s)
   * - commit 6eecfe9
     - 1e-4
     - 367
     - 15574 (4693)
     - 56773
     - 20.8 M
     - 202
   * - without the tied-off dummies
     - 1e-4
     - 335
     - 15583 (4692)
     - 56199
     - 18.8 M
     - 224 (*)
   * - and the lean clock generator (commit 4708cd7)
     - 1e-4
     - 260
     - 10968 (3110)
     - 40099
     - 10.4 M
     - 122 (*)
   * - the same
     - 1e-3
     - 260
     - 5020 (1337)
     - 26016
     - 6.8 M
     - 90 (*)

The whole 128-cycle conversion at ss_cold, -40 C:

.. list-table::
   :header-rows: 1

   * - Run
     - reltol
     - Devices
     - Time points
     - Newton iterations
     - Device evaluations
     - CPU of the transistor run (s)
     - Count
   * - commit 6eecfe9, idle machine (earlier session)
     - 1e-4
     - 367
     - 184952
     - 664680
     - 244 M
     - 2151
     - 37
   * - CI run of commit 539ba5f, beside 8 other runs
     - 1e-3
     - 262
     - 62158
     - 320553
     - 84 M
     - 1152 (*)
     - 37
   * - CI run of commit 7cdcb85, nine at once on eight cores
     - 1e-4
     - 265
     - 139962
     - 509228
     - 135 M
     - 676 (*)
     - 37

The conversion as kept makes 55 % of the device evaluations that it made
before, against the plan's 25 %, and in the CI run of commit 7cdcb85 it took 676 s
of CPU for its transistor run and 141 s for its block runs against the plan's 450 s
in all. Both stay in ``signoff/pending`` as ``conversion_cpu``. CPU seconds follow
the machine: before the integrator change, the same point took about 1750 s with
502489 iterations on the machine of an earlier session.

Options alone were tried again on the lean netlist. reltol 1e-3 in the conversion's
transient cut the iterations by a further 35 % and moved Y at the end of each phase
2 by at most 42 uV over ten cycles with every decision kept, and the whole
conversion at ss_cold, -40 C counted 37 with 320553 iterations, but in the CI run of
commit 539ba5f the conversions at tt, 125 C and ss_cold, 27 C stopped with "timestep
too small" on a Q8 unit of the core, so the deck is back at reltol 1e-4.
``set xtrtol=7`` (ngspice lowers trtol to 1 whenever XSPICE devices are present) cut
the 12 us piece to 14117 iterations at reltol 1e-3, and ``xtrtol=3`` to 22941, but
both decided the eleventh cycle wrong, with Y 120 mV below the threshold, as trtol
7 had let a latch flip in the old generator. ``xtrtol=2`` kept every decision and
saved 15 %, too little for the risk, so trtol stays at 1.

The nine conversions of the CI run of commit 7cdcb85, nine at once on eight cores,
each with the model's count from the block runs at the same corner and temperature.
The CPU column gives the transistor run and the block runs. At tt, 125 C the
transistor run stopped at 69.04 us with timestep too small and ran again with steps
of 10 ns at most, and its CPU holds both runs:

.. list-table::
   :header-rows: 1

   * - Point
     - Count
     - Model
     - Error (C)
     - Y - VCM at the end (mV)
     - Newton iterations
     - Time points
     - CPU (s)
   * - tt, -40 C
     - 37
     - 37
     - 0.726
     - -5.27
     - 504567
     - 141327
     - 657 + 116
   * - tt, 27 C
     - 49
     - 49
     - 2.491
     - -88.85
     - 494760
     - 138694
     - 644 + 119
   * - tt, 125 C
     - 66
     - 66
     - 0.417
     - 10.51
     - 484561
     - 139388
     - 967 + 118
   * - ss_cold, -40 C
     - 37
     - 37
     - 0.726
     - -37.60
     - 509228
     - 139962
     - 676 + 141
   * - ss_cold, 27 C
     - 48
     - 48
     - 3.263
     - 39.67
     - 496739
     - 138307
     - 643 + 138
   * - ss_cold, 125 C
     - 66
     - 66
     - 0.417
     - -42.89
     - 482394
     - 135427
     - 633 + 116
   * - ff_hot, -40 C
     - 37
     - 37
     - 0.726
     - -4.31
     - 502949
     - 142374
     - 664 + 130
   * - ff_hot, 27 C
     - 49
     - 49
     - 2.491
     - -80.28
     - 494734
     - 139448
     - 650 + 125
   * - ff_hot, 125 C
     - 66
     - 66
     - 0.417
     - 8.78
     - 462932
     - 132084
     - 607 + 108

Cv cycles equal COUNT and Cd cycles 128 - COUNT in every run.

CI time and budget
------------------

The last whole CI run, of commit 7cdcb85 (``.ci/run`` in a fresh clone with
``../shared`` beside it and an empty HOME), took 26 minutes (1572 s) on this session's
8-core machine and 164 minutes of CPU (bash's ``times`` at its end: 163.4 min user,
0.9 min system), and ended in ``SIGNOFF PASS`` for both configurations, with the three
planted faults of ``signoff/seatherm.toml`` and the one of ``signoff/fe_core.toml``
caught. After the signoff runs, ``make check`` prints the time of each bench from its
run folders (``tools/run_times.py``: the last write of each run's log less the write of
its deck, the wall time of each run with nine runs at once on eight cores):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time (s)
     - Longest run (s)
   * - conversion (tt, 125 C ran twice)
     - 9
     - 8233
     - 1239
   * - model_error
     - 3
     - 683
     - 238
   * - fault short_cd (model_error on the patched copy)
     - 3
     - 543
     - 184
   * - charge
     - 3
     - 184
     - 69
   * - loop
     - 9
     - 112
     - 29
   * - fault open_startup
     - 3
     - 93
     - 32
   * - startup
     - 3
     - 88
     - 30
   * - offset
     - 3
     - 83
     - 30
   * - trim, vcm, trim_settling, clkgen, dvbe, comparator, gradient, supply, dvbe_codes, logic, fault count_drops_last, flow, kit_rules, ctrl_cosim, and dvbe and fault open_bank_drain of ``signoff/fe_core.toml``
     - 100
     - 216
     - 10
   * - all
     - 136
     - 10236 (171 min)
     -

The nine conversions start first and take about 13 minutes each, so the machine runs
nine simulations at once for most of the run. With 164 minutes of CPU, a 2-core machine
would take about 85 minutes (an estimate from the CPU time), within CI's 120. The same CI on the machine of an earlier
session, with the conversions before the integrator change, took 58 minutes and 238
minutes of CPU (commit 539ba5f, conversions at reltol 1e-3, two of them stopped), so
these figures follow the machine. The conversion itself still costs more than the plan
allows (``conversion_cpu`` in ``signoff/pending``).

Using it
--------

You need the tools of this machine kind: ngspice 45 with d_cosim, Verilator,
Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under
``$FLOW_HOME``, KLayout with its Python module, Magic and Netgen, Python 3 with NumPy
(and matplotlib for the plots), the IHP SG13G2 kit under ``$PDK_ROOT``, and ``signoff``, the project's sign-off
command, which is installed on the machine and is not part of this repository.
Only a last line of ``SIGNOFF PASS`` from ``signoff`` is signed off; ``SIGNOFF OPEN``
means that everything that failed is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make demo``
     - builds the controller and the extracted core and runs the ``conversion`` bench at 27 C (``make demo TEMP=-40`` for another temperature): one 128-cycle transistor-level conversion, printing the simulated time every 10 us, then the model's block runs and its own conversion; it prints COUNT, the model's count and the reading, and states its expected run time, about 30 minutes of CPU at each corner
   * - ``make check``
     - what CI runs: the unit tests, the controller test in Icarus, the layout and its extraction, the controller's flow, and ``signoff run`` whole on each configuration in ``signoff/``, then the time of each bench and ``signoff/pending``
   * - ``make layout``
     - draws ``build/layout/fe_core.gds``
   * - ``make extract``
     - the layout, signoff's extraction of it, and the copy with ``selft=0``
   * - ``make layout-png``
     - redraws ``doc/fe_core_layout.png``
   * - ``make crossings``
     - each block's shortest bench at the six crossings, outside CI; rewrites ``doc/crossings.rst``
   * - ``make rtl``
     - builds the controller into ``build/rtl/seatherm_ctrl.so`` with ``ngspice vlnggen``
   * - ``make transfer``
     - refits ``design/transfer.spice`` and ``design/trim_table.csv`` to ``design/model_params_tt.txt`` through the model's charge balance
   * - ``make flow``
     - the controller through the OpenROAD flow, about 3 minutes; ``make flow-power`` also renews ``flow/controller_power.txt``
   * - ``make logic``
     - the controller's bench around the model and its reset test
   * - ``make mismatch``
     - the model's error after trim for 10 mismatch samples at tt, outside CI (``SAMPLES=N``, ``MISMATCH_JOBS=N`` simulations at once); rewrites ``doc/mismatch.rst``
   * - ``python3 tools/trim.py PARAMS``
     - rewrites ``design/trim_table.csv`` from a tt parameter file of ``bench/model_blocks.py``
   * - ``python3 tools/model_run.py PARAMS --corner C --temp T``
     - a conversion of the model with a parameter file
   * - ``python3 tools/plots.py ...``
     - the datasheet's plots from named run outputs (``doc/datasheet.rst`` gives each command)
   * - ``signoff sim signoff/seatherm.toml BENCH --corner tt``
     - runs one bench at one corner while you work


``.ci/run`` installs what it needs from Debian's packages and PyPI, checks the tools
that come with the machine, calls ``make check``, and prints its CPU time at the end.


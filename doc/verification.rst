Verification
============

This document gives the figures of the sign-off runs, what each bench costs, and how the
drawn core, the model and the controller are checked. The README gives the macro's key
figures and the two commands that you need first.

Results
-------

Every figure below comes from ``spec/values.csv`` and ``report.json`` of `signoff run
signoff/seatherm.toml`` and ``signoff run signoff/fe_core.toml` in the CI run of
2026-12-26 (``.ci/run`` in a fresh clone of commit 05b9fd7), and is the worst over the
three corners (tt at 1.2 V and 27 C, ss_cold at 1.14 V and -40 C, ff_hot at 1.26 V
and 125 C) and over the temperatures that a row names. "Extracted" means that the
run simulated fe_core from its extracted layout (with ``selft=0``, see below) and every
other block from its schematic; "schematic" means that the bench has no fe_core in
it; "layout" means a measurement of a drawn GDS; "model" means the real-number model
with the parameters that block runs on the extracted front end gave at the same
corner. After that run only this README, ``doc/datasheet.rst``, ``doc/design_notes.rst``,
``signoff/pending`` and the two plots drawn from that run's logs changed.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result (worst, where)
     - Source
     - Status
   * - trimmed_error: after a one-point trim at 30 C, 16384 cycles, -40 to 125 C
     - 2.5 C
     - 0.12 / 0.85 / 0.46 C at tt / ss_cold / ff_hot
     - model
     - met
   * - trimmed_error_stretch
     - 1.5 C
     - 0.85 C (ss_cold, at 125 C)
     - model
     - met
   * - model_match: transistor and model counts, 128 cycles, 9 points
     - 1 count
     - 0 at every point
     - model and extracted
     - met
   * - conversion_typical: 128-cycle error at tt, -40/27/125 C
     - 7 C
     - 0.73 / 2.49 / 0.42 C
     - extracted
     - met
   * - conversion_corners: 128-cycle error, every corner
     - 13 C
     - 3.26 C (ss_cold at 27 C)
     - extracted
     - met
   * - power at tt, 27 C, controller included
     - 85 uW
     - 41.1 uW (40.0 analog, 1.06 controller)
     - extracted, and the routed controller
     - met
   * - trim_range_down, trim_range_up at 30 C
     - 8 C
     - 10.32 C, 8.92 C (ss_cold)
     - extracted
     - met
   * - trim_step at 30 C
     - 0.6 C
     - 0.467 C (tt)
     - extracted
     - met
   * - supply_sensitivity at 27 C
     - 0.3 C
     - 0.047 C (ss_cold)
     - extracted
     - met
   * - dvbe_spread, 30 samples at tt, 27 C
     - 0.25 %
     - 0.152 %
     - extracted
     - met
   * - gradient_residue: 100 mW at 200 um, worst angle
     - 0.05 C
     - 0.0094 C (ff_hot)
     - layout and extracted
     - met
   * - integrator_phase_margin
     - 60 deg
     - 68.8 deg (ff_hot)
     - schematic
     - met
   * - bias_startup
     - 20 us
     - 0.26 us (ss_cold)
     - extracted
     - met
   * - logic_bench: failures of the bench around the model
     - 0
     - 0
     - RTL and model
     - met
   * - logic_reset: unknown outputs after reset
     - 0
     - 0
     - synthesised netlist
     - met
   * - flow_violations, flow_setup_slack, flow_hold_slack
     - 0, 0 ns, 0 ns
     - 0, 297.66 ns, 0.049 ns
     - routed controller
     - met
   * - core_dvbe_spread (``signoff/fe_core.toml``), 30 samples at tt, 27 C
     - 0.25 %
     - 0.152 %
     - extracted
     - met
   * - core_area (stretch, reported only)
     - 
     - 7155 um2
     - layout
     - reported


The project adds rows of its own for the findings of the design review:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result (worst, where)
     - Source
     - Status
   * - count_match: Cv cycles against COUNT, 9 conversions
     - 0
     - 0
     - extracted
     - met
   * - trim_table_match: committed trim table against the tt run
     - 0.05 C
     - 5e-7 C
     - extracted
     - met
   * - trim_settling: VBE and dVBE within 0.05 C after a TRIM change to and from the lowest code
     - 10 us
     - 2.56 us (tt)
     - extracted
     - met
   * - trim_monotonic: backward trim steps at 30 C
     - 0
     - 0
     - extracted
     - met
   * - trim_step_mismatch: largest trim step, 10 mismatch samples at tt, 30 C
     - 0.6 C
     - 0.494 C
     - extracted
     - met
   * - trim_monotonic_mismatch: backward steps, the same 10 samples
     - 0
     - 0
     - extracted
     - met
   * - trim_code_dvbe: dVBE at the end codes, -40 and 125 C
     - 0.5 %
     - 0.389 % (tt)
     - extracted
     - met
   * - cd_charge_error: sampled Q1 step against DC dVBE
     - 0.01 %
     - 0.0059 % (ss_cold)
     - extracted
     - met
   * - offset_charge_shift: charge per cycle with the OTA pair 2 mV apart
     - 0.05 %
     - 0.0088 % (ss_cold)
     - extracted
     - met
   * - steering_order: steering after the top plate opens
     - 0 ns
     - 4.32 ns (ff_hot)
     - extracted
     - met
   * - comparator_kickback: Y shift across one comparison
     - 30 uV
     - 5.9 uV (ff_hot)
     - schematic
     - met
   * - ota_gain_low, ota_gain_high at -40 and 125 C
     - 60 dB
     - 62.48 dB, 63.40 dB (ss_cold models at 125 C)
     - schematic
     - met
   * - vcm_quiet: VCM change between half cycles
     - 5 uV
     - 1.7 uV (ff_hot)
     - schematic
     - met
   * - clock_order, comparator_decision, controller_cosim
     - 1
     - 1
     - schematic
     - met
   * - kit_rules: LU.b and wide-line spacing violations
     - 0
     - 0
     - layout
     - met
   * - lub_distance: farthest N+ point from a substrate tie
     - 20 um
     - 2.1 um
     - layout
     - met


The trim code that ``model_error`` takes at 30 C is 32, 26 and 33 at tt, ss_cold and
ff_hot, from readings 0.02 C low, 1.58 C low and 0.47 C high at the default code.
Since the transfer is fitted to the model's charge balance at tt rather than to the
DC values of VBE and dVBE (which read 1.36 C low at tt, 30 C, because Cd moves 0.3
to 0.6 % less charge than 7/6 of the DC dVBE), a typical part needs no trim, and
what trim leaves at the other corners grows away from 30 C towards 125 C
(``doc/design_notes.rst``). Random mismatch adds 0.57 C on average over 10 dies at tt,
with a mean + 3 sigma of 1.26 C (``make mismatch``, outside CI, ``doc/mismatch.rst``).
At ss_cold and ff_hot the predicted shifts of that
corner's codes differ from the tt table by up to 0.10 and 0.07 C, well below a trim
step, which is why one table serves every part.

Both configurations end in ``SIGNOFF PASS`` in that run. The planted faults fail the
checks that they aim at: the open start-up injector (``tests/faults/open_startup.patch``)
gives a start-up of 366 us at one corner, caught by ``bias_startup``; Cd one unit short
(``tests/faults/short_cd.patch``) gives a trimmed error of 18.9 to 20.3 C, caught by
``trimmed_error``; the last decision left out of COUNT
(``tests/faults/count_drops_last.patch``) gives 5 failures of the logic bench; and the
open ring-unit drain in the layout script fails LVS.

What stays open is in ``signoff/pending``: the conversion's CPU time and CI's time,
the crossing miss of ``cd_charge_error`` (two attempts), and the two items where this
project departs from or cannot use signoff's own flow.

At tt the counts are 37, 49 and 66 of 128 at -40, 27 and 125 C, and the power is
32.8, 41.1 and 55.1 uW with the controller's 1.06 uW. ss_cold counts 48 at 27 C, the
largest error; the other corners count as tt does. The model counts the same at
every one of the nine points.

The six crossings of process, passives, supply and temperature that the corners
leave out (``make crossings``, outside CI) are in ``doc/crossings.rst``: 71 of 72 runs
meet their rows; ``cd_charge_error`` is missed at ss MOS with bcs passives, 1.14 V and
125 C (0.0214 %), listed in ``signoff/pending`` as ``crossing_cd_charge_error``. The
crossings were run before the model and the new benches of this landing.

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
signoff's own extraction with ``selft=0`` added on each of the 25 npn13G2 by
``tools/extracted_selft.py``, whose test shows that nothing else changes. This is a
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
iteration evaluates every PSP device (about 7 us each on one core of this machine,
more with other runs beside it), and the iterations gather at the clock, strobe and
decision edges. Three changes cut the work. The clock generator was redesigned from
174 MOS devices in kit cells to 101 devices of its own with fewer transitions a
cycle (design notes, "Clock generator that cost half of every iteration"). The
simulated copy of the extracted core leaves out its 32 tied-off dummies, which carry
nothing. The conversion's transient runs at reltol 1e-3 rather than the 1e-4 of
every other run (the end of this section). A conversion now evaluates 262 devices
an iteration (253 MOS and 9 npn13G2) against 367 (342 and 25).

12 us of the conversion deck at ss_cold, -40 C, one ngspice thread, with ngspice's
``rusage all``. The deck is the one that ``signoff sim signoff/seatherm.toml
conversion --corner ss_cold --at temp=-40`` writes, cut to 12 us. The CPU times
marked (*) ran beside 6 to 11 other simulations and are not comparable with the
first row; time points and iterations do not depend on the load.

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
   * - commit 2d54c59 (``signoff sim``, beside 9 to 11 other runs)
     - 1e-3
     - 262
     - 62158
     - 320553
     - 84 M
     - 1142 (*)
     - 37
   * - CI run of commit 539ba5f
     - 1e-3
     - 262
     - CI_SS_POINTS
     - CI_SS_ITER
     - CI_SS_EVAL
     - CI_SS_CPU
     - CI_SS_COUNT

The conversion now makes about CI_SS_PCT % of the device evaluations that it made
before, against the plan's 25 %, and its transistor run, block runs and model take
CI_SS_TOTAL s of CPU against the plan's 450 s. Both stay in ``signoff/pending`` as
``conversion_cpu``.

Options alone were tried again on the lean netlist. ``set xtrtol=7`` (ngspice lowers
trtol to 1 whenever XSPICE devices are present) cut the 12 us piece to 14117
iterations at reltol 1e-3, and ``xtrtol=3`` to 22941, but both decided the eleventh
cycle wrong, with Y 120 mV below the threshold, as trtol 7 had let a latch flip in
the old generator. ``xtrtol=2`` kept every decision and saved 15 %, too little for
the risk, so trtol stays at 1.

reltol 1e-3 in the conversion's transient moved Y at the end of each phase 2 by at
most 42 uV over the first ten cycles of the 12 us piece (0.09 % of a Cd step), and
kept every decision. It is set in ``bench/conversion.sp`` alone. The charge bench,
whose ``cd_charge_error`` holds the integrator to 0.01 %, read 0.0059102 % at
ss_cold at both reltol 1e-4 and 1e-3 and stays at 1e-4 with every other run. The
whole conversions at reltol 1e-4 against those of the CI run: VERIFY_TEXT

CI time
-------

``.ci/run`` in a fresh clone of commit 05b9fd7 took 78 minutes (4673 s) on this 8-core
machine and 425 minutes of CPU in all (bash's ``times`` at its end: 424 min user and
1.2 min system). After the signoff runs, ``make check`` prints the time of each bench
from its run folders (``tools/run_times.py``: the last write of each run's log less
the write of its deck):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time (s)
     - Longest run (s)
   * - conversion
     - 9: three corners at -40, 27 and 125 C, each with its block runs and the model
     - 20800
     - 2555
   * - model_error
     - 3: three corners, block runs and 35 model conversions of 16384 cycles
     - 1216
     - 420
   * - fault short_cd
     - 3: model_error at three corners on the patched copy
     - 759
     - 262
   * - charge
     - 3: three corners
     - 556
     - 193
   * - trim
     - 13: three corners at 30 C, and 10 mismatch samples at tt, 30 C
     - 468
     - 51
   * - startup
     - 3: three corners
     - 192
     - 65
   * - fault open_startup
     - 3: startup at three corners on the patched copy
     - 151
     - 54
   * - offset
     - 3: three corners
     - 124
     - 44
   * - loop
     - 9: three corners at their own, -40 and 125 C
     - 91
     - 16
   * - clkgen
     - 3: three corners
     - 76
     - 28
   * - trim_settling
     - 3: three corners
     - 43
     - 16
   * - dvbe (fe_core)
     - 30 mismatch samples at tt, 27 C
     - 34
     - 2
   * - dvbe (seatherm)
     - 30 mismatch samples at tt, 27 C
     - 36
     - 2
   * - vcm
     - 3: three corners
     - 26
     - 9
   * - comparator
     - 3: three corners
     - 19
     - 7
   * - gradient
     - 3: three corners
     - 12
     - 4
   * - dvbe_codes
     - 3: three corners
     - 7
     - 3
   * - supply
     - 3: three corners
     - 9
     - 3
   * - fault open_bank_drain (fe_core)
     - 1: the layout rebuilt, judged by LVS
     - 4
     - 4
   * - flow
     - 1: the routed controller timed and measured again
     - 2
     - 2
   * - logic
     - 1: the bench around the model and the reset test
     - 3
     - 3
   * - fault count_drops_last
     - 1: the logic bench on the patched copy
     - 2
     - 2
   * - kit_rules
     - 1: the drawn GDS
     - 1
     - 1
   * - ctrl_cosim
     - 1: tt
     - 0
     - 0
   * - all
     - 136
     - 29645 (494 min)
     - 


Before signoff, ``make flow`` took the controller through the OpenROAD flow (145 s of
CPU in the tools). The times are wall times: eight conversions ran at once on eight
cores, each slower than alone, and the ninth ran after them, alone, which alone
accounts for about 30 minutes of the run. The block runs add about 230 s of CPU to
each conversion point (the comparator threshold search 170 s, one charge run 40 s).

The conversions take most of it. The plan asks for at most 30 minutes on 8 cores
and about 200 CPU minutes, so that CI also finishes on a 2-core machine within 120
minutes; neither is met. On 2 cores this CI would take about 4 hours. This stands in
``signoff/pending`` as ``ci_time``, together with ``conversion_cpu``, which is where the
time goes.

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
     - builds the controller and the extracted core and runs the ``conversion`` bench at 27 C (``make demo TEMP=-40`` for another temperature): one 128-cycle transistor-level conversion, printing the simulated time every 10 us, then the model's block runs and its own conversion; it prints COUNT, the model's count and the reading, and states its expected run time, about 40 minutes of CPU at each corner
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


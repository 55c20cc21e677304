Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan. Each finding below was fixed in the plan. The last two
columns name the test or run that covers it and whether that test exists in this
tree. A test marked *pending* stands in ``signoff/pending`` with its reason.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - A mantissa of (12 + m)/12 spans more than an octave, so codes 15 to 16,
       31 to 32 and 47 to 48 step the reading back by about 0.87 C, and the largest
       forward step reads 0.59 to 0.64 C.
     - serious
     - Mantissa (16 + m)/16, default e = 2, m = 0, largest step ln(17/16).
     - ``trim`` bench: every adjacent step in code order and ``backward_steps``
       (project row ``trim_monotonic``, max 0).
     - yes
   * - R2
     - A comparator fired on the rising CLK edge reads the integrator while Cint is
       about to float, so switch charge slews Y and the count follows the injection.
     - serious
     - The comparator fires in phase 1, after the OTA has settled in unity gain,
       while Y floats against a driven X.
     - ``conversion`` at -40, 27 and 125 C (rows ``conversion_typical`` and
       ``conversion_corners``).
     - yes
   * - R3
     - Comparator kickback of 0.5 to 3.7 fC lands in the integrator when evaluation
       and reset happen in different states of Y.
     - serious
     - Evaluation and reset both happen in phase 1 while Y floats, so the reset
       returns the charge.
     - ``comparator`` bench: ``y_shift_uv`` across one comparison (project row
       ``comparator_kickback``, max 30 uV).
     - yes
   * - R4
     - Steering tied to the CLK level swaps before the top plates open. Q1 moves at
       about 20 mV/ns, so 100 ps of lead takes 2 mV off a 55 mV dVBE (about 6 C).
     - serious
     - Steering is driven from the late phases and swaps only inside the gaps.
     - ``charge`` bench: the Q1 step that Cd samples against the DC dVBE of the
       same run (project row ``cd_charge_error``, max 0.01 %, met on the
       extracted core after the VBANK kick compensation) and the time from the
       isolating switch to the steering (project row ``steering_order``).
     - yes
   * - R5
     - With both top plates on X through phase 1 the unselected capacitor leaves
       with about 2 fC; with them at VCM the OTA offset is not cancelled.
     - serious
     - Only the capacitor selected for the coming phase 2 meets X, in both phases.
     - ``offset`` bench: 2 mV in series with the OTA's non-inverting input, the
       Cd and Cv charge per cycle against the run without it (project row
       ``offset_charge_shift``, max 0.05 %, where a count in 1024 cycles is
       0.1 %, at every corner and at the six crossings).
     - yes
   * - R6
     - A VCM that tracks VGS falls to 0.23 to 0.30 V at 125 C, where the folded
       cascode has -3.6 to +19 dB of gain at Y = VCM - 0.2 V.
     - serious
     - VCM near 0.55 V within +-50 mV; at least 60 dB over VCM +- 0.2 V.
     - ``loop`` bench: DC gain at Y = VCM +- 0.2 V (project rows ``ota_gain_low``
       and ``ota_gain_high``, min 60 dB, at -40 and 125 C at every corner, with
       the OTA and VCM biased from the ``bias`` cell and Y loaded by the
       comparator).
     - yes
   * - R7
     - A core without a start-up branch starts alone at tt, but stays at 7 pA at
       ss_cold with 2.6 pF on its PMOS gate line, and a relative settling measure
       on the dead core passes.
     - serious
     - Absolute current window, real gate loads, 1 us and 1 ms ramps and a zero
       state, injector off afterwards, PMOS injector.
     - ``startup`` bench (row ``bias_startup``) and the planted fault
       ``tests/faults/open_startup.patch``, which must fail at ss_cold.
     - yes
   * - R8
     - A p+ diffusion on X or Y leaks 56 to 81 pA/um at 125 C, about 0.5 C per um,
       and PMOS steering switches leak into Q1.
     - moderate
     - NMOS switches on X and Y, a leakage line in the error budget.
     - ``conversion`` at ff_hot and 125 C (row ``conversion_corners``), and
       ``dvbe_codes`` at 125 C (row ``trim_code_dvbe``), which caught the p+
       leak of the kick compensation on I1 (design notes), and ``model_error``,
       whose charge runs at 65 to 125 C carry the leakage into the model.
     - yes
   * - R9
     - The error budget left out half a trim step and the random terms of the bank
       ratio and the capacitor ratio.
     - moderate
     - Budget corrected; the datasheet gives a 3 sigma figure from mismatch runs fed
       to the model.
     - ``make mismatch`` (outside CI) draws each of 10 dies at tt once, carries
       the draw on an explicit netlist to every block run of that die, and runs
       model_error's trim and sweep in the model; ``doc/mismatch.rst`` gives each
       die and mean + 3 sigma of the error after trim, which the datasheet quotes.
     - yes
   * - R10
     - Chains of delay cells made one cycle cost 28 s of CPU.
     - moderate
     - Gaps from one slow node each.
     - CPU time, time points and Newton iterations of a 128-cycle conversion at
       ss_cold and -40 C before and after, in the README; the 300 s target is
       not met and stands as ``conversion_cpu`` in ``signoff/pending``.
     - partly
   * - R11
     - The controller draws no current in d_cosim, so the power row misses it.
     - moderate
     - The controller's share comes from OpenSTA's power report on its netlist.
     - ``flow`` writes OpenSTA's report at a conversion's activity into
       ``flow/controller_power.txt`` (held to the rebuilt file by a
       ``[[rebuilt]]`` entry), and ``conversion`` adds it to ``power_uw``. With
       its clock gates the share is 1.06 uW (0.88 uA), within the plan's 1 uA.
     - yes
   * - R12
     - The transfer constants did not follow from the kit: a straight line leaves
       1 to 1.4 C.
     - moderate
     - alpha from the simulated curves, a mu squared term.
     - ``tools/fit_transfer.py`` on the ``fe_dc`` sweep, and the ``conversion``
       reading at three temperatures.
     - yes
   * - R13
     - With only capacitive feedback the phase-2 loop has no DC point and sits at
       a rail.
     - moderate
     - Bias through the phase-1 path, break the loop only for AC, report all three
       configurations.
     - ``loop`` bench (row ``integrator_phase_margin``) with the output operating
       point beside each margin.
     - yes
   * - R14
     - One integrated but uncounted cycle costs up to 7 C at -40 C; a NAND latch
       without reset sits at its metastable point.
     - moderate
     - Release the integrator before phase 1 of cycle 1, count d1 to dN, reset the
       latch from t = 0, latch OSR at START.
     - ``conversion`` checks that the Cv-selected cycles equal COUNT (project row
       ``count_match``); the ``logic`` bench runs the controller inside the model
       (row ``logic_bench``), and ``conversion`` compares the transistor count
       with the model's from the same start (row ``model_match``).
     - yes
   * - R15
     - An 8/6 um pfet moves its current by 0.27 to 0.31 % over the 55 mV between
       the I1 and I8 drains.
     - moderate
     - I8 switches eight times the I1 switches; the model takes the error from
       block runs.
     - ``dvbe`` at every corner on the extracted core, ``core_dvbe_spread`` over
       30 mismatch samples in ``signoff/fe_core.toml``, and ``dvbe_codes`` at the
       end codes; ``model_error`` takes the charge of each cycle from transistor
       runs, so the drain-voltage term reaches the trimmed error.
     - yes
   * - R16
     - A plain beta multiplier moves by 3.3 % over the supply range, 0.22 C of the
       0.3 C limit.
     - moderate
     - Bias and bank together move Iu by at most 1.5 %.
     - ``supply`` bench at every corner (row ``supply_sensitivity``).
     - yes
   * - R17
     - An off NMOS injector leaks 2.6 % of the core current at ff_hot.
     - minor
     - The injector is PMOS.
     - ``startup`` prints the injector current after start-up.
     - yes
   * - R18
     - The unselected capacitor and the comparator disturb VCM every half cycle.
     - minor
     - VCM settles within 5 uV in each phase; Cv's bottom plate moves only when Cv
       is selected.
     - ``vcm`` bench: change of VCM between the ends of successive half cycles
       with the parking output kicked (project row ``vcm_quiet``, max 5 uV).
     - yes
   * - R19
     - The bank's gate line needs tens of us after a TRIM change at the lowest code.
     - minor
     - The datasheet states the wait.
     - ``trim_settling`` bench (project row ``trim_settling``, at most the 10 us
       that the datasheet states): VBE and dVBE settle within 0.05 C in 2.6 us
       at every corner, far less than the review feared.
     - yes
   * - R20
     - The sg13_lv wrappers compute junction areas themselves when ``as`` is 0;
       ``vlnggen`` names its library after a ``.v`` source.
     - minor
     - Both are followed in the netlists and in ``rtl/rtl.mk``.
     - The ``rtl`` build.
     - yes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - S1
     - No run measures the charge that the switches add per cycle, so a few tenths
       of a fC that changes with temperature can move the trimmed reading by
       several C while every 128-cycle row still passes.
     - serious
     - A short transistor run of front end and integrator that gives the charge
       per cycle for d = 0 and d = 1 at several Y levels and temperatures, fed to
       the model.
     - The charge runs of ``bench/model_blocks.py`` (Cd and Cv steps at four or
       more levels of Y, 7 temperatures) in ``model_error`` at every corner.
     - yes
   * - S2
     - Only the default trim code is run over temperature, so a bank that leaves
       saturation at the top code at ss_cold would go unseen.
     - moderate
     - dVBE at the lowest and highest codes against the default code at -40 and
       125 C in every corner; the model takes VBE and dVBE at the trimmed code.
     - ``dvbe_codes`` bench (project row ``trim_code_dvbe``); the model's test
       ``test_front_end_at_the_code_given`` and the sweep at the trimmed code in
       ``model_error``.
     - yes
   * - S3
     - START could be read as a level, so a host that holds START until DONE would
       restart forever, and a pulse between CLK edges is lost unseen.
     - moderate
     - START and OSR are sampled on falling CLK edges; only a change from low to
       high starts or restarts; START must be held across one falling edge.
     - ``tests/ctrl``: held START, a START pulse during a conversion and a pulse
       too short to be seen.
     - yes

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - T1
     - signoff writes each extracted npn13G2 back with ``nx`` alone, so the
       schematic's ``selft=0`` is lost, the conversions at -40 and 125 C may
       stop again, and the model would add self-heating a second time.
     - serious
     - The benches simulate the project's copy of signoff's extraction with
       ``selft=0`` added on each npn13G2 (``tools/extracted_selft.py``), listed
       in ``signoff/pending`` as ``fe_core_selft_extraction``.
     - ``tests/test_extracted_selft.py`` (only ``selft=0`` differs), and a
       128-cycle conversion at ss_cold and -40 C on the extracted core (README).
       The model adds self-heating from DC sweeps with and without it in
       ``model_error`` only, and leaves it out where it is compared with the
       transistors (``conversion``).
     - yes
   * - T2
     - The CI budget counted only the transistor decks, not the model's block
       runs nor a model fault aimed at a conversion row.
     - serious
     - The 300 s of a conversion point includes its block runs; the model fault
       aims at ``trimmed_error``; the README keeps a CPU table of every bench.
     - The CPU table of ``doc/verification.rst``, taken from the CI log, and the
       CI time on 8 cores, 26 minutes and 164 CPU minutes in the run of commit
       7cdcb85. The conversion's own target is not met (``conversion_cpu`` in
       ``signoff/pending``).
     - partly
   * - T3
     - A trim search on VBE alone lands up to 1.5 trim steps off, because dVBE
       moves by up to 0.39 % with the code.
     - moderate
     - A trim table from VBE and dVBE at every code through the fixed transfer,
       held to a fresh typical run.
     - ``tests/test_trim.py``: a dVBE that rises by 0.4 % towards code 63, and
       tables shifted by three steps each way; project row ``trim_table_match``
       holds ``design/trim_table.csv`` to the tt run of ``model_error``.
     - yes
   * - T4
     - A reading beyond the trim range would crash the search, so a model fault
       could not be caught as a figure.
     - moderate
     - Such a reading takes the end code; the bench prints ``error_c`` and a flag
       and exits 0.
     - ``tests/test_trim.py``: readings beyond both end codes.
     - yes
   * - T5
     - Packets at -40, 30 and 125 C interpolated linearly overstate the leakage
       by about 0.1 C between 80 and 115 C.
     - minor
     - Packet runs every 20 C or less above 60 C, or an exponential fit through
       the hot points.
     - ``model_error`` runs the charge at -40, 0, 45, 65, 85, 105 and 125 C.
     - yes

Findings from the first landing
-------------------------------

These come from reading the first landing of the transistor design, its benches
and its CI log.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - L1
     - A 128-cycle conversion at ss_cold took 1558 s of CPU against about 300 s,
       and CI took 43 minutes on 8 cores with a third of the specification
       built, too long for a 2-core machine.
     - serious
     - Static unit devices merged into multi-finger devices (3 %). A looser
       trtol than the 1 that ngspice sets with d_cosim in the circuit halved the
       time points, but at 7 a latch flipped in one time step at one crossing and
       at 3 two conversions stopped, so trtol stays at 1 (design notes).
     - The README's before and after figures of one 128-cycle conversion at
       ss_cold and -40 C. The 300 s target is not met (``conversion_cpu`` in
       ``signoff/pending``).
     - partly
   * - L2
     - The ``loop`` bench biased the OTA and VCM from ideal PTAT sources and
       loaded Y with 5 fF, so its margins did not follow the rppd corner of the
       bias.
     - moderate
     - Each copy has its own ``bias`` cell with the trim DAC's load on IFE and the
       comparator on Y.
     - ``loop`` bench (rows ``integrator_phase_margin``, ``ota_gain_low``,
       ``ota_gain_high``).
     - yes
   * - L3
     - Before START the integrator ran open with EN high from the operating point,
       and Y was kicked from 1.08 V to 1.285 V, above VDD, at the first CLK edge.
     - moderate
     - RST_N clears the EN flip-flop as well as the early phase-1 clear, so the
       integrator sits in reset from power-up.
     - ``clkgen`` bench: RSTI high before the first clock edge, inside
       ``clock_order``.
     - yes
   * - L4
     - The three sign-off corners never put slow transistors with cold and low
       supply against fast passives, or fast transistors with hot and low
       supply.
     - moderate
     - Each block's shortest bench at six crossings, outside CI.
     - ``make crossings``, table in ``doc/crossings.rst``. One row is missed
       there: ``cd_charge_error`` at ss MOS with bcs passives and 125 C
       (``crossing_cd_charge_error`` in ``signoff/pending``).
     - yes
   * - L5
     - The loop bench's arithmetic hid a phase margin of 40 deg at ss_cold, set by
       the unity-gain switch's on-resistance.
     - serious
     - Middlebrook's combination; 2 um switch, dummy on X, 1 pF.
     - ``loop`` bench, ``tests/test_loop.py``.
     - yes

seatherm datasheet
==================

seatherm is a bipolar temperature sensor macro on IHP SG13G2. It turns the die
temperature from -40 to 125 C into a count, from a 1.14 to 1.26 V supply and a 1 MHz
clock. A 1:8 bank of PMOS current sources drives an array of npn13G2 units, which gives
a base-emitter voltage VBE and the difference dVBE of one bipolar at two currents. A
first-order incremental charge-balancing converter weighs alpha times dVBE against
VBE, and its controller counts the ones of the bitstream. You read the temperature
from COUNT through one fixed transfer, and you trim each part once, at 30 C, through
the 6-bit TRIM input.

Every analog block is a hand-written SPICE subcircuit on the kit's sg13_lv devices,
npn13G2 bipolars, rppd and rhigh resistors, cap_cmim capacitors and sg13g2_stdcell
cells. The controller is SystemVerilog. The front-end core (``fe_core``) is drawn
from the kit's PyCells and is simulated from its extracted layout.


Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V.
   * - CLK
     - input
     - Conversion clock, 1 MHz, high for phase 1 and low for phase 2.
   * - RST_N
     - input
     - Asynchronous reset, active low.
   * - START
     - input
     - Sampled on falling CLK edges. A change from low to high starts a conversion,
       or restarts one that is running.
   * - OSR1, OSR0
     - input
     - Conversion length, sampled with START (see the table below).
   * - T5 to T0
     - input
     - TRIM[5:0], which sets the bank current. T5 and T4 are the exponent, T3 to T0 the
       mantissa. The default code is 100000. TRIM is not registered and must be
       held while the macro converts.
   * - COUNT14 to COUNT0
     - output
     - Number of ones in the bitstream of the last conversion, 0 to 16384.
   * - DONE
     - output
     - High when COUNT holds a finished conversion.
   * - BS
     - output
     - The last counted decision, for test.

The outputs change just after a falling CLK edge. Change START and OSR while CLK is
high, so that they are settled at the next falling edge.


Timing
------

A conversion runs N cycles of CLK. The first falling edge that finds START high after
it was low raises the internal RUN and latches OSR. The integrator is released at the
next rising edge, and each of the following N falling edges counts one decision. At
the N-th, COUNT takes the number of ones and DONE rises. DONE stays high until the
next START edge, and COUNT keeps its value until the next conversion ends or RST_N
falls.

.. list-table::
   :header-rows: 1
   :widths: 14 14 26 46

   * - OSR1, OSR0
     - Cycles N
     - Conversion time at 1 MHz
     - One count, -40 to 125 C
   * - 00
     - 128
     - 128 us
     - 5.5 to 6.0 C
   * - 01
     - 1024
     - 1.024 ms
     - 0.68 to 0.74 C
   * - 10
     - 4096
     - 4.096 ms
     - 0.17 to 0.19 C
   * - 11
     - 16384
     - 16.384 ms
     - 0.042 to 0.046 C

The conversion time runs from the falling edge that samples START to the falling edge
at which DONE rises. START must be high across at least one falling edge, so a pulse
that rises and falls between two falling edges is lost. If you hold START high, the
macro makes one conversion and waits for START to fall before it accepts another
edge.

A START edge during a conversion abandons it. RUN falls at that edge, the
integrator is held in reset for one cycle, and a new conversion with the newly
sampled OSR starts at the next falling edge, so DONE rises N + 1 cycles after the
restart edge.

RST_N low clears RUN, DONE, BS and COUNT at once and holds the integrator in reset.
After RST_N rises the macro is idle. A START that is already high when RST_N rises
is not an edge, so take START low and then high again.

The bias core settles within 0.26 us of the end of a supply ramp at every corner
(``startup`` bench, 1 us and 1 ms ramps and a zero state). No bench yet measures the
settling of the whole front end after power-up.


Reading a temperature
---------------------

A conversion of N cycles that returns COUNT gives the fraction of ones

.. math::

   \mu = \frac{\mathrm{COUNT} - 0.5}{N - 1}

which is the centre of the interval that a count started from a reset integrator can
stand for. The temperature in C is

.. math::

   T = A\,\mu + B + C\,\mu^2

with the fixed transfer of every part:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Constant
     - Value
     - Meaning
   * - alpha
     - 7
     - Cd/Cv, a ratio of whole cap_cmim units
   * - A
     - 839.0628 C
     - linear term
   * - B
     - -270.0347 C
     - offset
   * - C
     - -143.3361 C
     - quadratic term

The constants are fitted by ``tools/fit_transfer.py`` to the counts of the model's
16384-cycle conversions every degree from -40 to 125 C at the default code, with the
block runs of the typical corner (``design/balance_tt.csv``), and live in
``design/transfer.spice``, which the benches also read. The transfer therefore
follows the charge that Cd and Cv move in a cycle, which comes out a few tenths of a
percent away from the DC values of VBE and dVBE. The fit leaves at most 0.121 C over
-40 to 125 C, of which one count in 16384 is 0.05 C. The quadratic term is needed
because VBE + alpha dVBE is not flat in this kit, and a straight line would leave more
than 1 C of curvature.

For example, the 128-cycle conversion at tt and 27 C in the CI run counted 49, so
mu = 48.5/127 = 0.3819 and T = 28.15 C. One count of a 128-cycle conversion is
about 5.8 C there, so use 16384 cycles wherever a reading must be exact to a fraction
of a degree, and always to trim.


Trim at 30 C
------------

The trim sets the bank's unit current Iu, which moves VBE by NF (kT/q) ln(Iu'/Iu)
and leaves dVBE almost unchanged. A higher code gives more current, a higher VBE
and a lower reading. Each part is trimmed once, as follows:

1. Hold the die at 30 C and set TRIM to the default code 100000.
2. Run one conversion of 16384 cycles (OSR 11) and turn COUNT into a reading through
   the fixed transfer.
3. Take the error, the reading less 30 C.
4. In the trim table, find the code whose predicted shift of the reading at 30 C
   brings the reading closest to 30 C.
5. Drive that code on TRIM from then on, and wait as the next section says before
   the next START.

The trim table is one table for every part. It holds the reading at 30 C of each of
the 64 codes, predicted from both VBE and dVBE through the fixed transfer at the
typical corner. dVBE is needed as well because it moves by up to 0.39 % between the
end codes. The table is ``design/trim_table.csv``, written by ``tools/trim.py`` from
the codes table of a tt run of the model's block runs; a project row holds it to
the tt run of every CI within 0.05 C. It spans +10.42 C at code 0 to -9.02 C at
code 63. A part whose error lies beyond the table's range by more than half an end
step takes the end code on that side, and its remaining error is then larger than
half a step.

The exponent selects how many diode units share the reference current, and the
mantissa adds sink current, so

.. math::

   I_u = I_{FE}\,2^{e}\,\frac{16 + m}{64}

with e = TRIM[5:4] and m = TRIM[3:0]. The default code gives Iu = IFE, about 1 uA at
27 C, the lowest code a quarter of it and the highest code 3.875 times. The mantissa
runs from 16 to 31 sixteenths, so no step raises the current by more than 17/16 and
the reading never steps backwards across an exponent boundary.

.. figure:: trim_codes.png

   Reading at 30 C of every code less that of the default code, from the ``trim``
   bench (DC VBE and dVBE of the extracted front end) in the CI run of commit
   05b9fd7. The steps shrink along each octave of the mantissa.

At 30 C the lowest code raises the reading by at least 10.32 C and the highest
code lowers it by at least 8.92 C, with no step larger than 0.467 C and none
backwards, at every corner (table below).


Wait after a TRIM change
------------------------

After you change TRIM, wait at least 10 us before you raise START. The bank's gate
line, several pF of PMOS gate, has to follow the new code, and Q1 and Q8 follow the
bank. The wait was measured for a change between the default code and the lowest
code 000000, where the front-end currents are smallest.

The ``trim_settling`` bench steps TRIM from 100000 to 000000 and back through 1 kohm
source resistors with 1 ns edges. It contains the bias, the trim DAC, the extracted
core and the steering switches, with the integrator's capacitors and the top-level
wiring on Q1 and Q8, in two copies, one in each steering configuration. It takes VBE
at Q8 and dVBE as the difference of Q1 at 8 Iu and at Iu. A value has settled when it
stays within the equivalent of 0.05 C of its final value. The band comes from the
fixed transfer at that final value, 128 to 233 uV of VBE and 13 to 22 uV of dVBE,
because the reading moves by 0.21 to 0.39 C per mV of VBE between -40 and 125 C
(about 0.28 C per mV at 30 C) and by 2.3 to 3.7 C per mV of dVBE.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Settling to 0.05 C
     - tt, 27 C
     - ss_cold, -40 C
     - ff_hot, 125 C
   * - 100000 to 000000
     - 1.07 us
     - 1.13 us
     - 0.94 us
   * - 000000 to 100000
     - 2.56 us
     - 2.45 us
     - 2.56 us

These figures come from ``signoff sim signoff/seatherm.toml trim_settling --corner
CORNER``, run once at each corner when the bench was added, with the extracted core.
The bench holds each steering configuration still, whereas in a running macro the
steering swaps every half cycle, and it has no mismatch. A copy of the bench that
stepped to the highest code 111111 instead settled in 2.52 us at tt and 2.32 us at
ss_cold (one run each), so the lowest code is not slower than the other end. The
10 us stated above is about four times the longest settling measured, as margin for
what the bench leaves out.


Electrical characteristics
--------------------------

The corners are tt (typical MOS and passives, 1.2 V, 27 C), ss_cold (slow MOS, worst
case rppd, cap_cmim and npn13G2, 1.14 V, -40 C) and ff_hot (fast MOS, best case
passives and npn13G2, 1.26 V, 125 C). Where a row names temperatures, each corner's
process and supply are run at those temperatures. The TRIM code is the default
unless a row says otherwise.

The source column tells what was simulated. *Extracted* means fe_core from its
extracted layout (signoff's extraction with the npn13G2 self-heating network turned
off, as in the schematic) and every other block from its schematic. *Schematic*
means a bench without fe_core. *Layout* means a measurement of the drawn GDS. The
run column is *CI* for the CI run of commit 7cdcb85 on 2026-12-26, which ran
``signoff run`` on ``signoff/seatherm.toml`` and ``signoff/fe_core.toml``. Its figures
are in each configuration's ``report.json`` and ``spec/values.csv``, and the
per-corner values of the conversion bench in its run logs. *Sim* is ``signoff sim
signoff/seatherm.toml loop --corner C --at temp=-40,27,125`` on commit b543a9d, whose
circuit the CI run shares, because CI runs the loop bench at 27 C only at tt. Limits
are the specification's, or the project's own where marked (p).

.. list-table::
   :header-rows: 1
   :widths: 26 14 9 9 9 8 9 8 8

   * - Characteristic
     - Conditions
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Unit
     - Source
     - Run
   * - Reading error of a 128-cycle conversion, untrimmed
     - -40 / 27 / 125 C
     - 0.73 / 2.49 / 0.42
     - 0.73 / 3.26 / 0.42
     - 0.73 / 2.49 / 0.42
     - at most 7 (tt), 13
     - C
     - extracted
     - CI
   * - COUNT of that conversion
     - -40 / 27 / 125 C
     - 37 / 49 / 66
     - 37 / 48 / 66
     - 37 / 49 / 66
     -
     - of 128
     - extracted
     - CI
   * - Power while converting, analog blocks (the controller's share is below)
     - -40 / 27 / 125 C
     - 31.2 / 39.2 / 52.8
     - 25.8 / 32.6 / 43.1
     - 37.8 / 47.2 / 66.2
     - at most 85 (tt, 27 C)
     - uW
     - extracted
     - CI
   * - Controller power, routed netlist at the activity of a conversion
     - 1.2 V, 25 C
     - 1.06
     -
     -
     - in the power row
     - uW
     - layout (OpenSTA)
     - CI
   * - Error after one-point trim at 30 C, 16384-cycle conversions
     - -40 to 125 C, every 5 C
     - 0.29
     - 0.85
     - 0.63
     - at most 2.5 (1.5 stretch)
     - C
     - model
     - CI
   * - Trim code taken at 30 C
     - default 32
     - 32
     - 26
     - 33
     -
     -
     - model
     - CI
   * - Model count against the transistor count, 128 cycles
     - -40 / 27 / 125 C
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
     - at most 1
     - count
     - model and extracted
     - CI
   * - Trim range, lowest code above the default
     - 30 C
     - 10.42
     - 10.32
     - 10.47
     - at least 8
     - C
     - extracted
     - CI
   * - Trim range, highest code below the default
     - 30 C
     - 9.02
     - 8.92
     - 9.10
     - at least 8
     - C
     - extracted
     - CI
   * - Largest trim step
     - 30 C
     - 0.467
     - 0.462
     - 0.464
     - at most 0.6
     - C
     - extracted
     - CI
   * - Largest trim step, 10 mismatch samples
     - 30 C
     - 0.492
     -
     -
     - at most 0.6 (p)
     - C
     - extracted
     - CI
   * - Backward trim steps, nominal and 10 mismatch samples
     - 30 C
     - 0
     - 0
     - 0
     - none (p)
     -
     - extracted
     - CI
   * - Reading shift over 1.14 to 1.26 V
     - 27 C
     - 0.037
     - 0.047
     - 0.035
     - at most 0.3
     - C
     - extracted
     - CI
   * - dVBE ratio spread before trim, sigma/mean of 30 mismatch samples
     - 27 C
     - 0.204
     -
     -
     - at most 0.25
     - % of dVBE
     - extracted
     - CI
   * - dVBE at the end codes against the default code
     - -40 and 125 C
     - 0.389
     - 0.384
     - 0.366
     - at most 0.5 (p)
     - % of dVBE
     - extracted
     - CI
   * - Reading error from a 100 mW source 200 um away, worst angle
     -
     - 0.0054
     - 0.0028
     - 0.0094
     - at most 0.05
     - C
     - layout and extracted
     - CI
   * - Settling after a TRIM change to and from the lowest code
     - to 0.05 C
     - 2.56
     - 2.45
     - 2.56
     - at most 10 (p)
     - us
     - extracted
     - CI
   * - OTA loop phase margin, worst of the five loop configurations
     - -40, 27 and 125 C
     - 65.0
     - 66.9
     - 62.6
     - at least 60
     - deg
     - schematic
     - sim
   * - OTA DC gain at Y = VCM - 0.2 V and VCM + 0.2 V
     - -40 and 125 C
     - 63.4
     - 62.5
     - 64.1
     - at least 60 (p)
     - dB
     - schematic
     - CI
   * - Bias settling after a supply ramp
     -
     - 0.17
     - 0.26
     - 0.11
     - at most 20
     - us
     - extracted
     - CI
   * - Front-end core area
     -
     - 7155
     -
     -
     - reported
     - um2
     - layout
     - CI

At tt the error after trim is largest at -40 C (0.29 C). At ss_cold and ff_hot it
grows towards 125 C (0.85 and 0.63 C), because the trim corrects a corner's offset
with a PTAT step of VBE. It stays within the stretch figure of 1.5 C at every corner.

Mismatch adds a random term that the trim does not remove. ``make mismatch`` ran
10 dies at tt, each with one draw of the kit's mismatch models carried to every block
run of that die, through the same trim and sweep (``doc/mismatch.rst``, run on
commit 7cdcb85 on 2026-12-26). The error after trim had a mean of 0.34 C and a
standard deviation of 0.23 C, so mean + 3 sigma is 1.02 C. Ten samples fix sigma
only to about a quarter, so take the figure as an estimate.

.. figure:: trimmed_error.png

   Error after the one-point trim at 30 C at each corner, from the model with the
   block runs of that corner (``model_error``), self-heating included.

The 128-cycle error is mostly quantisation, since one count is 5.5 to 6 C. Every
corner counts alike except ss_cold at 27 C, which counts one fewer. The
specification's phase margin row is judged at each corner's own temperature, where
it reads 67.1, 66.9 and 62.6 deg. The front-end core passed DRC with no violation
in the kit's KLayout deck (density and antenna rules are not run on a lone cell) and
LVS with 50 devices and 7 ports matched.

No transistor run carries the npn13G2 self-heating. The model adds it back in the
trimmed error from DC sweeps with and without it, where it lowers dVBE by 18 to
24 uV at tt (about 0.04 %), and leaves it out where it is compared with the
transistors.


Circuit
-------

Bias
~~~~

A self-biased beta multiplier in weak inversion sets the current. Its NMOS pair has
a 1:8 ratio (``xmn2`` is eight fingers of ``xmn1``), so the rppd resistor of about
70 kohm carries

.. math::

   I = \frac{n\,(kT/q)\,\ln 8}{R}

about 1 uA at 27 C, proportional to absolute temperature apart from the resistor's
own coefficient. NMOS cascodes keep the pair's drain voltages from following VDD,
which moved a plain multiplier by 3.6 % over 1.14 to 1.26 V and moves this one by
0.42 %. The PMOS mirror devices are 8 um long for output resistance. Three 1:1
outputs feed the trim DAC (IFE), the OTA (IOTA) and the VCM reference (IVCM). A
start-up branch senses the mirror gate through a weak 40 um NMOS stack and injects
current into the cascode gate line through a PMOS while the core is off. Once the
core runs, the injector carries at most 0.55 nA (ff_hot). It is a PMOS because an off
NMOS injector leaks 2.6 % of the core current at ff_hot.

Trim DAC and front-end core
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``fe_trim`` mirrors IFE into cascoded NMOS sinks (1 um by 4 um units): sixteen fixed
units and 1, 2, 4 and 8 units switched by T0 to T3. The sinks draw from the bank's
gate line VBANK through diode-connected PMOS units identical to the bank's, 8, 4, 2
or 1 of them as the exponent selects, each through a 12 um by 0.3 um switch, so the
bank current follows the unit count with equal drops. Each sink group has its own
cascode and the reference is a stacked diode, because without them Iu came out 1.24
times IFE and followed the supply.

``fe_core`` holds nine identical PMOS units (10 um by 8 um) and nine identical
npn13G2 units (Nx = 4). The centre PMOS unit gives I1 = Iu and the eight ring units
give I8 = 8 Iu. The centre bipolar is Q1 and the eight ring bipolars in parallel are
Q8. The units are long enough to stay saturated with 0.34 V across them at the top
code at ss_cold, where Q1 at 8 Iu reaches about 0.8 V and leaves no room for a
cascode, and their 80 um2 of gate keeps the unit current spread under about 0.35 %,
which is 0.18 % on dVBE. Nx = 4
keeps series resistance and self-heating each under 0.1 % of dVBE.

dVBE comes from one bipolar at two currents,

.. math::

   \Delta V_{BE} = V_{BE}(Q_1, 8 I_u) - V_{BE}(Q_1, I_u) = N_F\,\frac{kT}{q}\,\ln 8

so the kit's independent 10 % area draw on each npn13G2 cancels, and only the 1:8
ratio of the PMOS bank remains. dVBE agrees between the corners within 0.13 %,
while VBE moves with the corner by up to 8 mV.

.. figure:: fe_dc.png

   VBE (Q8 at 8 Iu) and dVBE (Q1 at 8 Iu less Q1 at Iu) at the default code, from
   ``signoff sim signoff/seatherm.toml fe_dc --corner CORNER`` at tt, ss_cold and
   ff_hot (each corner's process and supply over the whole temperature range), with
   the extracted core, run once each when this datasheet was written.

``fe_steer`` swaps the two currents every half cycle with four PMOS switches. The I8
switches are eight times as wide as the I1 switches, so the drops are alike (about
25 mV at the top code at ss_cold), and all are 0.13 um long to keep their channel
charge small.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 16 38

   * - Phase
     - CLK
     - Q1 carries
     - Q8 carries
     - Used for
   * - 1
     - high
     - 8 Iu
     - Iu
     - Cd samples Q1 at 8 Iu
   * - 2
     - low
     - Iu
     - 8 Iu
     - Cd takes the step of Q1 (dVBE), Cv takes Q8 (VBE)

Every swap moves the I8 drains and the I1 drain 55 mV apart and would kick VBANK
through the bank's gate-drain overlap. An off PMOS (``xkick``, 38 um) with its gate on
VBANK and its source and drain on Q8 adds the overlap of seven more units on the side
that moves with I1, so the kicks cancel. It sits on Q8 because its p+ diffusion leaks
a few nA at 125 C, which on I1 moved dVBE by 0.6 % at the lowest code.

Integrator and OTA
~~~~~~~~~~~~~~~~~~

``sc_int`` holds 30 fF cap_cmim units: Cd is seven units with its bottom plate on Q1,
Cv is one unit, and Cint is six units between X and Y, so alpha = Cd/Cv = 7. In phase
1 the OTA is in unity gain through P1E, which stores its offset on X, while Y floats.
About 40 ns into the phase the comparator compares Y with VCMP and latches D. The
capacitor that D selects (Cv for D = 1, Cd for D = 0) then joins X, and the other
is parked at VCMP. In phase 2 the OTA drives Y through P2, the steering swaps and
the selected capacitor's bottom plate steps. Y rises by

.. math::

   \Delta Y_d = \alpha\,\Delta V_{BE}\,\frac{C_u}{C_{int}}

in a Cd cycle (64 mV at 27 C) and falls by VBE Cu/Cint in a Cv cycle (105 mV). Over N
cycles the charge balances when COUNT/N = alpha dVBE / (VBE + alpha dVBE), the
fraction that the transfer maps to temperature. The unit of 30 fF keeps Q1's node,
which Cd loads, settling to 1e-4 of a step within a half cycle at the lowest code at
ss_cold, where Iu is about 0.17 uA. With six units of Cint, Y steps by about 0.1 V
about VCMP and stays within VCM +- 0.2 V, where the OTA holds 60 dB. The switches on
X and Y are NMOS, because a p+ diffusion on those nodes would leak 56 to 81 pA per um
at 125 C, and Cv's bottom plate has a PMOS beside its NMOS to pass Q8 at ss_cold. The
unity-gain switch is 2 um wide, so that its on-resistance with the load on X leaves no
pole near the loop's crossover at ss_cold. A 0.85 um dummy switch on X, driven by an
inverter of P1E inside sc_int, takes back the channel charge that it leaves on X as it
opens.

.. figure:: conversion_start.png

   The first cycles of a transistor-level conversion at tt and 27 C: the deck that
   ``signoff sim`` wrote for the conversion bench at tt with the extracted core, set
   to 27 C, cut to 12 us and saving these nodes, run on commit 7cdcb85. START rises at 1.7 us
   and is sampled at 2.5 us. The bits on top are the decisions that the controller
   counts at each falling CLK edge.

The OTA is a single-ended folded cascode with NMOS inputs (8 um by 2 um, 4 uA each from
an 8 uA tail) and 0.75 uA in each output branch. Every stacked device works in weak
inversion, and rppd resistors set the cascode headroom. Its DC gain stays at 62.5 dB
or more at Y = VCM +- 0.2 V at every corner from -40 to 125 C, and 60 dB costs about
0.15 C after trim. A 1 pF cap_cmim on the output keeps the phase margin at 62.6 deg
or more in all five loop configurations (phase 1 with both plates parked, with Cd and
with Cv joined to X, phase 2 with Cd and with Cv) from -40 to 125 C at every corner. The
loop bench breaks the loop at the OTA's inverting input and combines a voltage and a
current injection there into the loop gain by Middlebrook's method.

VCM reference
~~~~~~~~~~~~~

An rppd divider of seventeen 68 kohm units sets VCM to 8/17 of VDD (0.565 V at 1.2 V)
with 1 pF of decoupling. A replica divider and an NMOS source follower give VCMP, the
parking level of the unselected top plate and the comparator's reference. Because the
replica has a divider of its own, the parked plates do not reach VCM, which moves by
at most 1.7 uV between half cycles.

Comparator
~~~~~~~~~~

A StrongARM latch with PMOS inputs (1 um by 0.13 um) and an SR latch of two NOR3
cells give D. The small input keeps the kick on the floating Y near 8 mV. Evaluation
and reset both happen in phase 1 while Y floats, so the reset returns that charge,
and Y moves by at most 5.9 uV across one comparison. The latch resolves 1 mV in about
1 ns.

Clock generator
~~~~~~~~~~~~~~~

``clkgen`` builds the phases from CLK with 101 sg13_lv devices of its own, drawn as
gates at transistor level. Each non-overlap gap is one RC stage of rhigh and
cap_cmim (about 100 kohm and 37 fF, 4 ns), and each stage's receiver drives the next
resistor itself. In phase 1 the strobe chain waits about 40 ns for the OTA to settle
in unity gain, allows about 9 ns for the decision, and opens a 4 ns gap between the
selected plate leaving VCMP and joining X. When P1E falls, the three nodes of that
chain are set high at once, so the chain resets in one burst rather than a
cascade. Two cross-coupled NOR gates drive the steering make-before-break inside
the middle gap. A latch that is open while P1E is high takes RUN into EN, and RST_N
clears it, so the integrator sits in reset from power-up until the first
conversion. The generator draws about 0.7 uA at tt.

Controller
~~~~~~~~~~

``rtl/seatherm_ctrl.sv`` acts on falling CLK edges, while the analog side is in phase
2. It detects the START edge, latches OSR, raises RUN, registers each decision on BS,
counts the ones and raises DONE after N cycles. In simulation it runs inside ngspice
through d_cosim and Verilator and draws no current, so its share of the power is not
in the figures above.


Drawn core
----------

.. figure:: fe_core_layout.png

   fe_core as drawn by ``layout/fe_core.py``: the PMOS bank (top) and the npn13G2
   array (bottom), 74.20 um by 96.43 um.

``layout/fe_core.py`` draws fe_core with klayout.db from the kit's PyCells. The bank
is a 5 by 5 field of identical PMOS units, I1 at the centre, the eight I8 units
around it and sixteen dummies tied off in the outer ring, each unit on its own
active area inside one n-well. The npn13G2 array is the same pattern beside it, Q1 at
the centre. In each group the single unit and the ring of eight share one centroid,
so a linear temperature or stress gradient cancels, and the quadratic residue of a
100 mW source 200 um away reads 0.0094 C or less. The ring units of each group are
wired alike, and substrate ties keep every N+ area within 2.1 um of a tie (LU.b
allows 20 um). The core measures 7155 um2 and carries 258.6 fF of extracted wiring
capacitance, 138 fF of it on VBANK and 54 fF on Q8.

signoff writes each extracted npn13G2 back with ``nx`` alone, so the project
simulates its own copy of that extraction with ``selft=0`` restored on each of the 9
working bipolars and without the 32 tied-off dummies, which carry nothing
(``tools/extracted_selft.py``). Wire resistance is not extracted.


Known limits
------------

- The power figures leave out the controller, which draws no current in d_cosim.
- At slow MOS with best-case passives, 1.14 V and 125 C, a crossing that the corners
  leave out, the Q1 step that Cd samples is 0.0214 % off the DC dVBE, against the
  project's 0.01 % (see the Crossings document).
- The transistor runs leave out the npn13G2 self-heating, as the electrical
  characteristics say.
- No noise figure is given. ngspice's devices are silent in transient, and no
  estimate from ``.noise`` has been made.

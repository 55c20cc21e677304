# seatherm

seatherm is a bipolar temperature sensor macro on IHP SG13G2 for automotive and
industrial chips. It turns the die temperature from -40 to 125 C into a count, with a
target accuracy of 2.5 C after a one-point trim at 30 C, from a 1.14 to 1.26 V supply
and a 1 MHz clock. Every analog block is a hand-written SPICE subcircuit on the kit's
sg13_lv devices, npn13G2 bipolars, rppd resistors and cap_cmim capacitors, and the
controller is synthesisable SystemVerilog that runs inside ngspice through d_cosim.
The front-end core (fe_core, the PMOS bank and the npn13G2 array) is drawn by a
klayout.db script from the kit's PyCells, and every bench simulates it from its
extracted layout; the other blocks are simulated from their schematics.

## How it works

A first-order incremental charge-balancing converter integrates either alpha times
dVBE or minus VBE in each 1 us cycle, depending on the previous decision. The fraction
of ones is

    mu = alpha*dVBE / (VBE + alpha*dVBE)

and the reading is T = A*mu + B + C*mu^2. The constants live in
`design/transfer.spice`, fitted by `tools/fit_transfer.py` on the `fe_dc` sweep of
the front end (`make transfer`). A conversion of N cycles that returns COUNT reads
mu = (COUNT - 0.5)/(N - 1), the centre of the interval that a count started from a
zero state can stand for.

dVBE comes from one bipolar unit at two currents, so the kit's area draw on each
npn13G2 cancels. The front end has a 3x3 PMOS bank and a 3x3 npn13G2 array with the
same common-centroid pattern: the centre unit makes I1 and Q1, the eight ring units
make I8 and Q8, and each array sits in a ring of dummies. Steering swaps the two
currents every half cycle, so Q1 gives dVBE and Q8 gives VBE at one centroid.

```
            TRIM[5:0]
               |
  bias --IFE--> fe_trim --VBANK--> fe_core bank --I1,I8--> fe_steer --> Q1, Q8 (npn array)
   |                                                                     |
   +--IOTA--> ota <--X-- sc_int (Cd on Q1, Cv to Q8, Cint) --Y--> comparator --D--+
   +--IVCM--> vcm --VCM, VCMP-->                                                   |
                                                                                   v
  CLK --> clkgen (phases, strobe, steering, path gating) <--RUN-- seatherm_ctrl <--+
                                                                   |
                                                       COUNT[14:0], DONE, BS
```

![fe_core layout: the 3x3 PMOS bank in its dummy ring (top) and the 3x3 npn13G2 array in its dummy ring (bottom), 74.2 x 96.4 um](doc/fe_core_layout.png)

The picture is `doc/fe_core_layout.png`, drawn from `build/layout/fe_core.gds` by
`layout/fe_core_png.py` (`make layout-png`). The bank (top) has I1 at the centre and
the eight units of I8 around it, each MOS unit on its own active area; the array
(bottom) has Q1 at the centre and Q8 around it. Both sit in rings of dummy units,
with substrate and n-well ties, and the ports are labelled on metal in the top cell.

| Cell | File | Contents |
|---|---|---|
| bias | `analog/bias.spice` | beta multiplier with an rppd resistor, PMOS start-up injector |
| fe_trim | `analog/fe_trim.spice` | floating-point trim DAC, Iu proportional to 2^e*(16 + m)/16 |
| fe_core | `analog/fe_core.spice`, `layout/fe_core.py` | 3x3 PMOS bank and 3x3 npn13G2 array in dummy rings, drawn and extracted |
| fe_steer | `analog/fe_steer.spice` | make-before-break steering switches, and an off PMOS on Q8 whose overlap to VBANK cancels the charge that each swap kicks into VBANK |
| vcm | `analog/vcm.spice` | common-mode reference near 0.55 V |
| ota | `analog/ota.spice` | single-ended folded cascode, NMOS inputs |
| sc_int | `analog/sc_int.spice` | Cd = 7 Cu, Cv = Cu, Cint on cap_cmim units, NMOS switches |
| comparator | `analog/comparator.spice` | StrongARM latch and SR latch |
| clkgen | `analog/clkgen.spice` | phases, strobe, steering and path gating from kit cells; RST_N also holds the integrator in reset |
| seatherm_ctrl | `rtl/seatherm_ctrl.sv` | sequencing and counting |
| seatherm | `analog/seatherm.spice` | the top, which the benches include |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| CLK | input | 1 MHz conversion clock |
| RST_N | input | asynchronous reset, active low |
| START | input | sampled on falling CLK edges; a change from low to high starts or restarts a conversion and clears DONE, so START must be held high across at least one falling edge |
| OSR[1:0] | input | 128, 1024, 4096 or 16384 cycles, sampled with START |
| TRIM[5:0] | input | exponent TRIM[5:4], mantissa TRIM[3:0], default 100000 |
| COUNT[14:0] | output | number of ones in the bitstream |
| DONE | output | COUNT valid until the next START |
| BS | output | bitstream, for test |

## Results

Every figure below comes from the schematic (transistors with estimated wire loads;
no layout is drawn yet) in the `signoff run signoff/seatherm.toml` of the CI run of
2026-12-25 (`.ci/run` in a fresh clone), and is the worst over the three corners (tt
at 1.2 V and 27 C, ss_cold at 1.14 V and -40 C, ff_hot at 1.26 V and 125 C) and over
the temperatures that a row names. The model, the layout, the gradient tool
and the controller's bench and flow are not built yet, so their rows stand in
`signoff/pending`.

| Row | Limit | Result | Status |
|---|---|---|---|
| conversion_typical: 128-cycle error at tt, -40/27/125 C | 7 C | 2.21 / 1.15 / 1.56 C | met |
| conversion_corners: 128-cycle error, every corner | 13 C | 4.61 C (ss_cold at 27 C) | met |
| power at tt, 27 C | 85 uW | 40.7 uW (transistors only) | met; the controller's share is pending |
| trim_range_down, trim_range_up at 30 C | 8 C | 10.35 C, 8.94 C | met |
| trim_step at 30 C | 0.6 C | 0.468 C | met |
| supply_sensitivity at 27 C | 0.3 C | 0.047 C | met |
| dvbe_spread, 30 samples at 27 C | 0.25 % | 0.140 % | met on the schematic; the row is for the extracted layout |
| integrator_phase_margin | 60 deg | 74.4 deg | met |
| bias_startup | 20 us | 0.26 us | met |
| trimmed_error, model_match, gradient_residue | | | not built |
| logic_bench, logic_reset, flow rows | | | not built |

The project adds rows of its own for the findings of the design review:

| Row | Limit | Result | Status |
|---|---|---|---|
| count_match: Cv cycles against COUNT | 0 | 0 | met |
| trim_monotonic: backward trim steps | 0 | 0 | met |
| trim_code_dvbe: dVBE at the end codes, -40 and 125 C | 0.5 % | 0.389 % | met |
| cd_charge_error: sampled Q1 step against DC dVBE | 0.01 % | 0.071 % | not met (pending) |
| steering_order: steering after the top plate opens | 0 ns | 4.3 ns | met |
| comparator_kickback: Y shift across one comparison | 30 uV | 5.9 uV | met |
| ota_gain_low, ota_gain_high at -40 and 125 C | 60 dB | 60.04 dB, 59.04 dB | high side not met at ss models and 125 C (pending) |
| vcm_quiet: VCM change between half cycles | 5 uV | 0.6 uV | met |
| clock_order, comparator_decision, controller_cosim | 1 | 1 | met |

At tt the counts are 37, 49 and 66 of 128 at -40, 27 and 125 C, and the power is 32,
41 and 55 uW.

## Simulation time

A 128-cycle conversion is a transient of 131 us of the whole transistor netlist (about
460 MOS devices and 25 bipolars) with the controller in d_cosim. Device evaluation
takes most of the time, and every clock edge needs a few hundred timepoints. The
conversion deck uses ngspice's gear integration with reltol = 1e-4 and a 20 ns
maximum step. Looser tolerances stopped runs on Q1 at a steering swap (see
`doc/design_notes.rst`).

| Run at ss_cold (-40 C), one ngspice thread | CPU time |
|---|---|
| 16 cycles (19 us of transient) | 220 s |
| 128 cycles (131 us of transient) | 1558 s |

Both were timed with `/usr/bin/time` on copies of the conversion deck that signoff
wrote for tt, with the ss_cold model corners, 1.14 V and -40 C put in by hand, on
this machine's 8-core host with other runs beside them. They were made before the
PMOS was added to Cv's bottom-plate switch, which adds one device. The target of
about 5 minutes for a 128-cycle conversion is not met. CI runs nine such
conversions (three corners at three temperatures), eight at a time, each in 15 to 30
minutes, and `make check` took 43 minutes on 8 cores in the CI run of 2026-12-25.

## Using it

You need the tools of this machine kind: ngspice 45 with d_cosim, Verilator,
Icarus Verilog, Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command, which is installed on the machine and
is not part of this repository. Only a last line of `SIGNOFF PASS` from `signoff`
is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | builds the controller and runs one 128-cycle transistor-level conversion at 27 C (`make demo TEMP=-40` for another temperature), then prints COUNT and the reading; it takes 15 to 25 minutes |
| `make check` | what CI runs: the unit tests, the controller test in Icarus, and `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |
| `make rtl` | builds the controller into `build/rtl/seatherm_ctrl.so` with `ngspice vlnggen` |
| `make transfer` | refits `design/transfer.spice` from `design/fe_dc_tt.csv` |
| `signoff sim signoff/seatherm.toml BENCH --corner tt` | runs one bench at one corner while you work |

`.ci/run` installs what it needs from Debian's packages, checks the tools that come
with the machine, and calls `make check`.

## Documents

- `doc/design_review.rst`: the findings of the plan's reviews, with the test that covers each.
- `doc/design_notes.rst`: failures met during the design, with cause and fix.
- `signoff/pending`: every figure not yet met and every part not yet built, with its reason.

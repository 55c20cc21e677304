# seatherm

seatherm is a bipolar temperature sensor macro on IHP SG13G2 for automotive and
industrial chips. It turns the die temperature from -40 to 125 C into a count, with an
accuracy of 2.5 C after a one-point trim at 30 C, from a 1.14 to 1.26 V supply and a
1 MHz clock. Every analog block is a hand-written SPICE subcircuit on the kit's sg13_lv
devices, npn13G2 bipolars, rppd resistors and cap_cmim capacitors, and the controller is
synthesisable SystemVerilog that runs inside ngspice through d_cosim. The front-end core
(fe_core, the PMOS bank and the npn13G2 array) is drawn by a klayout.db script from the
kit's PyCells, and every bench simulates it from its extracted layout.

## Key figures

The figures are the worst over the corners (tt at 1.2 V and 27 C, ss_cold at 1.14 V and
-40 C, ff_hot at 1.26 V and 125 C), from the CI run of commit 7cdcb85.
`doc/verification.rst` gives every row with the run that made it.

| Figure | Limit | Result | Source |
|---|---|---|---|
| Temperature range | -40 to 125 C | -40 to 125 C | |
| Error after a one-point trim at 30 C, 16384 cycles, each corner | 2.5 C | 0.29 / 0.85 / 0.63 C at tt / ss_cold / ff_hot | model with block runs on the extracted core |
| The same with mismatch, mean + 3 sigma of 10 dies at tt | | 1.02 C | `make mismatch` on commit 7cdcb85, `doc/mismatch.rst` |
| Error of a 128-cycle conversion, tt / every corner | 7 C / 13 C | 2.49 C / 3.26 C | transistors |
| Model against transistors, 128-cycle count, nine points | 1 count | 0 at every point | model and transistors |
| Power at tt, 27 C, controller included | 85 uW | 40.27 uW (39.21 analog, 1.06 controller) | transistors and the routed controller |
| Supply sensitivity, 1.14 to 1.26 V | 0.3 C | 0.047 C | transistors |
| Trim range down / up at 30 C, largest step | 8 C each, 0.6 C | 10.32 / 8.92 C, 0.467 C | transistors |
| dVBE spread, 30 mismatch samples | 0.25 % | 0.204 % | transistors |
| Conversion time, 128 / 16384 cycles at 1 MHz | | 128 us / 16.4 ms | |
| Drawn front-end core | | 74.2 x 96.4 um | layout |

## How it works

A first-order incremental charge-balancing converter integrates either alpha times
dVBE or minus VBE in each 1 us cycle, depending on the previous decision. The fraction
of ones is

    mu = alpha*dVBE / (VBE + alpha*dVBE)

and the reading is T = A*mu + B + C*mu^2. The constants live in
`design/transfer.spice`, fitted by `tools/fit_transfer.py` to the counts that the
real-number model gives every degree from -40 to 125 C at the default code with the
typical corner's block runs (`design/balance_tt.csv`, `make transfer`), so they follow
the charge that Cd and Cv move in a cycle rather than the DC values of VBE and dVBE.
A conversion of N cycles that returns COUNT reads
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

The drawn front-end core, from `build/layout/fe_core.gds` (`make layout-png`): the
bank (top) has I1 at the centre and the eight units of I8 around it, the array
(bottom) has Q1 at the centre and Q8 around it, and both sit in rings of dummy units.

## Using it

You need the tools of this machine kind: ngspice 45 with d_cosim, Verilator, Icarus
Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
KLayout with its Python module, Magic and Netgen, Python 3 with NumPy (and matplotlib
for the plots), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off command, which is installed on the machine and is not part of this repository.
Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | builds the controller and the extracted core and runs the `conversion` bench at 27 C (`make demo TEMP=-40` for another temperature): one 128-cycle transistor conversion that prints the simulated time every 10 us, then the model's block runs and its own conversion; it prints COUNT, the model's count and the reading, in about 13 minutes of CPU at tt (the conversion at tt, 27 C took 763 s of CPU with nine at once on eight cores in the CI run of commit 7cdcb85) |
| `make check` | what CI runs: the unit tests, the controller test in Icarus and Verilator, the layout and its extraction, the controller's flow, and `signoff run` whole on each configuration in `signoff/`, then the time of each bench and `signoff/pending`; 26 minutes on 8 cores and 164 minutes of CPU in the CI run of commit 7cdcb85 |

`.ci/run` installs what it needs from Debian's packages and PyPI, checks the tools that
come with the machine, calls `make check`, and prints its CPU time at the end. The other
targets, the benches and their cost are in `doc/verification.rst`.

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

## Documents

- `doc/datasheet.rst`: the user guide and datasheet, with its plots made by `tools/plots.py`.
- `doc/verification.rst`: the sign-off figures, the layout, model and controller checks, the simulation time and the CI budget.
- `doc/design_review.rst`: the findings of the plan's reviews, with the test that covers each.
- `doc/design_notes.rst`: failures met during the design, with cause and fix.
- `doc/crossings.rst`: each block's shortest bench at the six crossings.
- `doc/mismatch.rst`: the error after trim of mismatch samples, made by `make mismatch`.
- `signoff/pending`: every figure not yet met and every part not yet built, with its reason.

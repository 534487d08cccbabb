# Varinga

Varinga is an 8-bit, 20 MS/s pipelined ADC on IHP SG13G2 for the receive channel of a wearable
ultrasound patch. It runs from one 1.2 V supply (1.08 to 1.32 V, 0 to 70 C), sleeps between
pulse-echo bursts with every amplifier parked, and converts from the second clock after it wakes.
Its amplifiers are self-biased ring amplifiers whose bias resistor is a CMOS transistor pair
(after the main-path ringamp of Lagos et al., "A Single-Channel, 600Msps, 12bit, Ringamp-Based
Pipelined ADC in 28nm CMOS", 2017 Symposium on VLSI Circuits, section "Architecture and
Main-Path Ringamp Structure"). A replica (ringamp_bias) regulates the gates of every such
resistor, so the output stages settle in weak inversion at each corner. Each stage's gain error
is then first order, and a test mode measures the weights of stages 1 and 2 for reconstruction.

```
 vinp/vinm -> bootstrap switches -> stage 1 -> stage 2 -> ... -> stage 6 -> 2-bit flash
                                       |          |                 |           |
                                    d1h,d1l    d2h,d2l           d6h,d6l     f2,f1,f0
                                       +----------+--------+--------+-----------+
                                                           v
 clk, en -> clockgen -> p1*, p2*            varinga_logic: align, reconstruct, dither,
 en -> ringamp_bias -> vbh, vbl, vch, vcl   test mode -> dout[7:0], trim_w1, trim_w2
```

Each stage is a pseudo-differential 1.5-bit flip-around MDAC (Cs = Cf = 100 fF a side in
stage 1, 50 fF in stages 2 to 6) with one ringamp a side and a two-stage dead-zone ringamp for
the common mode. The full scale is +-0.6 V differential (1 LSB = 4.6875 mV), with VCM = vdd/2
and VREFP, VREFN = VCM +- 0.3 V from the board. The stage-1 MDAC is drawn in Magic
(layout/mdac1.tcl, 7,499 um2 in `signoff run signoff/mdac1.toml` on commit 8caa4b4) and every bench that names it simulates its extracted netlist
(capacitance only); the other blocks are simulated as schematics with junction areas and
estimated wire loads. doc/datasheet.md describes the pins, timing and test mode.

## Results

Each figure names its run: the bench, the corner and the commit of a `signoff` run, on the
extracted stage-1 MDAC and the other blocks' schematics. signoff/pending lists every row that is
not met, with its best figure and its reason.

| Row | Limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| sine_codes | at most 2 LSB | 1 LSB | | | |
| active_power | at most 2 mW | 0.70 mW | | | |
| trim_weights | at most 1 LSB | 0.36 LSB | **1.07 LSB** | **13.97 LSB** | 0.35 LSB |
| ramp_codes | at most 2 LSB | 0 LSB | **3 LSB** | **7 LSB** | 0 LSB |
| trim_weights_mismatch | at most 1 LSB | 0.06 to 0.26 LSB (3 samples) | | | |
| ramp_codes_mismatch | at most 2 LSB | 0 LSB (3 samples) | | | |
| trim_weights_ten_samples | at most 1 LSB | 0.02 to 0.30 LSB (10 samples) | | | |
| trim_stage3_steady | 0 changes | 0 | 0 | 0 | 0 |
| trim_stage3_steady_mismatch | 0 changes | 0 (10 samples) | | | |
| wake_first_sample, -0.53 V and +0.53 V | at most 1 LSB | 0, 0 LSB | 0, 0 LSB | 1, 1 LSB | 0, 0 LSB |
| residue_linearity | at most 1.5 mV | 0.57 mV | **15.0 mV** | **75.1 mV** | 0.65 mV |
| residue_linearity_mismatch | at most 1.5 mV | **4.84 mV** (0.30 to 4.84 in 8 samples) | | | |
| residue_settling | at most 1.0 mV | 0.54 mV | **17.6 mV** | **no figure** (still moving) | 0.063 mV |
| residue_settling_typical_low_cold: typical at 1.08 V and 0 C | at most 1.0 mV | **2.91 mV** | | | |
| residue_linearity_typical_low_cold: typical at 1.08 V and 0 C | at most 1.5 mV | **1.68 mV** | | | |
| loop_stability | at least 45 deg | 73.0 deg | 76.2 deg | 76.9 deg | 77.3 deg |
| loop_stability_stage | at least 45 deg | 73.4 deg | 78.3 deg | 78.8 deg | 75.8 deg |
| cmfb_stability | at most 25 mV | 18.2 mV | **59.2 mV** | **67.2 mV** | **28.2 mV** |
| cmfb_stability_stage | at most 25 mV | 7.6 mV | 7.9 mV | **55.7 mV** | 17.7 mV |
| sleep_current (stretch, fast at 70 C) | at most 5 uA | | | | 1.28 uA |
| mdac1: drc, lvs, loop_stability extracted | clean, matched, 45 deg | met at every corner, 7,499 um2 | | | |
| model_gain, sndr, logic_bench, logic_reset, flow rows | | not built yet | | | |

Figures in bold miss their row. Every figure comes from runs of commit b89cfce, with the
stage-1 MDAC extracted from its drawing and the other blocks on their schematics: `signoff sim`
of the trim, wake, residue, settling, cmfb, loop and sleep benches, one bench at one corner, with
the mismatch samples of trim and residue and the two rows at typical, 1.08 V and 0 C. The sine
figures come from the sine bench at typical on commit 2414197, which moved that deck to gear
integration, and the drawn cell from `signoff run signoff/mdac1.toml` on commit 2414197. The rows at
typical, 1.08 V and 0 C are the project's own, for a crossing of the specification's supply and
temperature ranges that no locked corner holds. The trim rows over ten samples and the
stage-3 rows are the project's own too. With the kick cancellers in the comparators the test
mode writes weights at every corner. At slow and slow_cold they miss, because the stages there
do not settle within the amplify phase.
"still moving" is a settling record whose long phase never settles to a line. doc/design_notes.md
explains it, with the attempts on every missed row.

The phase margin of the loop rows uses an estimated feedback factor. The loop bench measures
the summing node's capacitance at 10 MHz with the outputs shorted and takes beta as Cf over it
(0.29 at typical on the drawn cell, loop bench, typical, commit 8caa4b4), so it includes the switches, wiring and the first stage's
Miller capacitance at that frequency but not its change over the swing.

## Measured CPU time

Every bench prints `cpu_s`, the ngspice analysis time of one run, on this machine's cores with
other runs beside it. A deck that resets between analyses prints a resource report after each,
and `cpu_s` adds them up. The whole-converter decks run at reltol 1e-3 (a wake run at typical
gave the same codes as at 1e-4 in 348 s of CPU against 639 s, runs made for commit 5f500f8,
which set that tolerance), and the wake and trim decks use gear integration, since two of their
runs stopped with "timestep too small" under trapezoidal integration (doc/design_notes.md,
"Simulator stops at reltol 1e-3").

| Bench | Runs in `make check` | Simulated | CPU a run (s) |
|---|---|---|---|
| sine | 1 | 4.94 us, 99 clocks of the whole converter | 1,359 (typical), 14 s a clock |
| trim | 7 (4 corners, 3 mismatch samples) | 2.54 us, 51 clocks | 825 (fast) to 929 (slow_cold) |
| wake | 8 (4 corners, 2 inputs) | 0.59 us, 12 clocks | 170 to 203 |
| residue | 12 (4 corners, 8 samples) | 1.73 us, stage 1 and stage 2 | 308 to 392 |
| settling | 4 | 6 records of stage 1 and stage 2 | 174 (fast) to 206 (typical) |
| cmfb | 4 | 2 x 0.705 us, stage 1, stage 2 and a cell | 404 (fast) to 478 (slow_cold) |
| loop | 4 (and 4 for the fault) | AC at three points of the swing | 5 to 31 |
| sleep | 1 | 1.2 us, the whole converter parked | 88 |
| bootstrap, strongarm, subadc, flash, clockgen, bias, startup | not in `make check` (no row) | block benches | 34 to 48, 134 to 152, 81 to 101, 85 to 103, 201 to 311, 12 to 18, 2 (crossed corners, wall time, commit dd11f6a) |

The figures are the runs of the CI run of commit 8abaee2 (the whole-converter and stage benches),
the cmfb runs of commit 3e2c073 (`signoff sim`, one bench at one corner) and the `make crossed`
runs of commit dd11f6a (the block benches), each made with other runs on the machine's 8 cores. Every run of the CI run of 8abaee2 took about half the CPU time of the same
bench in the CI run of 27e6f14 (sine 1,359 s against 2,723 s). The residue and sleep decks, the
cmfb deck of that time and every cell are the same in both, so the machine sets that difference, not the decks. For the runs whose post step failed (trim at slow
and slow_cold, settling at slow_cold), the figure is the resource report in the run's log, and
the settling run at slow_cold is left out of the range.

## Using it

You need the tools of the machine image: ngspice 45 with OSDI, Icarus Verilog 13, Magic, Netgen,
KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
`signoff` judges every row of the specification from the benches. Only a last line of SIGNOFF
PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | builds the logic and runs the whole converter on the sine bench at one corner (`CORNER=typical`) |
| `bash .ci/run` | the test command: installs the Debian packages (tcl, tcllib, make), then runs `make check` |
| `make check` | `make test`, draws the stage-1 MDAC, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make test` | the Tcl measurement tests and the logic's own Icarus testbench |
| `make layout` | draws the stage-1 MDAC into build/layout/mdac1.gds |
| `make crossed` | runs the block benches at the crossed corners, outside CI |
| `signoff sim signoff/varinga.toml BENCH --corner typical` | one bench at one corner while designing |

A whole `make check` took 33.7 minutes on 8 cores (`.ci/run` on a clean clone of commit 7e8af33), most of it in the trim and sine benches.

## Files

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block; the listed leaf cells are bootstrap_switch, strongarm, mdac1, mdac, clockgen and ringamp_bias |
| layout/ | the Magic script that draws mdac1, and its build script |
| benches/ | ngspice decks, their Tcl post steps, the logic's d_cosim hook-up |
| logic/ | varinga_logic (SystemVerilog), its d_cosim wrapper and its Icarus testbench |
| scripts/ | the measurements (code fit, linearity fit, settling fit, phase margin) |
| tests/ | tcltest tests (tests/all.tcl), the project's own test inputs (tests/cases), fault patches (tests/faults) |
| signoff/ | the locked limits, the configurations and the pending list |
| doc/ | datasheet, design review, design notes, plots and their generators |

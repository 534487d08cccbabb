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
(layout/mdac1.tcl, 7,029 um2 in `signoff run signoff/mdac1.toml` of the CI run of 313c467) and every bench that names it simulates its extracted netlist
(capacitance only); the other blocks are simulated as schematics with junction areas and
estimated wire loads. doc/datasheet.md describes the pins, timing and test mode.

## Results

Each figure names its run: the bench, the corner and the commit of a `signoff sim` run, on the
extracted stage-1 MDAC and the other blocks' schematics. signoff/pending lists every row that is
not met, with its best figure and its reason.

| Row | Limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| sine_codes | at most 2 LSB | **3 LSB** | | | |
| active_power | at most 2 mW | 0.69 mW | | | |
| trim_weights | at most 1 LSB | 0.11 LSB | **no figure** (trim_error) | **no figure** (trim_error) | **no figure** (ngspice stop) |
| ramp_codes | at most 2 LSB | 0 LSB | **no figure** (trim_error) | **no figure** (trim_error) | **no figure** (ngspice stop) |
| trim_weights_mismatch, ramp_codes_mismatch | 1 LSB, 2 LSB | **no figure** (trim_error in all 3 samples) | | | |
| wake_first_sample, -0.53 V and +0.53 V | at most 1 LSB | 0, 0 LSB | 1 LSB, **no figure** (ngspice stop) | 0, 0 LSB | 1, 0 LSB |
| residue_linearity | at most 1.5 mV | 0.87 mV | **11.1 mV** | **138 mV** | 0.90 mV |
| residue_linearity_mismatch | at most 1.5 mV | **2.66 mV** (0.44 to 2.66 in 8 samples) | | | |
| residue_settling | at most 1.0 mV | 0.15 mV | **11.7 mV** | **42.9 mV** | 0.49 mV |
| loop_stability | at least 45 deg | 70.4 deg | 74.1 deg | 74.9 deg | 75.0 deg |
| loop_stability_stage | at least 45 deg | 72.9 deg | 78.0 deg | 78.5 deg | 75.3 deg |
| cmfb_stability | at most 25 mV | **28.8 mV** | **56.2 mV** | **66.9 mV** | **60.2 mV** |
| cmfb_stability_stage | at most 25 mV | 6.0 mV | 7.4 mV | **46.3 mV** | 18.6 mV |
| sleep_current (stretch, fast at 70 C) | at most 5 uA | | | | 1.31 uA |
| mdac1: drc, lvs, loop_stability extracted | clean, matched, 45 deg | met at every corner, 7,029 um2 | | | |
| model_gain, sndr, logic_bench, logic_reset, flow rows | | not built yet | | | |

Figures in bold miss their row. Every figure comes from a `signoff sim` run of the circuits of
commit dd11f6a at that corner (the trim figures at typical through the post step of commit
90ac952, which prints the ramp under the row's name), except two from the CI run of dd11f6a
(`.ci/run` on a clean clone): residue_linearity_mismatch and sleep_current. mdac1's rows come
from `signoff run signoff/mdac1.toml`. "ngspice stop" is a run that ended with "timestep too
small" at reltol 1e-3, and "trim_error" a test mode that rejected its own run; both are explained
in doc/design_notes.md, with the attempts on every missed row.

The phase margin of the loop rows uses an estimated feedback factor. The loop bench measures
the summing node's capacitance at 10 MHz with the outputs shorted and takes beta as Cf over it
(0.31 at typical on the drawn cell, loop bench, typical, commit dd11f6a), so it includes the switches, wiring and the first stage's
Miller capacitance at that frequency but not its change over the swing.

## Measured CPU time

Every bench prints `cpu_s`, the ngspice analysis time of one run, on this machine's cores with
other runs beside it. The whole-converter decks run at reltol 1e-3 (a wake run at typical gave
the same codes as at 1e-4 in 348 s of CPU against 639 s, runs made for commit 5f500f8, which set
that tolerance). Two of those runs stop with "timestep
too small", which gear integration cures (doc/design_notes.md, "Simulator stops at reltol 1e-3").

| Bench | Runs in `make check` | Simulated | CPU a run (s) |
|---|---|---|---|
| sine | 1 | 4.94 us, 99 clocks of the whole converter | 3,484 (typical), 35 s a clock |
| trim | 7 (4 corners, 3 mismatch samples) | 2.54 us, 51 clocks | 1,621 (typical), 1,633 (slow), 1,724 (slow_cold) |
| wake | 8 (4 corners, 2 inputs) | 0.59 us, 12 clocks | 289 to 578 |
| residue | 12 (4 corners, 8 samples) | 1.73 us, stage 1 and stage 2 | 771 (fast) to 1,245 (typical) |
| settling | 4 | 6 records of stage 1 and stage 2 | 95 to 149 for the last record, which is all that `cpu_s` counts |
| cmfb | 4 | 2 x 0.3 us, stage 1, stage 2 and a cell | 192 to 247 |
| loop | 4 (and 4 for the fault) | AC at three points of the swing | 17 to 23 |
| sleep | 1 | 1.2 us, the whole converter parked | 159 to 191 (crossed corners) |
| bootstrap, strongarm, subadc, flash, clockgen, bias, startup | not in `make check` (no row) | block benches | 34 to 48, 134 to 152, 81 to 101, 85 to 103, 201 to 311, 12 to 18, 2 (crossed corners, wall time) |

The figures are the runs of commit dd11f6a named under Results and the `make crossed` runs of
the same circuits, each made with up to ten other runs on the machine's 8 cores.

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

A whole `make check` takes about an hour on 8 cores (61.5 minutes for `.ci/run` on a clean clone of commit 313c467), most of it in the sine bench, the longest
single run.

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

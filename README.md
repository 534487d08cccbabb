# Varinga

Varinga is an 8-bit, 20 MS/s pipelined ADC on IHP SG13G2 for the receive channel of a wearable
ultrasound patch. It runs from one 1.2 V supply (1.08 to 1.32 V, 0 to 70 C), sleeps between
pulse-echo bursts with every amplifier parked, and converts from the second clock after it wakes.
Its amplifiers are self-biased ring amplifiers whose bias resistor is a CMOS transistor pair
(after the main-path ringamp of Lagos et al., "A Single-Channel, 600Msps, 12bit, Ringamp-Based
Pipelined ADC in 28nm CMOS", 2017 Symposium on VLSI Circuits, section "Architecture and
Main-Path Ringamp Structure"). The output stage settles in weak inversion, so each stage's gain
error is first order, and a test mode measures the weights of stages 1 and 2 for reconstruction.

```
 vinp/vinm -> bootstrap switches -> stage 1 -> stage 2 -> ... -> stage 6 -> 2-bit flash
                                       |          |                 |           |
                                    d1h,d1l    d2h,d2l           d6h,d6l     f2,f1,f0
                                       +----------+--------+--------+-----------+
                                                           v
 clk, en -> clockgen -> p1*, p2*            varinga_logic: align, reconstruct, dither,
                                            test mode -> dout[7:0], trim_w1, trim_w2
```

Each stage is a pseudo-differential 1.5-bit flip-around MDAC (Cs = Cf = 100 fF a side in
stage 1, 50 fF in stages 2 to 6) with one ringamp a side and a two-stage dead-zone ringamp for
the common mode. The full scale is +-0.6 V differential (1 LSB = 4.6875 mV), with VCM = vdd/2
and VREFP, VREFN = VCM +- 0.3 V from the bench.

## Results

Figures are on the schematics with junction areas and estimated wire loads (no layout yet),
each with its bench and corner. signoff/pending lists every row that is not met yet, with its
reason.

| Row | Limit | Figure | Bench and corner |
|---|---|---|---|
| sine_codes | at most 2 LSB | not measured: the deck's common-mode measures fail, and the test mode ends with trim_error | sine, typical |
| active_power | at most 2 mW | not measured (same run); the deck printed 0.55 mW | sine, typical |
| trim_weights, ramp_codes | 1 LSB, 2 LSB | not measured: trim_error at typical and fast; no operating point at slow_cold | trim, every corner |
| wake_first_sample | at most 1 LSB | 2 LSB typical, 0 fast, 1 slow (settled codes spread 24 LSB) | wake, vin_diff +-0.53 V |
| residue_linearity | at most 1.5 mV | 6.4 mV typical, 179 mV slow, 1.61 mV fast | residue |
| residue_settling | at most 1.0 mV | 1.75 mV typical | settling |
| loop_stability | at least 45 deg | 75.7 typical, 52.6 slow, 10.1 slow_cold, 84.0 fast | loop |
| loop_stability_stage | at least 45 deg | 76.3 typical, 61.5 slow, 29.9 slow_cold, 82.9 fast | loop |
| cmfb_stability | at most 25 mV | 59 mV typical, 350 mV slow (the loop rings), 96 mV fast | cmfb |
| cmfb_stability_stage | at most 25 mV | 52 mV typical, 225 mV slow, 64 mV fast | cmfb |
| sleep_current (stretch) | at most 5 uA | 1.22 uA at fast and 70 C | sleep |
| model_gain, sndr, logic_bench, logic_reset, flow rows | | not built yet | |

The figures are from the full run of commit 60016a1 and the clean-clone CI run of 8b03f5f
(`.ci/run`, the same cells and benches), which agree wherever both finished. The converter converts: a DC input of 0.3 V gives code 192 at typical (the
ideal floor code is 192), and the settled wake codes are 239 and 16 for +-0.53 V (ideal 241
and 14, before any gain fit). What fails first is the test mode, because the stage-2
comparators' threshold moves to about 0.25 V in the converter; doc/design_notes.md has the
details.

## Measured CPU time

Every bench prints `cpu_s`, the ngspice analysis time of one run. One SG13G2 MOS costs about
8 us of CPU a Newton iteration, so the whole converter (about 1,400 MOS) costs 45 to 60 s a
clock at typical on this machine's cores.

| Bench | Runs in `make check` | Simulated | CPU a run (s) |
|---|---|---|---|
| sine | 1 | 4.94 us, about 99 clocks of the whole converter | about 5,100 (estimate) |
| trim | 7 (4 corners, 3 mismatch samples) | 2.54 us, 51 clocks | about 2,600 (estimate) |
| wake | 8 (4 corners, 2 inputs) | 0.59 us, 12 clocks | 553 to 621 (fast, typical), 1,082 to 1,140 (slow) |
| residue | 12 (4 corners, 8 samples) | 1.73 us, stage 1 and stage 2 | 307 (typical), 448 (fast), 466 (slow) |
| settling | 4 | 6 x 1.4 us, stage 1 and stage 2 | about 250 (typical, wall time of a `signoff sim` run) |
| cmfb | 4 | 2 x 0.3 us, stage 1, stage 2 and a cell | 86 (typical), 80 (fast), 129 (slow) |
| loop | 4 (and 4 for the fault) | AC | 2.1 (typical) |
| sleep | 1 | 0.2 us, the whole converter parked | 40.0 (fast, 70 C) |

The whole converter holds about 1,400 MOS. The wake run at typical took 621 s of CPU for 12
clocks, 52 s a clock; a `signoff sim` run of the same bench counted 13,260 time points (9,506
accepted) and 3.8 Newton iterations a point, with 85 % of the time in model evaluation. The sine
and trim figures are estimates from that rate, because those runs of the full run end on the
test mode's rejection. A looser reltol (5e-4) ran 30 % faster but made the Icarus shim of d_cosim report
time reversals, which void a run, so the benches keep 1e-4.

## Using it

You need the tools of the machine image: ngspice 45 with OSDI, Icarus Verilog 13, the IHP
SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges
every row of the specification from the benches; only a last line of SIGNOFF PASS is signed
off, and SIGNOFF OPEN means that what failed is on the pending list. The Debian packages
(tcl, tcllib, make) are installed by `.ci/run`.

| Command | What it does |
|---|---|
| `make` | builds the logic for ngspice's d_cosim into build/logic |
| `make test` | runs the Tcl measurement tests and the logic's own Icarus testbench |
| `make sim` | runs the whole converter on the sine bench at one corner (`CORNER=typical`) |
| `make check` | the test command: `make test`, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make crossed` | runs every block bench once at the five crossed corners of signoff/crossed/, outside CI, into build/crossed |
| `signoff sim signoff/varinga.toml BENCH --corner typical` | one bench at one corner while designing |

A whole `make check` takes about an hour and a half on 8 cores, most of it in the sine bench,
the longest single run; on 2 cores it would exceed two hours.

## Files

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit a block; the listed leaf cells are bootstrap_switch, strongarm, mdac1, mdac and clockgen |
| benches/ | ngspice decks, their Tcl post steps, the logic's d_cosim hook-up |
| logic/ | varinga_logic (SystemVerilog), its d_cosim wrapper and its Icarus testbench |
| scripts/ | the measurements (code fit, linearity fit, settling fit, phase margin) |
| tests/ | tcltest tests (tests/all.tcl), the project's own test inputs (tests/cases), fault patches (tests/faults) |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet, design review, design notes |

# Varinga datasheet

Varinga is an 8-bit, 20 MS/s pipelined ADC for IHP SG13G2 at 1.2 V. Six 1.5-bit flip-around
MDAC stages and a 2-bit flash convert a differential input of +-0.6 V. Every amplifier is a
self-biased ring amplifier whose CMOS bias resistor is regulated by a replica (ringamp_bias) and
parked outside its amplify phase, so the converter draws only leakage when en is low and
converts from the second clock after en rises. The stage-1 MDAC is drawn in Magic and simulated
extracted (capacitance only); every other block is simulated as its schematic with junction
areas and estimated wire loads.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinm | input | differential input, common mode vdd/2, full scale +-0.6 V differential |
| vrefp, vrefn, vcm | input | references from the board: vdd/2 + 0.3 V, vdd/2 - 0.3 V, vdd/2 |
| clk | input | 20 MHz, 50 % duty; stage 1 samples while clk is high and holds at its fall |
| en | input | high to convert; low parks every phase, amplifier, comparator, ladder and the bias |
| d1h ... d6l, f0 ... f2 | output | stage decisions and flash thermometer, to the logic |
| force1, fcode1, force2, fcode2 | input | test-mode forcing of the decisions of stages 1 and 2, from the logic |
| dither0, dither1 | input | flash dither code n, which lowers every flash threshold by n/4 of a step |
| vdd, vss | supply | 1.08 to 1.32 V, 0 to 70 C |

The logic (varinga_logic) runs on clk with an asynchronous active-low reset that is released
synchronously.

| Pin | Direction | Function |
|---|---|---|
| dout[7:0] | output | code, 0 to 255, loaded 175 ns (3.5 clocks) after the sampling edge |
| test_mode | input | starts the weight measurement; hold the input at +75 mV differential |
| trim_done, trim_error | output | the test mode wrote new weights, or kept the old ones after a failed check |
| trim_w1[9:0], trim_w2[9:0] | output | weights of stages 1 and 2 in LSB, 8 integer and 2 fractional bits |

## Operation

The odd stages and the flash strobe use the p1 phases, the even stages the p2 phases, and each
family samples only after the other family's early sampling phase has fallen. A stage tracks
its input on Cs and Cf together, opens its summing-node switches first on the early phase (se),
and its two comparators decide at +-Vref/4 as se falls. About 1.5 ns later the amplify phase (a)
flips Cf across the ringamps and drives the bottom plate of Cs to VREFP, VCM or VREFN, giving a
residue of 2 vin - d Vref. The decision latch closes when a rises, so a late comparator never
moves the DAC during the amplify phase. The amplify phase lasts at least 23.6 ns at every
locked corner (clockgen bench, commit 46b837a). The summing nodes, the outputs and the DAC's VCM level are reset
through complementary switches, so nothing of the previous sample is carried into the next.

The output common mode of each stage is held by a dead-zone ringamp that charges a held level
and injects it into both summing nodes in every amplify phase. ringamp_bias sets the gates of
every CMOS bias resistor from two replica legs, one for the main ringamps (vbh, vbl) and one
for the common-mode ringamps (vch, vcl), so that the output pairs settle in weak inversion at
every corner.

The logic adds d_k W_k over the six stages with two fractional bits, drives the flash dither
with the fractional part of that sum, and takes dout as its integer part plus the flash code.
Stages 3 to 6 use the design weights 16, 8, 4 and 2. Stages 1 and 2 use trim_w1 and trim_w2,
which the test mode measures.

## Test mode

Hold the input at +75 mV differential and assert test_mode. The logic converts one unforced
sample and checks that stage 1 decided 0. It then converts four settings, each at the four
dither positions:

| Setting | d1 | d2 | Stage-2 input | Stage-3 input |
|---|---|---|---|---|
| A | 0, forced | 0, forced | +0.15 V | +0.3 V |
| B | +1, forced | free (-1) | -0.45 V | -0.3 V |
| C | 0, forced | +1, forced | +0.15 V | -0.3 V |
| A again | 0, forced | 0, forced | +0.15 V | +0.3 V |

W2 is the back-end code of A less that of C. W1 is the code of A less that of B, where the code
of B includes d2 W2 with the new W2. Stage 3 then decides +1 in A and -1 in B and C, and stages 4
to 6 see about 0 V, 150 mV from their thresholds. Stage 2's input in setting A lies on its
threshold, which is why d2 is forced there.

The stage-3 inputs of +-0.3 V lie 150 mV outside the nominal thresholds, which is also the edge
of the stage's redundancy. A comparator whose threshold reaches the input decides 0 on some
samples, the back end then runs to the top of its range, and the test mode rejects the run. The
strobe's kick on a cell's outputs moves the thresholds outward. With the kick cancellers in the
comparators stage 3's upper threshold behind a cell reads 156 to 174 mV at typical, 139 to 156
mV at fast and 162 to 180 mV at slow without mismatch (short deck of stages 1 to 4, commit
b89cfce). That leaves about 120 mV at typical, eight times the comparator's offset sigma. No
forced sample of ten mismatch samples at typical changed its stage-3 decision within a setting
(trim bench, commit b89cfce).

The logic writes the weights and raises trim_done only if every check below holds. Otherwise
the old weights stay and trim_error is asserted.

- The unforced sample decided d1 = 0.
- The repeat of A differs from A by at most 2 counts over its four samples, so the input was
  held.
- No back-end code sits at either end of its range.
- The flash read no code 3 at dither position 0 where stage 6 decided +1. Stage 6's residue can
  then reach +0.6 V, past the +0.375 V that the four dither positions resolve.
- The flash read no code 0 at dither position 3 where stage 6 decided 0 or +1, which is also
  what a converter that has stopped gives.

The four dither positions resolve the stage-6 residue from -0.6 to +0.375 V, and an end code
says only that the residue lies below -0.525 V or above +0.3 V. After d6 = -1 the residue stays
above -0.6 V, and after d6 = 0 or -1 it passes +0.3 V by no more than twice stage 6's comparator
offset, so these end codes are ordinary readings. trim_done rises 24 clocks after test_mode. The
force and dither pins change 1 ns after the clock edge, outside the amplify phase that uses
them.

The logic's testbench (`make test`) runs the test mode around a behavioural pipeline with stage
gains of 1.99 and 1.984. With stage 1's upper threshold at +110 mV and every other comparator
and flash threshold 45 mV off in each of the 8192 combinations of direction, and over 200 draws
of 17.9 mV sigma on every comparator, each run writes weights within 0.42 LSB of the true ones
(`make test`, commit 2d32585). With stage 3's upper threshold on the setting-A input, deciding 0
and +1 on alternate samples, the test mode ends with trim_error. The testbench keeps that case as
a listed miss (`make test`, commit b89cfce).

## Power-down

With en low the clock generator parks the sampling phases high and the amplify and strobe
phases low. The ringamps' CMOS resistors and first inverters are switched off and their output
gates are pulled to the rails, vbh rests at vdd and vbl at vss with the replicas' own current
cut, the flash ladders are opened, and the comparators rest in reset. Every node then sits at
a rail or a reference. After en rises the bias settles before stage 1's first amplify phase,
and the sample taken at 100 ns converts within 1 LSB of the settled code at every corner for
both -0.53 V and +0.53 V. It equals the settled code at typical, slow and fast, and lies 1 LSB
off at slow_cold (wake bench, commit b89cfce).

## Results

The stage-1 MDAC is simulated extracted from its drawing (capacitance only), every other block
from its schematic. signoff/pending lists each row that is not met.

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

Figures in bold miss their row. Every figure comes from runs of commit b89cfce: `signoff sim`
of the trim, wake, residue, settling, cmfb, loop and sleep benches, one bench at one corner, with
the mismatch samples of trim and residue and the two rows at typical, 1.08 V and 0 C. The sine
figures come from the sine bench at typical on commit 2414197, and the drawn cell from `signoff
run signoff/mdac1.toml` on commit 2414197. The rows at typical, 1.08 V and 0 C, the trim rows over
ten samples and the stage-3 rows are the project's own. The design notes give the attempts on
the missed rows. At slow and slow_cold the stages do not settle within the amplify phase, which
is behind every figure missed there. "still moving" is a settling record that never settles to
a line in its long phase.

| Budget of the architecture | Budget | Figure | Run |
|---|---|---|---|
| StrongARM offset sigma, quarter threshold | 15 mV | 14.5 mV | strongarm bench, typical, 40 mismatch samples, commit b89cfce |
| StrongARM offset sigma, zero threshold | 15 mV | 15.9 mV | strongarm bench, typical, 40 mismatch samples, commit b89cfce |
| sub-ADC thresholds behind stage 1 | +-150 mV | +163.9 and -153.7 mV typical, +146.5 and -137.8 mV fast, before the kick cancellers | subadc_stage bench, commit 3402d9f, not run again |
| stage-3 upper threshold behind a cell | +150 mV | 156 to 174 mV typical, 139 to 156 mV fast, 162 to 180 mV slow | short deck outside signoff, commit b89cfce |
| bootstrap on-resistance, 0.3 to 0.9 V | 400 ohm | 178 to 334 ohm over the crossed corners | bootstrap bench through `make crossed`, commit dd11f6a |
| amplify phase | 22 ns | 23.02 ns or more | clockgen bench, every locked and crossed corner, commit dd11f6a |

![Stage-1 residue against the input at typical](plots/residue.png)

The stage-1 residue over 33 inputs at typical, taken in an order in which every level jumps
about half the range (residue bench, typical, commit 8caa4b4, extracted stage 1, stage 2 as the
load). The three segments share a slope of 1.977 and deviate from their lines by 0.62 mV at most.

![Settling of the stage-1 residue at typical](plots/settling.png)

The six settling records at typical, each taken after the sample whose residue lies farthest
from it (settling bench, typical, commit 8caa4b4). The worst record is within 0.58 mV of its
final value over 20 to 22 ns.

![Codes of the sine record at typical](plots/sine.png)

The 64 codes of the sine record at typical with the weights that the test mode wrote in the
same run (63.25 and 32.00), against the source at each measured fall of stage 1's ΦSE (sine
bench, typical, commit 8caa4b4). The largest error after the best-fit gain and offset is
1 LSB.

![Drawn stage-1 MDAC](plots/mdac1_layout.png)

The stage-1 MDAC as drawn by layout/mdac1.tcl (7,499 um2), with the CMFB sense node ain run
between vss shields. The plots are drawn by doc/plots.tcl
(`make plots` on a run folder) and doc/plots/mdac1_layout.py.

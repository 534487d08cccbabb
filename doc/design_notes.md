# Design notes

Each design failure met while building the converter, with its cause and its fix. Runs named
"exploratory" were hand-run decks outside the project and are not kept; every other figure names
its bench and corner.

## Main-path ringamp oscillated in every first sizing

A flip-around step deck (one side and its twin, ideal switches, Cs = Cf = 100 fF, 130 fF load)
oscillated rail to rail with the first inverter at l = 0.2 um (gain about 23) for every resistor
length from 0.5 to 10 um and every output width tried (exploratory, 32 combinations). The first
two stages acted as a comparator: their gain of about 350 made the input-referred dead zone
under 2 mV, while the output moved 30 to 60 mV within one loop delay, so the ringing never
fell into the dead zone. A long resistor (l = 6 um) did stop it, but by cutting the output pair
off completely, which left the residue frozen 3 % short of its final value.

Fix: the first inverter carries a diode-connected load of a quarter of its width, so its gain is
about 4 and its output self-biases at the second stage's trip point; the output pair is weak
(0.3/0.9 um at l = 0.3 um). The step then settled to 0.1 % in 10 ns at typical, with the output
pair in weak inversion (gp 0.85 V, gn 0.28 V).

## Ringamp bias does not hold over the corners

With the sizing above the loop bench gives 75.7 deg at typical but 10.1 deg at slow_cold and a
crossing of only 12.6 MHz at fast (loop bench, each corner). At slow_cold the CMOS resistor
devices saturate and act as level shifters, so the resistor length hardly moves the result
there; the cause is that the poles at v1 (84 MHz) and at gp and gn (126 MHz) sit below the
crossing. At fast the resistor drop grows with supply and device strength faster than the
output pair's gate window, and the output pair ends deep in weak inversion.

Attempts, each as phase margin and crossing of stage 1 (loop bench, hand runs of its deck):

| Change | slow_cold | fast | Result |
|---|---|---|---|
| vbh fixed at 1.0 V | 37.6 deg, 136 MHz | 0.2 MHz | fast collapses, so vbh stays at vdd |
| first-stage gain k1 = 2 | 29 deg, 214 MHz | 7 MHz | not enough |
| resistor l = 0.2 um | 13.5 deg, 255 MHz | 325 MHz | lr barely moves slow_cold |
| second stage and resistor doubled, k1 = 2 | 42.4 deg, 150 MHz | 1.5 MHz | fast collapses |
| replica diodes beside gp and gn (l = 0.3 um), k1 = 2, lr = 0.25 um | 80.4 deg, 117 MHz | 88.3 deg, 72 MHz | all corners pass the loop bench |

The last candidate passed the loop bench at every corner (at least 79 deg, 35 to 121 MHz), but
the settling bench at typical showed a steady limit cycle of about +-45 mV differential with a
5 ns period in every record, which the small-signal loop bench, with the CMFB sense held at VCM,
cannot see. Its operating point also failed to converge at slow_cold with every ringamp parked.
It was not taken; the ringamp stays as sized above, and the corners remain open in
signoff/pending. The next step is a transient check of the main and common-mode loops together
for each candidate, and k1 of 2.5 to 3.

## Common-mode loop had positive feedback

The first common-mode ringamp had three inverting stages (inverter, split second stage, output
pair), which with the main ringamp's inversion made the common-mode loop positive. It was found
by reading the netlist before it was simulated. Fix: a two-stage structure, a split first stage
whose two halves of the CMOS resistor open the dead zone, auto-zeroed at its mid node, and the
output pair.

## Common-mode reference captured the next stage's kick

With the input common mode 100 mV off, stage 1's output common mode ended 484 mV from VCM
(cmfb bench, typical). When the next stage starts to sample, its capacitors, still charged from
its own amplify phase, pull stage 1's outputs to about 1 V while stage 1 is still in its
sampling phase, and the sense node was being reset to VCM at that moment. Fix: the CMFB refreshes
on the early phase (phse), which ends sooner. The error fell to 59 mV; the next section explains
what is left.

## Common-mode reference still 59 mV off

After the refresh moved to the early phase, the output common mode still ended 59 mV (stage 1)
and 52 mV (cell) from VCM at typical (cmfb bench). Two causes were found in hand runs of the
bench's deck. First, the early phase of stage 1 falls only at about 200.35 ns, after the next
stage has started to sample at about 200.2 ns, so the refresh still stores part of the kick.
Second, the charge of the sense and auto-zero switches lands on a poorly coupled node: with
CIN = 20 fF against the Miller-loaded first-stage gate, the output common mode reaches ain with
a gain of only about 0.05 in the cell, so a few mV of injection becomes over 50 mV at the output.

A candidate switches the outer plates of the sense capacitors to VCM while refreshing and to
the outputs in the amplify phase, uses minimum sense and auto-zero switches, raises CIN to
60 fF (30 fF in the cell), and halves the output pair (wcm 0.5 um, 0.25 um in the cell). It gave
11.2 mV and 19.5 mV at typical and 16.1 mV and 14.2 mV at fast, but at slow the common-mode loop
rings with a period of about 3.3 ns (223 mV and 131 mV), as the present design also does
(350 mV and 225 mV). A quartered output pair or a dead zone twice as wide reduced the ringing at
slow to about 100 mV without stopping it. The candidate is not in the cells yet, because it must
first be run with the main-path ringamp's corner fix and in the whole converter; the rows stay
in signoff/pending.

## Operating point at slow_cold

At slow_cold the operating point at t = 0 does not converge in the whole-converter benches or
in the cmfb bench: dynamic gmin, true gmin and source stepping all fail after about 7 minutes,
with trouble at node vcm, and every analysis of the run is then empty. With every ringamp
parked, the sources of its first inverters are held only by leakage, which is smallest in the
cold. Raising gmin to 1e-10 or adding 1e13 ohm shunts did not help; starting the transient from
rest with uic (every node at 0 V, supplies on) ran the first 30 ns of the trim deck in 52 s.
That start is a true start-up from rest and is the fix planned for the benches.

## Common-mode loop of the cell oscillated

The repeated cell with stage 1's CMFB output pair (1/3 um) oscillated in common mode at about
400 MHz (exploratory). Its injection capacitors are half those of stage 1, so the same output
pair gave twice the loop gain. Fix: the pair width scales with the capacitors (wcm 0.5 um in the
cell).

## Loop bench outputs at the rail

The first loop bench set the summing nodes' DC through 1 Tohm from the outputs; the gate current
of the first inverter across it pulled both outputs to 1.2 V. Fix: 1 Gohm, which still sits far
below the 10 kHz start of the sweep.

## Flash dither shifts too small

The first flash added switched reference devices to each comparator. Their shifts were 37 to
59 mV for code 1 instead of 75 mV, and far short for codes 2 and 3 (flash bench, typical),
because a pair driven with its gates at the references is not linear in width.

A resistor ladder with a transmission-gate mux from its taps to each comparator's reference
pair was tried next. At slow_cold (VCM = 0.54 V) the single-polarity switches near VCM are
almost off, and with decoupling on the reference gates they missed by up to 122 mV 20 ns after a
dither change. Fix: two sliding ladders of 19 rppd segments (37.5 mV each), whose 16-segment
window the dither code moves in opposite directions, with the switches at the references where
they have full overdrive; the comparator gates sit on fixed taps. The flash bench then makes no
wrong decision at 20 mV either side of all 12 thresholds, at every corner.

The StrongARM's reference pair is one finger against the signal pair's four, and on a fixed
reference it carries 15 to 30 % more current, so the flash uses kref = 0.88 and the sub-ADC
kref = 0.18 for their thresholds. Drawing the reference pair with matching fingers would remove
the factor.

## Bench mechanics

- ngspice's control language reads `>` as a redirection, so a comparison written with it
  created a stray file and returned nothing. Comparisons use `gt` and `lt`.
- A transient's print step is also its largest time step. `tran 20p` cost four times the CPU of
  `tran 1n` for a 0.15 mV difference at the stage output; benches use 0.5 ns and give long runs
  an explicit largest step.

## Enable device lost in an edit

A rewrite of the ringamp chain's comments dropped the first inverter's NMOS enable device
(xe1n), which left the inverter's NMOS source floating. It was found in the diff of the cell
before the full run and restored; the loop bench at typical then gave the same 75.7 deg as
before the edit.

## Test mode rejects its run at typical

In every trim run and in the sine run at typical the test mode ends with trim_error, so no
weights are written (trim.txt at 1475 ns: done 0, error 1). A copy of the logic that prints
each test-mode sample, run in the trim deck at typical, showed why:

| Setting | Stage-2 decision d2 over the four dither positions | Back-end sum (quarter LSB) |
|---|---|---|
| A (d1 = 0, d2 free) | 0, 0, 0, +1 | 336 |
| B (d1 = +1, d2 free) | -1, -1, -1, -1 | 8 |
| C (d2 = 0) | 0 (forced) | 348 |
| D (d2 = +1) | +1 (forced) | -20 |
| A again | 0, 0, 0, 0 | 396 |

With d1 forced to 0 the stage-1 residue is about 0.25 V (the back end reads 27 LSB, 0.5 V at
stage 2's output), yet stage 2 decides 0 for three of four samples, so its upper threshold sits
near 0.25 V instead of 0.15 V in the converter. The sub-ADC thresholds were set on a bench with
stiff inputs at VCM; in the converter the comparators see stage 1's outputs, driven by a ringamp
in weak inversion and with its common mode 59 mV off. The redundancy absorbs this in normal
conversion (the codes are right), but the test mode assumes every next-stage input lies at
least 50 mV from a threshold. Two checks then fire: the repeat of setting A differs by 60
quarter LSB because d2 changed between the passes, and a flash code 3 at dither position 0
counts as over range. Note also that the repeat check compares the back-end sums alone; since
d2 is free in setting A, it should compare d2 W2 plus the back-end code, which is what W1 uses.

Open: the sub-ADC thresholds must be set and checked with the real stage output as source (or
the comparator input made less sensitive to the source and its common mode), and the repeat
check must include d2 W2. Both are in signoff/pending.

## A moving input converts wrong

DC inputs convert right (0.3 V gives code 192, and the settled wake codes are within 2 LSB of
the ideal before any gain fit), but a moving input does not. In the sine run at typical, whose
test mode failed, the 64 codes taken with the design weights err by up to 35 LSB from the best
fit, and the fitted gain is 0.76; in the trim run's ramp, whose level moves by 16 LSB each
sample, single codes err by 16 to 30 LSB (CI run of 8b03f5f, sine and trim benches). An error
that only appears when consecutive samples differ points at memory between samples: a residue
that keeps part of the previous sample, or a decision that the logic adds to the wrong sample.
Errors in the ramp that are multiples of 16 LSB suggest the second. The cause is not found yet;
the next step is to log every stage's decision and residue per sample in the trim deck and
compare them with the logic's partial sums.

## Sine deck's common-mode measures

The sine deck reads each stage's output common mode with `meas tran ... find` on an
expression of node voltages, which ngspice's meas does not take ("no such vector"). The failed
measures void the whole run, so the sine run of the clean-clone CI gave no figure at all, even
for power. Fix for the next run: compute the common modes with `let` vectors first, as the
residue deck does.

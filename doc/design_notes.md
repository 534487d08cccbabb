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

## Comparator kickback moved the sub-ADC thresholds

In the converter the stage-2 strobe pulled stage 1's outputs down by 0.18 V of common mode and
28 % of the difference, and stage 2's upper threshold sat near 0.25 V. Stage 1's ringamp settles
in weak inversion and cannot hold its outputs against the gate charge of the first cut's signal
pairs (4 um / 0.25 um in four fingers, two comparators on each output). The sub-ADC had been
sized on a bench with stiff inputs, which shows no such kick. The same first-cut comparator in
the new subadc_stage bench at typical still decided 0 at 186 mV (run of the deck outside
signoff, stopped after four steps).

The signal pair is now 1 um / 0.25 um in one finger, and the reference pair has the same length
and finger layout with its width scaled, so kref is the width ratio: 0.25 in the sub-ADC (gates
at VREFP and VREFN) and 1 in the flash. The subadc_stage bench feeds stage 2's sub-ADC from the
real stage 1 with stage 2 as its load, searches both thresholds by bisection on the input, and
reads each one as stage 1's differential output 0.2 ns before stage 2's strobe, so the figures
are at the stage-2 input.

| Corner | Upper threshold | Lower threshold | Kick, common mode | Kick, difference | Run |
|---|---|---|---|---|---|
| typical | 163.85 mV | -153.72 mV | 85.8 mV | 3.3 % | subadc_stage, commit 3402d9f |
| fast | 146.47 mV | -137.76 mV | 95.3 mV | -0.7 % (grew) | subadc_stage, commit 3402d9f |
| slow | not measured | not measured | | | stage 1 does not amplify |
| slow_cold | not measured | not measured | | | no operating point |

At slow the stage-1 residue was 4 to 107 mV in magnitude for inputs of 70 to 140 mV and did not
follow the input, and its output common mode read 0.17 and 0.43 V at the two strobes of the
last step, so the search saw no decision change and
printed threshold_errors = 5 (subadc_stage, commit 3402d9f; the residue bench gives 179 mV of
linearity error there, with the loops ringing). At slow_cold the operating point at t = 0 does
not converge with the ringamps parked, as in the other stage benches, and the run is void. Both
figures wait for the stage-1 rework.

The threshold does not follow the plain ratio exactly. On the strongarm bench (stiff inputs
through 1 kohm) the quarter threshold is 154.95 mV at typical, 159.02 mV at slow, 173.78 mV at
slow_cold and 155.58 mV at fast. The reference pair works at large signal: its refm gate at
VCM - 0.3 V is below the threshold voltage, so the pair acts one-sided, and its weight grows
against the signal pair's transconductance as VCM approaches the threshold voltage (0.54 V at
slow_cold). In the converter the mean magnitude of the two thresholds is 158.8 mV at typical
(3.8 mV above the strongarm bench) and 142.1 mV at fast (13.5 mV below it), since the signal
gates drop by about 90 mV during the decision while the reference gates stay put, and stage 1's
output also moves differentially. The two effects were not separated. Both thresholds also
move the same way by about +5 mV (the centre of the two is +5.1 mV at typical and +4.4 mV at
fast). Its cause is not found yet; an unequal output load of 6 fF against 0 fF moves a
comparator's threshold by only -1.7 mV (run of a deck outside signoff).

The offset budget limits how small the pair can be. Attempts, each at typical, with the kick from
one conversion at 70 mV in the stage bench and the offset sigma from copies of one comparator at
zero threshold with mismatch (runs of decks outside signoff):

| Signal pair | Tail | Latch NMOS length | Kick, common mode | Kick, difference | Offset sigma |
|---|---|---|---|---|---|
| 1 um / 0.25 um | 3 um | 0.13 um | 87 mV | 3.2 % | 14.7 mV (40 copies) |
| 1 um / 0.25 um | 1.5 um | 0.13 um | 85 mV | 3.0 % | not run |
| 1.5 um / 0.25 um | 3 um | 0.13 um | 113 mV | 9.0 % | 11.6 mV (30 copies) |
| 1.5 um / 0.25 um | 1.5 um | 0.13 um | 111 mV | 8.0 % | 12.7 mV (30 copies) |
| 1.5 um / 0.25 um | 3 um | 0.2 um | not run | | 11.0 mV (30 copies) |
| 1 um / 0.3 um | 3 um | 0.13 um | 92 mV | 4.8 % | 14.4 mV (30 copies) |
| 1 um / 0.3 um | 3 um | 0.2 um | 90 mV | 4.6 % | 12.4 mV (30 copies) |
| 1 um / 0.35 um | 3 um | 0.2 um | 97 mV | 9.1 % | not run |
| 1 um / 0.25 um | 3 um | 0.2 um | 86 mV | 2.8 % | 13.1 mV (30 copies) |

The last line was taken. With the first line's sizes, mismatch in one group of devices at a
time gave 12.5 mV from the signal pair, 6.1 mV from the reference pair, 4.6 mV from the latch and
0.9 mV from the rest (25 copies each), so the longer latch NMOS pair buys offset without kick.
A wider or longer signal pair lowers the offset but more than doubles the differential kick.
The strongarm bench's own mismatch runs at typical (commit 6c98bec, 20 samples each) give:

| Draw | Zero offset sigma | Quarter threshold sigma |
|---|---|---|
| seed 1 | 17.5 mV | 14.1 mV |
| seed 2 | 10.3 mV | 16.6 mV |
| both, 40 samples | 14.4 mV | 15.4 mV |

With 20 samples a sigma is known to about 16 %, so the offset sits at the 15 mV budget rather
than clearly under it, and the quarter threshold (the sub-ADC's own case) is the worse one.

The reference pair is the reason. At a quarter threshold its refp device carries the strongly
biased side alone and is only 0.25 um / 0.25 um, so its mismatch counts far more than at zero
threshold. Thirty copies at the quarter threshold, sharing decoupled references (runs of a deck
outside signoff, typical), gave 17.1 mV with the chosen sizes and 15.5 mV with a 1.25 um signal
pair, whose kick in the stage bench was 99 mV of common mode and 4.8 % of the difference. The
offset budget is therefore missed by the sub-ADC comparator, with 15.4 mV from the 40 bench
samples as its best figure. Meeting it with a width-ratio reference pair needs a signal pair of
about 1.5 um, with about three times the differential kick, or reference gates at a difference
of the size of the threshold (kref = 1), which needs reference taps in the sub-ADC.

## Flash ladders drew current while parked

With en low the flash ladders drew about 39 uA from VREFP and VREFN, because the dither decode
kept one window switch at each end of each ladder closed. The flash now has an en port. While en
is low every select line is held low, so every window switch is open, and a 0.3 um NMOS ties one
end of each ladder to vrefn, so the taps rest at vrefn and no current flows. The flash bench
starts with en low and averages each source's current over 10 to 50 ns (flash bench, commit
db8f55a; a negative figure is current flowing back into the source).

| Corner | VREFP | VREFN | vdd | Ladder current, enabled | Wrong decisions |
|---|---|---|---|---|---|
| typical | -0.013 nA | -0.066 nA | 1.22 nA | 38.9 uA | 0 |
| slow | -0.048 nA | -0.172 nA | 0.74 nA | 35.3 uA | 0 |
| slow_cold | -0.002 nA | -0.012 nA | 0.08 nA | 35.5 uA | 0 |
| fast | -0.047 nA | -0.210 nA | 4.14 nA | 43.0 uA | 0 |

The operating point converges at every corner with en low, slow_cold included. With kref = 1
the bench makes no wrong decision 20 mV either side of all 12 thresholds at any corner, so at
every dither code n each threshold lies within 20 mV of its place, n/4 of a step lower. With the
two dither bits swapped at the flash's pins it counts 12 wrong decisions (run of the deck
outside signoff, typical).

## Clock families overlapped

Each family's sampling phases now wait for the other family's early phase to fall. The gate that
starts ΦSE (and through it ΦS) takes a third input that senses the other family's loaded ΦSE net.
That input is bypassed while the own ΦSE is already high, because at the wake edge both families
leave their parked high level and the odd family would otherwise glitch low for a few gate
delays. Before the change the order depended only on the ΦA delay chain.

The clockgen bench, with its own loads of 150 to 200 fF on each phase, showed no overlap in the
first cut either: the smallest gap from one family's ΦSE fall to the other's ΦS or ΦSE rise was
0.90 ns at typical and 1.39 ns at slow, both at half supply (runs of the deck outside signoff).
The 0.15 ns overlap of the review, seen in the converter, was not reproduced on this bench.
The bench now prints that gap at half supply and from 10 % of the fall to 10 % of the rise,
counts every boundary where it is not positive, and counts every edge that a measure did not
find, since a failed measure in ngspice keeps its old value.

The figures after the change (clockgen bench, commit 46b837a; every row but the last is the
smallest over 14 boundaries):

| Figure | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| ΦSE fall to the other family's ΦS or ΦSE rise, half supply | 0.94 ns | 1.45 ns | 1.41 ns | 0.65 ns |
| the same, 10 % of the fall to 10 % of the rise | 0.82 ns | 1.26 ns | 1.23 ns | 0.56 ns |
| ΦA width | 24.16 ns | 23.66 ns | 23.67 ns | 24.43 ns |
| ΦA rise to the other family's ΦSE fall | 23.71 ns | 22.97 ns | 23.02 ns | 24.11 ns |
| ΦQ rise to ΦA rise | 1.07 ns | 1.65 ns | 1.60 ns | 0.74 ns |
| parked level error with en low | 0.04 mV | 0.05 mV | 0.05 mV | 0.03 mV |

ΦA and the strobe window are within 0.1 ns of the first cut (ΦA width 24.20 ns at typical and
23.73 ns at slow before), since the gate acts only on the rising edge of the sampling phases.
The window from ΦQ rise to ΦA rise was already shorter than 2 ns. The comparators and the
decision latch use 0.45 ns of it at typical and 0.78 ns at slow_cold, from the strobe to dh
(subadc bench).

## Bench mechanics met on the sub-ADC and clock benches

- A print step of 0.1 ns made each bisection step of subadc_stage take about 3 minutes; with
  0.5 ns a step takes under 2 minutes (wall time at typical). The operating point alone takes about 20 s at typical, because dynamic and
  true gmin stepping fail and source stepping completes it.
- The first version of subadc_stage took a decision pin resting at -3 uV for a failed measure,
  because its sentinel test was "below 0". The sentinel is -1 V and the test is below -0.5 V.
- Decks copied from a signoff run folder keep the `.param vdd=1.2` that signoff appends, so a
  corner header placed above it is overridden. One exploratory slow_cold run went at 1.2 V
  before the line was removed.
- benches/cpu.tcl reads the last resource report of a run, and `reset` restarts ngspice's
  analysis counters, so for subadc_stage (eight transients) it prints the CPU time of the last
  step only (93.6 s at typical, against about 14 minutes of wall time for the run).

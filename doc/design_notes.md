# Design notes

Each design failure met while building the converter, with its cause and its fix. Figures from
runs of decks outside signoff say so, and those decks are not kept; every other figure names its
bench and corner.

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

## Sleep figure of 35.9 uA against 1.22 uA

Two runs of the sleep bench on the same cells printed 35.9 uA (the full run of 60016a1) and
1.22 uA (the CI run of 8b03f5f). Both figures were the supply current alone. The sleep bench of
2979ba4 and of 60016a1, run again outside CI (`signoff sim ... sleep --corner fast`), prints
1.22 uA both times, so the 35.9 uA could not be reproduced from the committed files, and the log
of that run is not kept. Its cause is not known. The figure was untrue either way, because the
flash ladders carried about 43 uA from VREFP into VREFN in power-down (sleep bench at fast and
70 C on the cells of 7865c39: 1.24 uA from the supply, 43.0 uA from VREFP, 43.0 uA into VREFN). The sleep
figure now sums the currents that leave the supply, VREFP, VREFN and VCM, averaged from 1.0 to
1.2 us, and a current that a reference sinks is not counted again.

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

## Ringamp bias regulation (ringamp_bias)

The CMOS resistor's gates now come from ringamp_bias, which holds the output pair's settled
current at a fixed fraction of the second stage's current, after Venkatachala, Madhukumar and
Hershberg (Process Invariant Biasing of Ring Amplifiers Using Deadzone Regulation Circuit,
ISCAS 2018). The resistor is twice as conductive as in the first cut in its NMOS device
(0.3/0.4 um) and six times in its PMOS device (0.9/0.4 um), because the PMOS device sits with
its source near vdd and needs the width to keep vbl 0.1 V above vss.

Each leg of the cell works as follows. A self-biased copy of the split stage's inverter gives
its trip point, and its current is the reference. The replica resistor is split in its NMOS and
PMOS devices, each in a stack between diode-connected copies of the output pair, so the stack
sits at the gate levels that the output pair has when it carries the wanted current. Each stack
current is compared with a copy of the reference at its own high-impedance node, which is the
gate line itself (vbh for the NMOS stack, vbl for the PMOS stack), with a MIM capacitor. The
NMOS stack carries 3/4 of the replica stage current and the PMOS stack 1/4, so both gates land
inside the rails. The replica is a quarter of the stage-1 second stage (the common-mode leg half
of the CMFB first stage), and n3 = 6 copies of the stage-1 output devices set the density.
While en is low vbh and vch rest at vdd and vbl and vcl at vss, and the trip-point copy is
parked with its input at vdd, which cuts every replica branch. Since the reference comes from
the trip-point copy and not from the replica resistor, a replica with its resistor off sources
current into its gate line and turns the resistor on, so a zero-current state cannot hold.

The first regulation tried a replica of the whole later chain (a unity-gain driver, the split
stage and the output pair, in a loop that balances the output pair) and compared the output
current with a fraction of the stage current (runs of exploratory decks outside signoff, stage-1
chain in unity feedback as the load):

| Attempt | Result |
|---|---|
| replica output 300 fF, sense node 1 pF, 1 pF on vbh and vbl | not settled after 1 us at typical; at slow_cold vbh fell to 0.41 V and the replica sat in a zero-current state for 300 ns |
| sense node 150 fF, no gate decoupling, replica output 55 fF | settles by 250 ns at slow_cold, with an undershoot to vbh 0.40 V in the first 100 ns |
| sink limited to twice the reference, replica output 5 fF | replica oscillates rail to rail with a 20 ns period at slow_cold |
| the same with the replica output at 55 fF | replica oscillates while its resistor is fully on at wake (slow_cold), and the loop never pulls vbh down |

The replica ringamp is as unstable as the real one with its resistor fully on, which is where
it wakes, and its output pair settles with nanoamperes near the target, so it is slow there. A
replica with an error amplifier on the stack voltage then oscillated at slow_cold, where the
resistor devices work as level shifters and the stack node has a gain of about 100. The split
stacks above carry the replica stage current in every branch, so no node slews on the output
pair's current, and the loop has one high-impedance node per gate.

Figures with the regulated gates (bias bench, commit 03ba5bf):

| Corner | vbh, vbl (V) | vch, vcl (V) | Smallest distance from a rail | Bias power (uW) |
|---|---|---|---|---|
| typical | 0.980, 0.126 | 0.953, 0.238 | 0.126 V | 37.1 |
| slow | 0.816, 0.178 | 0.914, 0.176 | 0.166 V | 9.8 |
| slow_cold | 0.803, 0.194 | 0.972, 0.115 | 0.108 V | 5.4 |
| fast | 1.121, 0.116 | 0.979, 0.323 | 0.116 V | 103.9 |

The bias draws 37 uW at typical against a budget of about 26 uW, because each leg runs its
trip-point copy, two stacks and two references at the replica stage current. On the bias bench
the gates are settled by stage 1's amplify phase after 100 ns at typical and fast (under
0.01 mV off), while at slow_cold vbh is still 17 mV and vbl 10 mV off there. The start-up bench
(supply ramp of 200 ns with en tied to the supply) settles within 10 mV 2.8 ns after the ramp at
fast and 325 ns after it at slow_cold, where the references carry about 0.5 uA. The kicks of the
ringamp gate drivers leave 23 mV (vbh) and 32 mV (vbl) of ripple at typical.

## Main-path ringamp with the regulated bias

With the gates regulated the loop bench gives at least 66 deg at every corner, at mid-swing and
at both ends of the swing (commit 570ec3d). The ends are the worst points: at typical 75.4 deg at
mid-swing and 66.4 deg at the ends.

| Corner | loop, worst (deg) | crossing at mid-swing | loop_stage, worst (deg) | crossing at mid-swing |
|---|---|---|---|---|
| typical | 66.4 | 96 MHz | 72.6 | 56 MHz |
| slow | 67.1 | 27 MHz | 77.1 | 12 MHz |
| slow_cold | 67.3 | 13 MHz | 78.3 | 5.0 MHz |
| fast | 74.6 | 164 MHz | 74.1 | 118 MHz |

The output-pair density was set by n3, the number of output-device copies in the replica
stacks. With n3 = 12 the margins were 77 to 85 deg but the crossing only 7 MHz at slow_cold;
n3 = 6 doubles the output-pair current for 64 to 74 deg. Because the fraction of the stage
current is held, the crossing still follows the stage current, which falls about 7 times from
typical to slow_cold, so the settling row at the slow corners is at risk. The planted fault
(stage-1 output pair ten times too wide) drops loop_stability to 15.7 deg at typical.

## Settling after the farthest residue

The settling bench now takes the first sample at the end of the range whose residue lies
farthest from the judged one, and the judged sample after it. At typical the worst record is
5.31 mV (settling bench, typical, commit 570ec3d), where the first cut read 1.75 mV with the same
input twice. The four records that follow a residue of the opposite sign miss (4.7 to 5.3 mV);
the two with d = 0 meet the row (0.73 mV). In record 1 (-0.16 V after -0.59 V) the residue is
still 4.3 mV short at 24.7 ns and reaches its final level only after about 100 ns, and that
level is 74 mV under the ideal 0.28 V, which points at memory between samples (the summing-node
reset switches, widened on another branch) as well as a slow tail. The deck does not start at
slow_cold: the transient operating point fails ("timestep too small"), as the first cut's cmfb
and whole-converter benches did. The parked ringamp and the parked bias alone converge at
slow_cold and draw 81 pA (exploratory deck outside signoff), so the cause lies elsewhere in the
stage.

## CMFB sense path rebuilt

The CMFB now has its sense caps (30 fF a side in stage 1, 15 fF in the cell) straight onto the
first-stage gate with the auto-zero there, outer plates switched to VCM while refreshing and to
the outputs in the amplify phase, complementary refresh switches, its resistor on vch and vcl,
and the output pair halved (0.5/1.5 um in stage 1). The cmfb bench loads the cell with a real
next stage. It misses badly at typical: 229 mV for stage 1 and 227 mV for the cell (cmfb bench,
typical, commit 570ec3d). Stage 1 is right for one sign of the input offset (2.7 mV) and fails
for the other, and the error is the same in both judged phases, so the loop saturates rather
than rings. The cause is not found yet.

| Attempt | stage 1, cell at typical | Result |
|---|---|---|
| first cut: CIN 20 fF behind a sense node | 59 mV, 52 mV | rings at slow (350 mV) |
| outer plates switched, CIN 60 fF (30 fF in the cell), output pair halved | 11.2 mV, 19.5 mV | rings at slow (223 mV) |
| sense caps onto the gate, complementary switches, regulated vch and vcl | 229 mV, 227 mV | saturates for one sign of the offset |

The CMFB rows stay missed after these three attempts. The CMFB resistor was widened afterwards
(NMOS halves 0.3/0.2 um, PMOS halves 0.9/0.2 um) so that vch and vcl sit 0.1 V inside the rails
at slow_cold, and the cmfb bench was not run again with it.

## Drawn stage-1 MDAC

layout/mdac1.tcl draws mdac1 in Magic from nothing, with the kit's device generators, and
`make layout` runs it through layout/build.tcl into build/layout/mdac1.gds, the layout that
signoff/mdac1.toml names. To look at the cell, start Magic with the kit's magicrc and the
script (`magic -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mdac1.tcl`),
which leaves the drawn cell open. doc/plots/mdac1_layout.png is generated from the GDS by
`klayout -zz -r doc/plots/mdac1_layout.py`.

From the top, the cell holds the MIM array, a row of the CMFB capacitors and three pairs of
device rows: the switches, the ringamp chains with the CMFB ringamp, and the DAC gates with the
phase inverters and resistor-gate drivers. The p side lies left of the array's axis and the m
side is its mirror image; the CMFB ringamp and the shared logic sit on the axis. The N and P rows
of a pair are lined up block by block, one block for each stage or switch. Cs and Cf of each
side are four units of 16.7 um2 (25 fF) each, in a 4 x 4 common-centroid core (rows 1 and 4
the p side, rows 2 and 3 the m side) inside a ring of 20 dummies that are shorted and tied to
vss. The top plates of a row are joined on TopMetal1 and leave through a pad in the gap next to
the dummy column.

Each device takes its sources and drains up on Metal2 to a channel of Metal3 tracks above its
row and its gates down to a channel below; a Metal4 trunk joins a net's tracks in different
channels, and the trunks of the two sides mirror each other. The sizes stand at the top of the
script as the subcircuit parameters of cells/mdac1.spice, so a resized device is one line, and a
new device needs a `size` line, a `nets` line and a place in a row's blocks.

The resistor-gate drivers xgpn of the ringamp and of the CMFB ringamp first had their bodies
at vbl and vcl, so each was drawn in its own p-well on nBuLay, ringed by n-well tied to vdd,
about 7 x 8 um each. Their bodies now sit on vss like every other NMOS of the cell (the drivers
pass vbl and vcl, at most about 0.3 V above vss, with their gates at vdd, so the body effect costs
nothing), which removed both islands and 203 um2 (5,305 um2, `signoff run signoff/mdac1.toml`,
commit 8d718fb). Their PMOS partners xgnp sit in n-wells of their own, tied to vbh and vch.

| Figure | Value | Run |
|---|---|---|
| DRC, kit's KLayout deck | 0 errors | `signoff run signoff/mdac1.toml`, commit 559be37 |
| LVS against cells/mdac1.spice | matched | same run |
| Area | 5,508 um2 (48.3 x 114.0 um) | same run |
| Wiring capacitance | 640 fF in all; sump 36.3 fF, summ 29.4 fF, outp 22.2 fF, outm 17.6 fF | extracted netlist of the same run |
| Loop phase margin, extracted | 69.6 deg typical, 71.2 slow, 72.4 slow_cold, 74.8 fast | loop bench of the same run, worst of its three swing points |
| Loop phase margin, schematic | 73.1 deg typical, 74.1 slow, 74.4 slow_cold, 76.8 fast | `signoff sim signoff/mdac1.toml loop --schematic`, same cells |

The layout costs 2 to 3.5 deg of phase margin, and the crossing at mid-swing falls by about a
fifth (75 to 60 MHz at typical, 10.2 to 8.1 MHz at slow_cold). The outputs carry 18 to 22 fF of
wiring, and the inner nodes of each chain v1 12 fF, gp 9 fF and gn 8 fF. The loop bench holds
beta at 100/278 and so does not see the summing nodes' wiring at all.

The two sides are not loaded equally. The p rows of the array lie next to the vss dummy rows,
so sump carries about 5 fF more to vss than summ, and the nets shared by both sides (phs, vcm
and the supplies) get one trunk each, nearer one side than the other. Giving each shared net a
trunk on the axis or a mirrored pair evened outp and outm (23.5 and 22.8 fF) but raised the
wiring to 843 fF in all and sump to 43 fF (extracted netlist of a trial build), so it was not
kept.

### Generator devices fail DRC at small widths

With the generator's vias on every contact, devices up to 0.5 um wide failed M2.b between the
gate via and the diffusion vias, those up to 0.3 um also M1.b, V1.b and M1.d, and the gate vias
of neighbouring fingers at l = 0.13 um failed M1.b (KLayout deck on a test layout of single
devices). Fix: the gate contact is drawn 0.43 um from the diffusion (`gate_to_polycont`), the
generator's gate via is left out (`viagate 0`), and the script adds its own via and a Metal1
pad on each gate and a Metal1 extension above each diffusion contact.

### Fingers left open at even finger counts

The first extraction found 58 PMOS where the schematic has 43 after parallel devices are
merged. The generator labels only some diffusion contacts of a multi-finger device and leaves
the last one of an even finger count without a label, so those fingers were never wired. Fix:
the script takes the contact pitch from the first two labels and wires every contact.

### Isolated p-wells shorted to vdd

LVS first reported vbl, vcl and vdd shorted, because the p tap inside each island reached into
the n-well ring (1.4 um of nBuLay margin). With a 2.0 um margin LVS matched, but DRC found the
tap almost without pSD (pSD.a, Cnt.g1): the ring was painted after the tap, Magic turns a p tap
under new n-well paint into an n tap, and erasing the ring's inside did not undo it. Fix: the
2.0 um margin (nmosi.b asks 1.24 um of nBuLay around the island's Activ) and the wells drawn
before the taps.

### Summing nodes loaded by the dummies

The first array shorted the end dummies of each row to that row's net and took the net out
over them. sump then carried 46 fF of wiring and sump to summ 7.9 fF (extracted netlist of the
first LVS match), mostly the dummies' plates and the long TopMetal1 strips. Lining up the rows
and placing the short trunks first brought sump to 41 fF. Fix: the dummies form a ring tied to
vss and the summing nodes leave through pads in widened gaps beside it, which gave sump 29 fF,
summ 23 fF and 2.4 fF between them. The 7 um complementary reset switches that mdac_core gained later
added their own drops and tracks (36.3 fF and 29.4 fF in the table).

### Build steps that passed on failure

Magic exits with status 0 after an error in its script, so a broken layout script would have
left an old GDS and a passing `make layout`. layout/build.tcl sources the script inside a catch
and exits with 1, and the make target removes the GDS first. The target is a double-colon rule,
since a plain `layout` target is always up to date next to the layout/ folder.

## Stage 1 over the corners

This round changed four things in stage 1, each against a failure that a short deck showed.
The main ringamp's first stage has a gain of 1.5 instead of 4, its NMOS is 1.35 um so that the
trip point sits on vdd/2, and its CMOS resistor is opened by a transmission gate at the gn end
of each half instead of by swinging the resistor gates. The CMFB ringamp charges a held level
(hold, 300 fF) that is joined to the injection plates in each amplify phase, through a long and
narrow output pair. The common-mode leg of ringamp_bias was rebuilt for that output pair at a
third of its former current, and the cmfb and settling benches guess clockgen's parked phases
for the operating point. The figures of the final runs are in the table at the end of this section.

Figures from the short deck or the settling deck are runs of decks outside signoff (stage 1 with
stage 2 as load and clockgen, 230 ns or 700 ns, on the schematics), which are not kept; the
others name their bench.

### Operating point at slow_cold

Operating-point decks at slow_cold, with en low, found the cause in clockgen:

| Deck | Result |
|---|---|
| mdac1 alone, parked | converges directly |
| stage 1 and stage 2, parked phase levels from 50 ohm sources | converges by dynamic gmin stepping |
| clockgen alone | dynamic and true gmin stepping fail, source stepping converges |
| clockgen with the DFF replaced by two inverters | gmin stepping still fails |
| clockgen with the second input of t1 and t2 tied to vdd | converges by dynamic gmin stepping |
| the cmfb bench's circuit with that clockgen | converges in 5.6 s |
| the cmfb bench's circuit with `.nodeset` on p1a, p1ab, p2a, p2ab | converges in 6.2 s |

The loop from p1ab_late into t1 (and p2ab_late into t2) defeats gmin stepping, although with en
low each nand in it has a controlling input. Source stepping fails at slow_cold for every block
of stage 1, even ringamp_bias alone, so once gmin stepping fails the whole deck has no way
through. clockgen is not changed here. The cmfb and settling benches now set a `.nodeset` on the
parked levels of the bench's own phase nets (ΦA low, its complement high), which is still a
true operating point and needs no uic. The whole-converter benches need the same line or a fix in
clockgen.

### Main ringamp rang at slow_cold

With the operating point found, the short deck at slow_cold showed the main chains ringing for
the whole amplify phase at about 200 to 400 MHz, with the residue near mid-swing, while the loop
bench gave 67 deg there. The loop bench sees the settled point, where the output pair is in weak
inversion; the ringing is a large-signal mode in which the pair switches fully on each way.

| Attempt (short deck, slow_cold, residue near 0) | Differential output, last 2 ns of the 4th amplify phase |
|---|---|
| first-stage gain k1 = 4, as on main | 114 mV peak to peak |
| k1 = 4, output pair halved (wout 0.15 um) | 548 mV |
| k1 = 2 | 96 mV (the first phase settles to 0.15 mV) |
| k1 = 2, bias gates from stiff sources | 19 mV, 79 mV in the phase before |
| k1 = 2, n3 = 12 | 42 mV |
| k1 = 1.5 | 0.4 mV |

After the resistor switches below were added, k1 = 2 settled the records of the settling deck
at slow_cold (0.2 and 1.6 mV) but rang again near mid-swing (90 mV peak to peak), while k1 = 1.5
stayed at 2.3 mV. k1 = 1.5 is used. The lower gain cost loop gain, which the wider resistor and
the higher output-pair density below bring back.

### Resistor gates kicked the bias lines

The gate drivers of the main ringamps swung the resistor gates between the rails and vbh or vbl
at every amplify phase. The charge came out of the bias lines, and at slow_cold, where the
replica carries about 0.5 uA, it pulled vbh from 0.825 V to 0.807 V and vbl from 0.165 V to
0.183 V on the bias bench (two ringamps), and vbl to 0.21 V in the stage deck; the converter has
six. Now the gates sit on vbh and vbl, and a switch at the gn end of each resistor half opens
it while parked. On the bias bench at slow_cold the loaded gates then equal the unloaded ones
within 2 mV, and the ripple fell from 16 and 29 mV to 10 and 19 mV.

| Switch | Result |
|---|---|
| transmission gate at gp, none in the replica | extracted crossing 4.7 MHz at typical; settling bench 20 mV at typical |
| NMOS at gn, quarter copy in the replica | 17 MHz at typical; but at slow the switch cut gn off near 0.55 V and the residue was 130 to 180 mV short at 22 ns (settling deck, schematic) |
| transmission gate at gn, quarter copy in the replica | 2.6 and 1.8 mV at slow, 8.2 and 3.8 mV at slow_cold (two records, schematic) |

The switch adds about a tenth to the resistor, which the replica must see: without the copy the
regulated drop grew and the output pair carried a fraction of its current. With the copies, the
PMOS resistor widened to 1.8 um (0.9 um in the replica) and three output copies in each replica
stack (n3 = 3), the settling bench at typical read 0.12 to 0.27 mV on the extracted cell, where
n3 = 6 with the 0.9 um resistor read up to 3.9 mV. That run's post step failed, though: the slopes of its 200 ns
windows (666, 253, 119, 60 and 32 V/s) never agreed within the 1.3 us long phase, so the long
phase now runs for 1.5 us. The wider resistor keeps vbl 0.12 V above
vss at fast with the higher density.

### CMFB with a held level

The CMFB of main failed for one sign of the input offset. The short deck at typical showed that
it rang, rather than saturated: with the input common mode 100 mV low, ctl swung between 0.25
and 0.66 V with a period of about 20 ns, because the output pair drove ctl straight and the
main chains answer a step of ctl only after they have settled. The range is not the limit:
ctl needs about 0.29 V from VCM for the offset, plus 0.14 V in one direction for the 35 mV by
which the trip point of the first inverter sat above VCM at typical, which the 1.35 um NMOS now
removes (within 3 mV of vdd/2 at typical, slow_cold and fast, by a DC sweep of the chain).

| Attempt | stage 1, cell (mV) | Run |
|---|---|---|
| ctl driven straight (main) | 218, 192 typical | cmfb bench, main |
| held level of 300 fF, output pair 1.5/0.5 um at 0.13 um | -8.9 and -6.2 typical, stage 1 only; rings at slow and slow_cold | short deck |
| held level, output pair 0.45/0.15 um at 1 um, wide switch from hold to ctl | 3.8, 23.1 typical; 39.7, 13.1 slow_cold | cmfb bench, schematic, state before 36c648a |
| the same with the ringamp of 36c648a | 37.8 typical (+100 mV only), 59.9 and 10.9 slow | cmfb bench, extracted, 36c648a |
| held level of 900 fF | 40.0, 7.3 typical | cmfb bench, extracted |
| common-mode leg with n3 = 6 | 27.7, 8.0 typical | cmfb bench, extracted |
| and the trip point on vdd/2 | 28.8, 5.5 typical; 71.6, 29.7 slow_cold | cmfb bench, extracted |
| and the sense plates held on VCM until the amplify phase | 31.9, 5.8 typical; 72.3, 29.3 slow_cold | cmfb bench, extracted |

The last attempt was not kept. In every extracted run the error is steady from the 4th to the
5th amplify phase and belongs to the +100 mV offset, where hold settles near 0.83 V. At the end
of the phase ain sits 2 mV above its auto-zero level while the output common mode is 28 mV high,
so the sense path of the drawn cell carries an offset of about 25 mV referred to the output. The
schematic does not have it:

| Run at typical, +100 mV offset | Stage 1 (mV) |
|---|---|
| short deck (stage 1, stage 2, clockgen), schematic | 0.64 |
| the same without stage 2's sub-ADC | 0.43 |
| the short deck's circuit with the extracted mdac1 | 28.5 |
| cmfb bench, schematic (both offsets, with the cell) | 6.3, cell 6.3 |
| cmfb bench, extracted | 28.8, cell 5.5 |

The extracted netlist couples ain to nets that switch after the auto-zero opens: 1.41 fF to ctl,
1.39 fF to the DAC's zero gate zg, 0.72 fF to phab and 0.56 fF to bfp, against about 70 fF on
ain. A 1.2 V step of phab alone moves ain by about 12 mV. The shielded routing of ain that removes
this coupling is described in "Shielded sense node" below. Stage 2's
sub-ADC also kicks stage 1's outputs by about 0.14 V (extracted) to 0.23 V (schematic) of
common mode at 200.3 ns, 0.1 ns before ΦSE falls, so the CMFB refresh and the summing-node reset
open while the outputs recover; removing that sub-ADC moved the schematic error only from 0.64 to
0.43 mV.

### Bias power and wake

The common-mode leg now copies the long CMFB output devices (0.15/0.45 um at 1 um) with a trip
copy and replica resistor of 2 um length, six output copies and 15 % of its current in the PMOS
stack, so it draws about 5 uA at typical instead of 15 uA. Its PMOS resistor halves are 1.8 um
wide, in the CMFB as in the replica, to hold vcl 0.1 V above vss at slow_cold. The gate
capacitors are 48 fF instead of 96 fF, since the switches removed most of the ripple.

### Feedback factor of the loop bench

The loop bench now measures the summing node's capacitance at 10 MHz with both outputs shorted
by 1 F, at mid-swing, and takes beta as Cf over it, with Cf from a reference MIM capacitor of
the same size at the same corner. The estimate holds Cs, Cinj, the switches, the wiring and the
input gates with the first stage's Miller gain at 10 MHz. On the extracted cell it reads 328,
352, 335 and 302 fF (beta 0.309, 0.316, 0.332 and 0.303) at typical, slow, slow_cold and fast,
against 278 fF (beta 0.36) assumed before.

### Figures of this round

Runs of `signoff sim` on commit 592b19b, with mdac1 extracted from build/layout/mdac1.gds and the
other blocks on their schematics. CPU is ngspice's analysis time of the run.

| Figure | typical | slow | slow_cold | fast | Limit |
|---|---|---|---|---|---|
| cmfb: stage 1 (mV) | 28.8 | 31.8 | 71.6 | 60.0 | 25 |
| cmfb: cell (mV) | 5.5 | 7.9 | 29.7 | 18.4 | 25 |
| settling: worst record (mV) | 0.17 | 6.97 | 41.4 | 0.46 | 1.0 |
| loop: stage 1, worst of three points (deg) | 70.6 | 74.3 | 75.2 | 75.1 | 45 |
| loop: stage 1 crossing at mid-swing (MHz) | 51 | 14 | 6.7 | 88 | |
| loop: cell, worst (deg) | 73.7 | 78.5 | 79.0 | 76.0 | 45 |
| bias: power (uW) | 25.0 | 6.3 | 3.5 | 70.3 | about 26 at typical |
| bias: smallest gate distance from a rail (V) | 0.129 | 0.169 | 0.114 | 0.120 | 0.1 |
| bias: vbh, vch off at the first amplify phase (mV) | 0.01, 1.5 | 1.5, 12.7 | 10.0, 8.4 | 0.01, 0.06 | |
| bias: vbl ripple (mV peak to peak) | 93 | 67 | 68 | 127 | |
| startup: last gate more than 10 mV off, after the ramp (ns) | 100 | 258 | 284 | 33 | |
| CPU of cmfb, settling, loop, bias, startup (s) | 179, 70, 14, 14, 2 | 201, 61, 14, 13, 2 | 226, 99, 16, 17, 2 | 189, 77, 12, 18, 1 | |

The drawn cell passes `signoff run signoff/mdac1.toml` (DRC clean, LVS matched, loop row met at
every corner, layout fault caught) with an area of 7,029 um2 (the shielded sense node below, not
kept, raised it to 7,470 um2). The settling error at slow and
slow_cold is a slow tail: at slow the residue is still 2 to 7 mV short at 22 ns and creeps to its
final level over some 100 ns, with the loop crossing at 14 MHz, and at slow_cold (6.7 MHz) the
worst record is 41 mV short. A higher output-pair density brings the crossing up but moves vbl
toward vss at fast and brought back the ringing at slow_cold with k1 = 2. The vbl ripple grew
from 32 mV to 93 mV at typical with the wider PMOS resistor and the smaller gate capacitor; it
comes from the resistor channels that form when the switches close, and the settling figures at
typical and fast include it.

### Shielded sense node

This drawing was first taken back, because together with the wider sampling switches of "Sine
record late by 0.65 ns" it made the test mode reject its run at typical. The rejection came from
the back end and the test mode's over-range rule ("Test mode rejects its run at the slow
corners"), so the drawing is in layout/mdac1.tcl again (commit 29ff903). With the wider stage-1
switches it reads 10.8, 27.0, 53.9 and 22.9 mV for stage 1 and 7.1, 2.4, 48.2 and 17.4 mV for
the cell at typical, slow, slow_cold and fast (cmfb bench, commit 94cca31), and `signoff run
signoff/mdac1.toml` passes with 7,499 um2.

In the drawn cell, ain's track under the CMFB capacitors ran beside ctl's for about 7 um, the
trunk of the DAC's zero gate zg ran 1.4 um from ain's trunk for some 30 um, and the trunks of bfp
and inp passed under the bottom plate of a sense capacitor. The shielded drawing routed each net
of a `shielded` list (only ain) apart from the others:

- The net takes the outermost slots of every channel that it uses, between two vss tracks, so
  no other drop crosses it.
- Its trunk has a vss trunk two pitches away on each side, with the pitch between left empty, and
  no other trunk may cross its tracks.
- No trunk runs under the bottom plates of its capacitors.
- The shields are tied to the vss trunk in the nearest channel that it passes.

With the vss trunks one pitch from ain, ain carried 28.4 fF to vss. The empty pitch brings that
to 16.8 fF, which matters because wiring on ain divides the common mode that the sense caps
bring to the first stage. The five channels of ain gained three tracks each, which raised the
cell's area from 7,029 to 7,470 um2 (`signoff run signoff/mdac1.toml`, DRC clean, LVS matched).

| Coupling from ain (extracted) | Before (fF) | Shielded (fF) |
|---|---|---|
| ctl | 1.41 | 0.18 |
| zg | 1.39 | 0.05 |
| phab | 0.72 | 0.12 |
| bfp | 0.56 | 0.004 |
| pha | 0.51 | 0.11 |
| inp | 0.36 | 0.17 |
| phs | 0.24 | 0.02 |
| all switching nets above | 5.18 | 0.65 |
| vss | 5.2 | 16.8 |
| all wiring | 22.2 | 24.2 |

The shielding brought typical and slow within the limit, but fast and slow_cold still missed.
Runs of a short deck outside signoff (stage 1 with stage 2 as load and clockgen, +100 mV input
offset, 230 ns, with the extracted shielded cell) showed different causes at the two corners.

At fast, ain sits 12 mV above its auto-zero level at the end of the amplify phase and hold still
creeps up by about 1 mV/ns. Each amplify phase begins with hold losing about 90 mV to ctl, which
was reset to VCM, and the output pair refills that charge mostly in the first 10 ns. The rest is
delivered in the pair's dead zone, where its current is small. A pair twice as wide halves the
error that this tail leaves.

At slow_cold, the output pair slews through the whole phase, with hold rising at about 9 mV/ns
up to the end and the first stage's mid node near vss. As the main chains start, the output
common mode swings to -0.2 V and then +0.22 V, which first drives hold 0.08 V the wrong way. A
wider pair reaches the level but then overshoots, because the first stage of the CMFB comes off
the rail some nanoseconds after ain has crossed its trip point, and the output common mode
follows ctl only as fast as the main loop settles (crossing at 6.7 MHz). With hold held by a
source in a diagnostic deck, the two chains still ring through the whole amplify phase
(0.2 V differential). The remaining error at slow_cold therefore points to the main chains'
speed, which the settling row shows too (41 mV), rather than to the CMFB.

| Attempt | Figure (mV) | Run |
|---|---|---|
| vss trunks one pitch from ain | 11.2 typical | cmfb bench, extracted, trial build |
| vss trunks two pitches from ain (kept) | 10.7 typical, 23.7 slow, 59.2 slow_cold, 28.5 fast | cmfb bench, extracted, 6d1cf46 |
| output pair twice as wide (0.3/0.9 um) | 16.8 fast, -30.1 slow_cold, -16.8 typical (+100 mV only) | short deck, extracted netlist edited |
| output pair 1.5 times as wide | 36.4 slow_cold (+100 mV only) | short deck, extracted netlist edited |
| output pair twice as wide, hold 600 fF | 47.4 slow_cold (+100 mV only) | short deck, extracted netlist edited |
| output pair at half the length (0.5 um) instead | -10.1 and 19.0 typical (+100 and -100 mV), 20.3 fast, 43.6 slow_cold (+100 mV) | short deck, extracted netlist edited, not drawn |
| output pair twice as wide, drawn (wcm 0.3 um), reverted | 23.2 typical, 18.4 slow, 42.0 slow_cold, 18.3 fast; no operating point in the loop bench at slow_cold; settling 1.05 at typical | cmfb, loop and settling benches, extracted, ccd4dbb |

The same short deck on the shielded cell reads 55.3 mV at slow_cold and 28.0 mV at fast before
the pair was widened. The wider pair loads the first stage of the CMFB twice as much, so it comes
back from the rail later, and at typical hold now overshoots for both signs of the offset. The
error ends about 17 mV below VCM for +100 mV and 22 mV above it for -100 mV, with ain left inside
the dead zone for the rest of the phase. There, the dead zone at ain (about 8 mV), divided by the
sense gain of about 0.45, sets the accuracy of the loop. A shorter pair loads the first stage
less and overshoots less at typical, but it left more error at fast and slow_cold, so the
wider pair was drawn (ccd4dbb). It met the limit at typical, slow and fast, with 1.8 mV to spare
at typical. With it, though, the loop bench of `signoff run signoff/mdac1.toml` found no
operating point at slow_cold (gmin and source stepping failed, and the transient operating point
left the outputs at the rail), and the settling bench read 1.05 mV at typical. The pair is back
at 0.15/0.45 um, so cmfb_stability stays missed at slow_cold and fast. The mismatch samples of
the row were not run.

| Figure (cmfb bench, extracted) | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| stage 1, dd11f6a (mV) | 28.8 | 56.2 | 66.9 | 60.2 |
| stage 1, shielded, 6d1cf46 (mV) | 10.7 | 23.7 | 59.2 | 28.5 |
| stage 1, shielded, pair doubled, ccd4dbb, reverted (mV) | 23.2 | 18.4 | 42.0 | 18.3 |
| cell, dd11f6a (mV) | 6.0 | 7.4 | 46.3 | 18.6 |
| cell, 6d1cf46 (mV) | 6.5 | 7.0 | 46.5 | 14.7 |

The shielding also moved other trunks of the cell (bfp and inp now pass beside the sense
capacitors, and vss moved to the other side), and the other benches moved with it:

| Figure at typical (extracted) | dd11f6a | 6d1cf46 | Limit |
|---|---|---|---|
| settling: worst record (mV) | 0.15 | 0.51 | 1.0 |
| residue: linearity (mV) | 0.87 | 0.77 | 1.5 |
| residue: slope | 1.994 | 1.974 | |
| loop: stage 1, worst of three points (deg) | not run | 70.9 | 45 |
| loop: stage 1 crossing at mid-swing (MHz) | not run | 50 | |

The settling figures are runs of `signoff sim` (settling bench), the residue figure a run of the
residue bench, and the loop figures come from `signoff run signoff/mdac1.toml` on 602972d, which
has the same cell as 6d1cf46. That run passed: DRC clean, LVS matched, the loop row met at every
corner (74.4 deg at slow, 75.2 deg at slow_cold, 75.4 deg at fast) and shorted_cf_plates caught,
with an area of 7,470 um2.

The settling error at typical grew from 0.15 to 0.51 mV and the residue's slope fell by 1 %,
both within their limits. The extracted netlists point to the keepout under the sense
capacitors, which moved the trunk of bfp (and its mirror bfm) about 8 um outward. bfp now carries 47.0 fF of wiring instead
of 36.8 fF, and its coupling to sump, which adds to Cf, rose from 1.9 to 3.4 fF (3.3 fF for bfm
to summ). The two sides are better matched than before (bfp and bfm 47.0 and 49.4 fF, against
36.8 and 49.4 fF), but the extra wiring loads the outputs in the amplify phase. Bringing bfp
and inp back under the plates with a vss shield between them and ain has not been tried.

### Planted output-pair fault and the drawn cell

Since the converter's configuration gives mdac1 its layout, the fault run of wide_output_pair
simulates the cell extracted from build/layout/mdac1.gds, which a patch of cells/mdac1.spice alone
does not change: in the fault run of `signoff run signoff/varinga.toml --only faults` the loop bench
read the same margins as without the fault (75.1 deg at fast, 74.3 deg at slow). The patch now sets
wout to 3 um in the layout script as well. With the layout rebuilt from the patched script, the loop
bench reads 31.0 deg at typical and 36.2 deg at fast (runs of `signoff sim` in a patched copy), so
the fault is caught once its entry rebuilds the layout (`build = "make layout"`), which
signoff/varinga.toml does not do yet.

### Flip and DAC switches at mid-supply

A fourth attempt looked for the cause of the slow corners with a short deck: stage 1 with
stage 2 as load, clockgen and the bias cell, four samples alternating between -0.59 V and
0.14 V, and the last amplify phase held for 300 ns. Its figure is the error of the last residue
(0.28 V after -0.58 V, d = 0) at 22 ns against its level 290 ns later. On the schematics at
0df772e it reads 0.05 mV at typical, 0.02 mV at fast, 7.2 mV at slow and 21.7 mV at slow_cold.
The short-deck figures below are runs of the deck outside signoff; the others name their bench.
Except in the rows that name d215c4f, each edit of the short deck was made in the shared
subcircuits, so stage 2 had it as well.

At slow_cold the record has two parts. For the first 20 ns the chains ring with a period of 5 to
7 ns, with gp and gn swinging 0.3 to 0.4 V each half cycle while v1 moves by about 20 mV, and
then the residue creeps over its last 25 mV with a time constant of about 20 ns. Holding ctl on
VCM did not remove the ringing, so it does not come from the CMFB. More output-pair current
(resistor gates from stiff sources) shortened the tail but left the ringing. Wider first and
second stages did not speed the ringing up, because v1, gp and gn are loaded mostly by the
chain's own devices (the PMOS resistor half alone is 1.8 by 0.4 um) and the wider first stage
loads the summing node. A current-starved chain would work at slow_cold like the wider chain,
since its header and footer are then in triode, so it was not built.

At slow_cold most of the error comes from two switches of the MDAC. The Cf flip switch (xfap,
xfaq) is inside the loop, and the DAC's VCM switch (xdpz, xdpy) sets the input step of every
d = 0 record. Both are transmission gates of 1 um and 2 um, which have little gate drive at
mid-supply:

| Corner | Gate at mid-supply (kohm) | Mid-supply -0.14 V, +0.14 V (kohm) | Time constant with 100 fF (ns) |
|---|---|---|---|
| typical | 5.1 | 2.9, 3.2 | 0.5 |
| slow | 19.5 | 5.6, 6.2 | 2.0 |
| slow_cold | 53.8 | 6.9, 7.8 | 5.4 |
| fast | 1.8 | 1.5, 1.7 | 0.2 |

The resistances are DC operating points of the gate alone with 10 mV across it. The outputs
cross mid-supply in every record, so at slow_cold the feedback has a pole near 30 MHz while the
chains slew, and the bottom plates of a d = 0 record reach VCM with a 5.4 ns time constant.

| Attempt (short deck, schematic, 0df772e) | slow (mV) | slow_cold (mV) |
|---|---|---|
| none | 7.2 | 21.7 |
| resistor gates from stiff sources, 0.95 and 0.11 V | 1.47 | 15.4 |
| gates at the bias bench's limits, 0.98 and 0.10 V | 1.04 | |
| gates at the rails, outside those limits | | 9.0 |
| output-pair density doubled (n3 = 1.5) | 2.43 | |
| first and second stage, resistor and its switches twice as wide, bias replica too | | 23.4 |
| the same with gates at 0.95 and 0.11 V | 5.0 | |
| gates at 0.95 and 0.11 V, ctl held on VCM | | 16.4 |
| gates at 0.95 and 0.11 V, k1 = 1.2 | | 20.2 |
| gates at 0.95 and 0.11 V, resistor at half length and width (lr 0.2 um) | | 22.4 |
| output pair halved (wout 0.15 um) with n3 = 1.5 | | 28.2, and vbl 0.089 V at typical |
| stage 2 replaced by 110 fF on each output | | 68.2 |
| flip switch 4 times wider | 2.9 | 8.9 |
| flip switch 8 times wider (0.14 mV at typical, 0.003 mV at fast) | 3.4 | 6.9 |
| flip switch 8 times wider, gates at 0.98 and 0.10 V | 2.75 | |
| flip switch 8 times wider, ctl held on VCM | | 25.9 |
| flip switch 6 times wider (d215c4f) | 2.13 | 9.95 |
| DAC VCM switch 6 times wider | 5.3 | 14.6 |
| flip and DAC VCM switches 6 times wider | 3.89 | 0.50 |

The flip switch six times wider (kflip = 6, 6 um and 12 um, drawn with 4 and 8 fingers) was
committed as a trial (d215c4f) and reverted (860d7b3), because the extracted cell got worse at
slow:

| Figure | 0df772e or 27e6f14 | d215c4f | Run |
|---|---|---|---|
| settling, slow, schematic (mV) | 9.67 | 3.20 | settling bench |
| settling records at slow, schematic (mV) | 0.78, 0.30, 1.49, 9.67, 0.32, 0.78 | 1.23, 1.18, 0.42, 3.20, 1.19, 1.42 | settling bench |
| settling, slow, extracted (mV) | 17.8 (27e6f14, CI) | 22.9 | settling bench |
| settling records at slow, extracted (mV) | | 3.7, 11.6, 5.5, 22.9, 9.4, 0.99 | settling bench |
| settling, slow_cold, extracted | no figure (27e6f14, CI) | no figure, the long phase still moves by up to 10 mV; 4.2 to 42.4 mV from its mean | settling bench |
| loop, worst of three points, extracted (deg) | 72.9, 76.0, 76.8, 77.2 (27e6f14, CI) | 72.0, 76.1, 77.7, 75.8 | `signoff run signoff/mdac1.toml` |
| loop crossing, extracted (MHz), d215c4f at mid-swing | 42, 11, 5 (27e6f14, typical, slow, slow_cold) | 42, 11.1, 5.1, 71.6 | `signoff run signoff/mdac1.toml` |
| wiring on bfp, bfm (fF) | 47.0, 49.4 (6d1cf46) | 64.7, 69.7 | extraction |
| area (um2) | 7,499 | 7,783 | `signoff run signoff/mdac1.toml` |

The loop and settling figures list typical, slow, slow_cold and fast in that order unless
stated. d215c4f passed `signoff run signoff/mdac1.toml` (DRC clean, LVS matched, loop row met,
layout fault caught). With kflip = 8 the loop bench found no operating point at slow_cold on
the schematic (gmin and source stepping failed at the -0.3 V point), while kflip = 4 and 6 read
78.1 and 78.5 deg there.

On the schematic the wider flip switch cut the d = 0 record but added about 1 mV to the others,
and on the drawn cell the longer bfp and bfm tracks took the rest. The settling bench was also
run with both switches six times wider (kdac = 6 on the DAC VCM switch, in a copy of d215c4f,
schematic, not committed). At slow it reads 6.48 mV (records 1.65, 0.74, 0.37, 6.48, 0.74 and
1.67 mV), worse than the flip switch alone. At slow_cold it gives no figure, because the long
phase still moves by 5 to 6 mV, but the records lie 1.7, 0.4, 5.0, 5.0, 0.4 and 1.9 mV from the
mean of that phase, where the flip switch alone (kflip = 8 on 0df772e, not committed) left
2.5, 15.2, 12.9, 12.8, 15.2 and 2.5 mV and the extracted d215c4f 4.2, 41.9, 40.1, 42.4, 26.8 and
6.2 mV.

The DAC VCM switch six times wider alone (kdac = 6, 6 um and 12 um, drawn with 4 and 8 fingers)
was committed (79b12a6), since it touches neither the loop nor the outputs' wiring, and later
taken out of main with the comparator (see "Merges taken out"). On the drawn cell it reads:

| Figure (extracted) | 27e6f14 (CI) or 0df772e | kdac = 6 | Run |
|---|---|---|---|
| settling, typical (mV) | 0.58 | 0.57 (records 0.06 to 0.57) | settling bench |
| settling, slow (mV) | 17.8 (records 5.7, 8.1, 1.9, 17.8, 7.5, 2.3 on 0df772e) | 11.5 (records 5.5, 7.8, 1.8, 11.5, 7.3, 2.5) | settling bench |
| settling, slow_cold | no figure | no figure; records 12.3, 7.0, 8.5, 7.6, 3.6 and 7.9 mV from the long phase's mean, which moves by 11 and 5.6 mV in records 0 and 5 | settling bench |
| residue linearity, typical (mV) | 0.62 | 0.61 (slope 1.987) | residue bench |
| loop, worst of three points (deg) | 72.9, 76.0, 76.8, 77.2 | 72.9, 76.0, 76.8, 77.2 | `signoff run signoff/mdac1.toml` |
| loop crossing at mid-swing (MHz) | | 44, 11.7, 5.7, 76 | `signoff run signoff/mdac1.toml` |
| area (um2) | 7,499 | 7,812 | `signoff run signoff/mdac1.toml` |

The kdac = 6 figures are runs of 79b12a6, which passed `signoff run signoff/mdac1.toml`
(DRC clean, LVS matched, loop row met, layout fault caught). The wider gate adds junction
capacitance to inp and inm, which the bootstrapped input switches drive while sampling; the sine,
trim and wake benches were not run with it.

What is left:

- residue_settling still misses at slow and slow_cold. At slow the record at 22 ns lands on a
  ring whose phase moves with every change, so single figures there compare poorly.
- A wider flip switch must be drawn without longer bfp and bfm tracks, and the extra junction
  capacitance on the outputs must be weighed against the records with d = +-1.
- The cell has the same gates (0.5 um and 1 um with Cf = 50 fF, the same time constants) and was
  not changed.
- At slow, more output-pair current alone reached 1.04 mV on the schematic (gates at the bias
  bench's limits). A bias that raises the output pair's current at the slow corners only (an extra
  current through the replica's output-pair diodes that bypasses its resistor) was worked out but
  not built.
- At slow_cold the long amplify phase of the settling bench still moves by 5 to 10 mV, so the
  bench gives no figure there. In the short deck with the flip switch 8 times wider, ctl swung
  by about 100 mV over the first 40 ns of the long phase and the output common mode followed,
  which points at the CMFB (cmfb_stability misses at slow_cold as well).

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

## Test mode rejects its run at the slow corners

At slow and slow_cold the trim bench ended with trim_error (trim bench, slow and slow_cold, commit
dd11f6a), so trim_weights and ramp_codes had no figure there. A copy of the trim deck that also
writes every stage output and decision (run of a deck outside signoff, slow, 1.6 us) showed that
stage 4 decides -1 and 0 on alternate samples with stage 3's output steady at -0.26 to -0.27 V,
and stage 6 decides 0 with its input at -0.23 to -0.25 V. Both are even-family comparators fed by
a cell. In setting B stage 6 then hands the flash -0.47 to -0.50 V, the flash gives code 0 at the
first dither positions, and the logic counted that as over range.

### The comparator behind a cell

A short deck holds the fault: stage 3 driven by a source at -0.43 V (so d3 = -1 and its residue
is -0.26 V), with stage 4 and stage 5 as loads, clockgen and the bias cell (runs of the deck
outside signoff, schematic, 520 ns). At slow stage 4's lower decision alternates between below and
not below on successive samples, and at typical it is right at every sample.

| At the strobe (slow) | Stage 3 output | Common mode |
|---|---|---|
| 0.2 ns before p2q rises | -260 mV | 544 to 555 mV |
| as p2se falls and p2q rises | -213 mV | 470 mV |
| as stage 3's amplify phase ends, 0.65 ns later | -287 mV | 461 mV |

Stage 4's summing-node switches open and its comparators fire at the same instant, and the two
kicks take 47 mV off the difference and 85 mV off the common mode. The comparator is still
undecided 0.45 ns after the strobe, so it decides on the kicked input, and the end of stage 3's
amplify phase kicks it again before it has settled. The threshold itself moves at slow, because
the reference pair's gates sit at vrefn (0.24 V, below threshold there) and vrefp (0.84 V) while
the signal pair sits near 0.45 to 0.55 V. The two pairs work in different regions, so the
threshold set by kref follows the input common mode and the corner. A square-law estimate puts the
lower threshold near -0.26 V at slow with the common mode at 0.54 V, and further out once the
kick has pulled it down. The common mode before the strobe differs by about 10 mV with the
previous decision of stage 4, which is what makes the decisions alternate.

### Over-range rule of the test mode

These decisions are within the stage's redundancy: with d4 = 0 stage 4 hands -0.52 V on, and
stage 6's -0.47 to -0.50 V lies inside the flash's range. The dither positions 0 to 3 lower the
flash thresholds (-0.3, 0 and +0.3 V) by 0, 75, 150 and 225 mV, so the four codes of a setting
resolve the stage-6 residue in 75 mV steps from -0.525 to +0.3 V, with one step more at each
end. Code 0 at position 0 only says the residue is below -0.3 V. The logic counted code 0 at any
position as over range, which rejected good runs. It now counts code 0 only at position 3 (below
-0.525 V) and code 3 only at position 0 (above +0.3 V), the two readings that can hide a residue
past the flash's range. The logic's testbench has both cases: the lower thresholds of stages 4
and 6 at -0.25 V give codes 0, 0, 1 and 1, the run is accepted with the right weights and a ramp
converts without error, and a stage-6 residue of -0.54 V is still rejected. The first of these
fails with the old rule.

The wider stage-1 switches of "Sine record late by 0.65 ns" on their own brought the rejection to
typical with the old rule (trim bench, typical, commit 68ab136: trim_error), which shows how
little margin the +125 mV test input leaves to these comparators: stage 3 hands stage 4 -0.20 V,
50 mV past its threshold.

### Test mode at the slow corners with the new rule

With the new rule the test mode completes at slow and at fast, and still rejects at slow_cold:

| Corner | Weight error | Ramp error | Run |
|---|---|---|---|
| slow | 2.23 LSB (W1 60.50 written, 62.73 measured by the bench) | 3 LSB | trim bench, commit 332f60e |
| slow_cold | no figure (trim_error) | no figure | trim bench, commit 332f60e |
| fast | 0.53 LSB | 1 LSB | trim bench, commit c36fa05 (gear integration) |

At slow_cold the rejection has another cause. Stage 1's residue at the +125 mV test input reads
0.17 V in setting A, where 0.25 V is due, and it drifts from 0.226 V over the first four samples
(the trim bench's probe record), so stage 1 neither settles nor forgets its previous sample
within the amplify phase. That is the failure of residue_settling at slow_cold (42.9 mV), not a
failure of the test mode. At slow the written W1 is 2.2 LSB under the bench's own measure of the
DAC step, and the ramp misses by one LSB, for the same reason in a milder form (residue_settling
11.7 mV at slow).

### Kick cancellers

A one-comparator deck measured how far the threshold follows the input common mode.

The four-input StrongARM balances the signal pair against the reference pair, so its threshold
is the reference difference scaled by the ratio of the two pairs' overdrives. At slow the
signal gates near VCM have only about 0.1 V of overdrive, so every millivolt that the signal
common mode loses against the reference gates moves the threshold by about 1.5 mV. A deck with
one comparator on stiff references and inputs shifted from VCM (run of a deck outside signoff,
slow) gives the lower threshold below. The second column is the same comparator with kref = 1
and reference gates on VCM +- 75 mV, as from a ladder, and the third a PMOS-input StrongARM
with those gates.

| Input common mode against VCM | VREFP and VREFN, kref 0.25 | VCM +- 75 mV, kref 1 | PMOS input, VCM +- 75 mV |
|---|---|---|---|
| -120 mV | -342.7 mV | -338.3 mV | -74.5 mV |
| -90 mV | -284.8 mV | -280.3 mV | -87.2 mV |
| -60 mV | -232.6 mV | -227.9 mV | not run |
| -30 mV | -190.5 mV | -185.4 mV | not run |
| 0 | -158.5 mV | -153.0 mV | not run |
| +30 mV | -134.6 mV | -128.5 mV | not run |

Reference gates near VCM do not help, because the pairs still sit at different common modes
while the signal side is kicked. A PMOS input pair has the same small overdrive at slow and
reverses the sign of the error. So the fix is to keep the signal common mode in place.

A deck with stage 3 driven from a source, stage 4 and stage 5 as loads, and the input held at
-0.43 V (d3 = -1, stage-3 residue -0.26 V) shows the kick (run of a deck outside signoff, slow,
commit c36fa05). When stage 4's ΦSE falls, stage 3's output common mode drops by 12 mV. The
strobe 0.1 ns later takes it from 555 to 467 mV and the difference from -263 to -216 mV, because
stage 4's sampling capacitors float at that moment and leave only the cell's own output
capacitance to absorb the gate charge. The comparator was still undecided 0.45 ns after the
strobe, and d4l read wrong on every second sample.

The fix was first measured with the 1 um signal pair (commits 47ff0df to 4102f76), on block
benches and short decks only. The wider pair that the offset budget then asked for, and its
figures, are under "Comparators behind a cell". Each
comparator gate carries a MOS capacitor (NMOS, half the input device's width, l = 0.25 um)
with its source and drain on clk. As the strobe rises, its channel empties back into the gate
while the input device draws its own channel charge and its drain falls. The channel charge of
both devices follows the same overdrive, so the cancellation should hold over the corners and
for both signs of the input. The cancellers draw no static current.

| Run (slow, input -0.43 V) | Common-mode dip at the strobe | Difference at the strobe | d4l |
|---|---|---|---|
| commit c36fa05 | 88 mV | -263 to -216 mV | wrong on every second sample |
| cancellers 0.5 um | 37 mV | -267 to -237 mV | right at every sample, decided 0.35 ns after the strobe |
| cancellers 0.7 um | 31 mV | -266 to -223 mV | right at every sample |

These are runs of the deck outside signoff. The 0.5 um row has the cancellers of commit 47ff0df.
The 0.7 um cancellers cut the common-mode dip a little more but give a larger differential
step as the strobe rises, since they release their charge before the input devices draw theirs.
The cancellers stay at half the input device's width, where the overlap charge matches exactly.

#### Thresholds behind a cell

A staircase deck steps stage 3's input so that its residue alternates in sign and grows by
15 mV every sample (d3 = 0 throughout, stage 4 and stage 5 as loads), and each threshold is
read between the last residue that decided one way and the first that decided the other (runs
of decks outside signoff).

| Corner | Upper threshold | Lower threshold | Run |
|---|---|---|---|
| slow | above 252 mV, never decided | -259.5 mV (between -251 and -268 mV) | commit c36fa05, residues 90 to 268 mV |
| slow | above 189 mV, never decided | -180.8 mV (between -174 and -188 mV) | commit 47ff0df, residues 105 to 206 mV |
| tt, 1.08 V, 27 C | above 209 mV, never decided | below -209 mV, never decided | commit c36fa05, residues 105 to 209 mV |
| tt, 1.08 V, 27 C | 201.2 mV | -201.5 mV, and -209 mV read both ways | commit 47ff0df, residues 105 to 209 mV |
| typical | 172.0 mV (between 165 and 179 mV) | -172.0 mV (between -165 and -179 mV) | commit 47ff0df, residues 105 to 209 mV |

At typical both thresholds sit at +-172 mV, inside the +-30 mV window, and a repeated level
decides the same way. The cancellers moved the lower threshold at slow from -259.5 to -180.8 mV
but not into that window, and the upper comparator still did not fire at +189 mV. slow_cold and
fast were not run on this deck. Stage 3's output common
mode still fell by about 30 mV during the decision (549 to 516 mV, tt at 1.08 V), after a rise
of about 30 mV as the cancellers released their charge ahead of the input devices. Once the
drains have fallen, the input devices likely sit in triode with a full channel, which
half-width cancellers match only in part. At -209 mV the lower comparator decided right after a positive
sample and wrong after a negative one, so the decision still depends on the previous sample
near the threshold.

The tt run at 1.08 V came from a copy of a slow run folder whose trailing `.param vdd=1.08` was
left in place (the hazard noted under bench mechanics), so it is not the typical corner.

#### Block benches

The cancellers moved the block figures little (commit 47ff0df, schematic):

| Figure | typical | slow | slow_cold | fast | Run |
|---|---|---|---|---|---|
| quarter threshold, stiff inputs | 148.5 mV | 154.0 mV | 167.7 mV | 150.9 mV | strongarm |
| zero offset | -0.29 mV | 0.00 mV | 0.05 mV | -0.54 mV | strongarm |
| decision at 2 mV, quarter and zero | 0.37, 0.37 ns | 0.68, 0.76 ns | 0.75, 0.98 ns | 0.21, 0.22 ns | strongarm |
| comparator clock power | 0.046 uW | 0.038 uW | 0.038 uW | 0.053 uW | strongarm |
| codes of the nine strobes | all right | all right | all right | all right | subadc |
| strobe to dh | 0.45 ns | 0.75 ns | 0.77 ns | 0.29 ns | subadc |
| wrong decisions | 0 | 0 | 0 | 0 | flash |
| reference error before a strobe | 6.5 mV | 8.6 mV | 8.8 mV | 5.2 mV | flash |
| stage-2 thresholds behind stage 1 | 151.0, -143.2 mV | 145.8, -137.2 mV | not run | not run | subadc_stage |
| common-mode kick, upper and lower | 43.2, 44.0 mV | 43.7, 44.4 mV | not run | not run | subadc_stage |

The quarter threshold on stiff inputs was 154.95, 159.02, 173.78 and 155.58 mV before (section
on comparator kickback), so the cancellers lower it by 4.7 to 6.5 mV on stiff inputs; the cause
of that shift was not separated. Behind stage 1 the common-mode kick halved (85.8 mV at typical before), and at slow
subadc_stage gives thresholds for the first time with no threshold error. Its differential kick
figure (3.2 % upper, -9.9 % lower at typical, -1.1 % and -11.9 % at slow) is read at the lowest
common mode within 3 ns of the clock edge, which is now stage 1's own step at the end of its
amplify phase, about 0.7 ns after the strobe, and not the strobe itself.

## Comparators behind a cell

The cause is under "The comparator behind a cell" and the cancellers under "Kick cancellers".
This section covers the comparator of branch corners-next, which adds the cancellers and widens
the signal pair for the offset budget. Main keeps the 1 um pair without cancellers.

### Offset with the cancellers

The cancellers left the signal pair at 1 um / 0.25 um, but the strongarm bench with mismatch read
the comparator over the 15 mV budget at both thresholds (strongarm bench, typical, commit
4102f76, with the cells of 47ff0df). That run was stopped after 20 of its 40 samples to free
its cores for the wider pair. On branch corners-next the signal pair is 1.5 um / 0.25 um in one
finger, the reference pair 1.5 um times kref in the same finger layout, and the cancellers half
those widths (commit e6c65b0). Over 40 samples it reads 12.6 mV at the quarter threshold and
13.2 mV at zero, against 15.4 and 14.4 mV for main's comparator without cancellers (commit
6c98bec, 40 samples). At kref = 0.25 the reference cancellers are 0.19 um wide, where
the 1 um pair had put them at 0.125 um, under the kit's minimum width of 0.15 um.

| Signal pair | Samples | Quarter threshold, mean | Quarter threshold sigma | Zero offset sigma | Run |
|---|---|---|---|---|---|
| 1 um, cancellers 0.5 um | 1 to 20 | 144.79 mV | 15.39 mV | 16.16 mV | strongarm, typical, commit 4102f76 |
| 1.5 um, cancellers 0.75 um | 1 to 20 | 142.22 mV | 13.04 mV | 13.26 mV | strongarm, typical, commit e6c65b0 |
| 1.5 um, cancellers 0.75 um | 1 to 40 | 143.51 mV | 12.58 mV | 13.17 mV | strongarm, typical, commit e6c65b0 |

Sample k of both runs has the same seed and the same devices in the same order, and the kit
scales each device's threshold draw by one over the square root of its area, so the two runs
can be compared sample by sample. Over the first 20 samples the zero offset fell to a median of
0.82 of its 1 um value, close to the square root of 1/1.5, and the quarter threshold's error
(against each size's own nominal threshold, 148.5 and 145.5 mV) to a median of 0.85. The latch
and the other devices, which did not change, keep the rest.

### Kick with the wider pair

The staircase deck of "Kick cancellers" was run again at slow with the wider pair, and the
common-mode dip and the change of the difference were read within 0.5 ns of stage 4's strobe,
before stage 3's own step at the end of its amplify phase (runs of the deck outside signoff,
slow, schematic).

| Comparator | Common-mode dip | Difference change | Upper threshold | Lower threshold |
|---|---|---|---|---|
| 1 um, no cancellers (commit c36fa05) | 91 mV (86 to 97) | -14.8 % | above 252 mV, never decided | -259.5 mV |
| 1 um, cancellers 0.5 um (commit 47ff0df) | 56 mV (50 to 60) | -4.3 % | above 189 mV, never decided | -180.8 mV |
| 1.5 um, cancellers 0.75 um (commit e6c65b0) | 62.5 mV (57 to 68) | -8.1 % | 212.3 mV (between 204 and 220 mV) | -212.1 mV (between -204 and -220 mV) |

With its cancellers the wider pair still dips the common mode less than the 1 um pair did
without them, but more than the 1 um pair with them, and its lower threshold at slow sits
31 mV further out. Both thresholds now sit at about +-212 mV, 62 mV past
+-Vref/4, and every decision of the staircase followed its input.

### Block benches with the 1.5 um pair

The block benches with commit e6c65b0 (schematic, no mismatch) give:

| Figure | typical | slow | slow_cold | fast | Bench |
|---|---|---|---|---|---|
| quarter threshold, stiff inputs | 145.47 mV | 153.09 mV | 167.48 mV | 143.16 mV | strongarm |
| zero offset | -0.94 mV | -0.46 mV | -0.32 mV | -1.23 mV | strongarm |
| decision at 2 mV, quarter and zero | 0.31, 0.32 ns | 0.56, 0.64 ns | 0.63, 0.79 ns | 0.22, 0.19 ns | strongarm |
| comparator clock power | 0.049 uW | 0.040 uW | 0.039 uW | 0.057 uW | strongarm |
| stage-2 thresholds behind stage 1 | 154.2, -148.6 mV | 151.5, -144.9 mV | 209.8, -141.6 mV | 150.0, -145.1 mV | subadc_stage |
| common-mode kick, upper and lower | 43.8, 44.8 mV | 46.1, 46.6 mV | 57.3, 51.7 mV | 43.1, 43.5 mV | subadc_stage |
| differential kick, upper and lower | -0.5, -4.3 % | -1.4, -11.3 % | -6.6, -12.0 % | 6.3, -11.1 % | subadc_stage |
| threshold errors | 0 | 0 | 1 | 0 | subadc_stage |

The wider pair decides faster than the 1 um pair (0.56 against 0.68 ns at slow for the quarter
threshold) and moves the thresholds behind stage 1 outward by 3 to 8 mV (151.0 and -143.2 mV at
typical with the 1 um pair). The common-mode kick behind stage 1 stays at about 45 mV. The
slow_cold and fast columns of subadc_stage come from commit d8cbadd, which adds the bias copies
of "Residue memory in a mismatch sample" and the wider DAC VCM switch of stage 1 to the same
comparator. At slow_cold the upper threshold reads 209.8 mV with a resolution of 15.6 mV and one
threshold error, because stage 1 is still settling while the strobe samples its residue
(residue_settling has no figure there). The subadc and flash benches at typical and slow_cold
with commit d8cbadd decide every code right (flash reference error 3.3 and 4.4 mV, no threshold
error), and the subadc and flash benches at slow and fast were not run with the wider pair.

### Whole converter

| Figure | Limit | 1.5 um pair | main | Run |
|---|---|---|---|---|
| trim_weights | 1 LSB | 0.12 LSB | 0.13 LSB | trim, typical, commit e6c65b0 |
| ramp_codes | 2 LSB | 0 LSB | 0 LSB | trim, typical, commit e6c65b0 |
| sine_codes | 2 LSB | no figure | 1 LSB | sine, typical, commit e6c65b0 |

The test mode wrote W1 = 63.25 and W2 = 32.00, against 63.17 and 31.88 from the bench's own
measure of the DAC steps, and the 16-level ramp converted without error (1,372 s of CPU). The sine
bench stopped with "timestep too small" at 3.78 us, 0.5 ns after a rising clock edge, under the
trapezoidal integration that it had kept for its CPU time. The sine deck of that branch uses gear
integration like the trim and wake decks (commit a934513). With the bias copies and the wider
DAC VCM switch merged as well (commit d8cbadd), the sine bench at typical under gear reads
1 LSB (W1 = 63.25 and W2 = 31.75 written by the test mode in the same run, 2,604 s of CPU) and
0.83 mW of active power, and the trim bench at typical reads 0.49 LSB and a ramp error of 0 LSB
(the bench measures W1 = 63.74 and W2 = 31.88, 1,448 s of CPU). The trim bench at slow was
not run outside CI.

### Group shares of the offset

An attempt to split the quarter-threshold offset by device group, by setting mm_ok=0 on all but
one group in copies of a sample's deck, gave shares that did not add up to the whole (seed 3:
+32.2 mV with every device drawn, -17.6 mV summed over four groups; runs of decks outside
signoff, typical). An instance with mm_ok=0 likely draws no number, so every later instance
takes another draw. Compare sizes by sample with every device drawn, as above, and not by
switching groups off.

## Simulator stops at reltol 1e-3

Two whole-converter runs stopped with "timestep too small" at reltol 1e-3 and trapezoidal
integration: wake at slow with +0.53 V (at 50.8 ns, as stage 1 first samples) and trim at fast
(at 425 ns), both with commit dd11f6a. The same wake run completed with reltol 1e-4 (first code
240, error 0 LSB, 1,030 s of CPU) and with gear integration at reltol 1e-3 (error 0 LSB, 798 s),
and the trim run at fast completed with gear (weight error 0.42 LSB, ramp error 1 LSB, 2,184 s);
these were runs of copies of the decks outside signoff. The wake and trim decks now use gear
integration (commit c36fa05), and the trim bench at fast completes with it (0.53 LSB, ramp 1 LSB,
commit c36fa05). The sine bench kept trapezoidal integration for its CPU time until its run at
typical stopped the same way at 3.78 us with the 1.5 um comparator pair (sine bench, typical,
commit e6c65b0). It uses gear integration on branch corners-next (commit a934513), and on main,
which keeps the 1 um pair, it keeps trapezoidal integration.

## Sine record late by 0.65 ns

The sine bench at typical missed sine_codes by one LSB: 3 LSB, with active power 0.69 mW (sine
bench, typical, commit dd11f6a; the test mode wrote W1 = 64.00 and W2 = 32.00). The errors were
largest at the zero crossings, +-2.5 LSB with the sign of the slope, and under 1 LSB at the
peaks. Taking the source 0.6 to 0.8 ns before each measured fall of stage 1's ΦSE brought the
error to 1 LSB, and so did a memory of 2 % of the previous sample; the record alone cannot tell
the two apart. The residue bench separates them, because its levels jump by half the range
and it reads 0.87 mV at typical, so stage 1 keeps far less than 0.1 % of the previous sample.

A stage-1 deck (stage 1 with stage 2 as load and clockgen, the same sine, 25 samples, runs of a
deck outside signoff at typical) fits the residue against the source at a shifted instant:

| Stage 1 | Best shift | Residue error at that shift | at no shift |
|---|---|---|---|
| extracted, as drawn | -0.65 ns | 2.94 mV | 21.7 mV |
| schematic | -0.45 ns | 2.34 mV | 15.0 mV |
| schematic, Cf switch 8 um and 16 um | -0.30 ns | 0.50 mV | 9.3 mV |
| schematic, Cf switch 16 um and 32 um | -0.30 ns | 0.84 mV | 9.9 mV |
| schematic, Cf switch 8 um and 16 um, summing-node switches 14 um | -0.20 ns | 0.28 mV | 6.1 mV |

The transmission gate that lets Cf track the input beside Cs was 1 um and 2 um and is not
bootstrapped, so near mid-supply it left Cf behind Cs, and its resistance also moved with the
signal (2.3 mV of residue error after the best shift). The summing-node switches carry the
tracking current of both capacitors, so they add their own delay.

Both were widened (Cf switch 8 um and 16 um, summing-node switches 14 um, in the cell too through
wsw) and drawn, and merged with the shielded CMFB drawing (commit d485aff). On the drawn cell the
delay fit of the sine record moved from -0.65 to about -0.4 ns, and the codes with the design
weights came within 2 LSB (sine bench, typical, commit d485aff). The CMFB figures improved too
(12.1 mV at typical and 22.6 mV at fast, cmfb bench, commit d485aff), and settling read 0.57 mV
at typical. But the test mode of that commit ended with trim_error at typical in both the trim
and the sine bench, where the first-cut drawing writes its weights, so sine_codes and
active_power had no figure. The stage outputs of the trim run look as regular as before (stage 1
at +0.247 V in setting A, stage 2 at -0.104 V), so the rejection comes from the back end or the
flash. The trim deck with every stage probed (run of a deck outside signoff, typical, commit
d485aff) shows where. In setting A stage 3 hands stage 4 -0.208 V, 58 mV past the -0.15 V
threshold, yet stage 4 decides 0 at every sample; stage 6 then gets -0.228 V and also decides 0,
so the flash sees -0.455 V and reads code 0, which the logic counts as over range. It is the
failure of "Test mode rejects its run at the slow corners" (even-family comparators behind a
cell deciding 0 well past their lower threshold), together with the logic's over-range rule.

The cell samples a held residue, so its switches went back to their old sizes, and mdac_core
takes the two widths as parameters (ksum for the summing-node switches, ktrack for Cf's switch)
that only mdac1 raises, to 14 and 8. With the stage-1 switches alone the old over-range rule
still rejected the test mode at typical (trim bench, typical, commit 68ab136), and with the rule
of "Over-range rule of the test mode" the test mode writes its weights and the sine record meets
the row. The shielded sense node came back with it.

| Attempt on sine_codes | Figure at typical | Run |
|---|---|---|
| first cut of the drawing | 3 LSB, delay fit -0.65 ns | sine bench, commit dd11f6a |
| wider Cf and summing-node switches with the shielded CMFB | no figure (trim_error); 2 LSB with the design weights | sine bench, commit d485aff |
| wider switches in stage 1 only, shielded CMFB, new over-range rule | 1 LSB (W1 = 63.25, W2 = 32.00 written in the same run), active power 0.695 mW | sine bench, commit 1bba321 |

## Residue memory in a mismatch sample

Mismatch sample 5 of the residue bench read 4.07 mV (CI run of commit 27e6f14). The residues of
the middle segment sat about 3.5 mV above the fitted line for inputs below 0 and 3.9 mV below
it above 0. The bench takes every negative input of that segment after a large positive one and
the other way round, so the error follows the previous sample, which the outer segments hide
in their own intercepts.

A short deck (sample 5's flattened run of that CI run, with eight levels, outside signoff)
showed the memory directly. The same input of -0.0375 V read -89.65 mV after +0.6 V, -93.26 mV
after -0.6 V and -94.45 mV after itself, where the same deck built from that CI run's typical
folder, without mismatch, reads -73.70, -73.63 and -73.93 mV. At the end of the amplify phase the residue was still moving by
about 0.1 mV/ns. The cause was the bias: vbl sat at 0.270 V against 0.129 V without mismatch
(vbh 1.032 V against 1.052 V), so the PMOS half of every resistor conducted less, the drop
across it grew from 0.47 to 0.59 V, and the output pairs settled with a few times less current.

| Deck (sample 5, typical) | -0.0375 V after +0.6, after -0.6, after itself (mV) |
|---|---|
| as drawn | -89.65, -93.26, -94.45 |
| vbh and vbl forced to their values without mismatch | -93.65, -93.44, -93.77 |
| vbh 1.045 V, vbl 0.184 V forced | -93.42, -93.40, -93.83 |
| vbh 1.045 V, vbl 0.210 V forced | -92.96, -93.31, -93.91 |

The spread grows quickly once vbl rises by more than about 80 mV. Over ten mismatch samples of
the bias alone (an exploratory copy of the bias bench, typical, on the cells of commit 0df772e
with only the number of copies changed) vbl had a sigma of 55 mV with
one replica leg, 27 mV with four copies and 19 mV with eight, and vbh 43, 23 and 17 mV. The main
leg of ringamp_bias was given eight copies in parallel (the `copies` parameter multiplies every
device), which leaves its operating point unchanged and raised the bias power at typical from
25 to 157 uW (bias bench, typical, commit 8f7b4c8). The common-mode leg stays at one copy,
since four copies changed nothing in the deck below.

| Sample | One copy (mV, CI run of commit 27e6f14) | Eight copies (mV, residue bench, typical, stage 1 extracted, commit 8f7b4c8) |
|---|---|---|
| 1 | 1.21 | 1.28 |
| 2 | 0.71 | 0.66 |
| 3 | 1.22 | 1.17 |
| 4 | 1.88 | 1.58 |
| 5 | 4.07 | 1.35 |
| 6 | 0.30 | 0.29 |
| 7 | 0.48 | 0.49 |
| 8 | 0.43 | 0.45 |

Sample 4 still misses the 1.5 mV row, at its first point. That point is the first amplify phase
after en rises, and in sample 4 it reads 2.6 mV lower than the same input one and two clocks
later (short deck of sample 4 with eight copies: -590.19 mV, then -587.56 and -587.79 mV).
Four copies of the common-mode leg moved it by less than 0.1 mV. In that phase stage 2 and the
CMFB start from their parked state, and stage 1 is still settling at about 0.1 mV/ns when the
residue is read, which likely lets the different start show; no deck has separated the two. The first point is the largest error in six of
the eight samples (sample 5 reads 1.30 mV there and 1.35 mV at -0.4875 V, and sample 6 peaks at
+0.6 V). The bench keeps the point, because the wake and the order of the levels are part of
what it defines, and the row stays pending. Faster final settling at typical is the lever, the
same one that the slow corners need.

The eight copies were taken out again (commit 43bafd0 reverts commit 8f7b4c8). With them the
loop bench found no operating point at slow_cold on the drawn cell: dynamic and true gmin
stepping and source stepping failed, and the transient operating point stopped on a time step
too small, so mdac1's loop row had no figure (`signoff run signoff/mdac1.toml` in the CI run of
commit 88d91dd). The same bench with one copy on that commit converges and reads 76.95 deg
(loop bench, slow_cold, outside CI). The bias leg therefore has one copy again, and the residue
figures with mismatch are those of one copy. Eight copies remain the measured remedy for the
memory, once every bench finds its operating point with them at slow_cold.

## Merges taken out

The comparator with kick cancellers and the 1.5 um pair (commits 47ff0df to b534945), the six
times wider DAC VCM switch of stage 1 (79b12a6) and the gear integration of the sine deck
(a934513) were merged into main and run in CI (commit 3bb0a27). They met their own aims: the
offset sigma fell to 12.6 and 13.2 mV, the settling record at slow to 11.5 mV, and the sine and
trim benches at typical met their rows (1 LSB, 0.49 LSB, runs of commit d8cbadd in "Whole
converter" above). But in that CI run two rows that main meets missed:

| Row | Main (CI run of commit 27e6f14) | Merged (CI run of commit 3bb0a27) |
|---|---|---|
| wake_first_sample, slow_cold, -0.53 V | 0 LSB | no figure: the six settled codes spread over 2 LSB (first code 14, settled 16) |
| trim_weights_mismatch, sample 1 | 0.17 to 0.49 LSB over the three samples | the test mode ended with trim_error at 1475 ns |

Neither was diagnosed in this round. The wake miss is at slow_cold, where stage 1's residue
still moves when the comparators strobe, and the trim miss is in a mismatch sample. The wider
pair's kick and the DAC switch's timing are the candidates, but no deck has separated them. The merged state lives on
branch corners-next, and main's cells, benches and drawing are those of commit 0df772e again.
The rest of that CI run (60.6 minutes) read, for the merged state: sine_codes 1 LSB and active
power 0.70 mW at typical, trim_weights 0.41 to 7.60 LSB over the corners (0.49 at typical, 3.66
at slow), ramp_codes 2 LSB at slow and 6 LSB at slow_cold, residue_linearity 68.6 mV at
slow_cold, residue_linearity_mismatch 0.33 to 3.58 mV (sample 5), cmfb_stability 53.9 mV and
cmfb_stability_stage 33.2 mV at slow_cold, both loop rows at least 73.1 deg, sleep current
1.29 uA, and the planted output-pair fault caught.
The figures of "Flip and DAC switches at mid-supply" and "Comparators behind a cell" describe
that branch. The eight bias copies of "Residue memory in a mismatch sample" are on neither main
nor the branch; their figures are runs of commit 8f7b4c8.

## Test mode rejected ordinary comparator offsets

The test mode threw away the weights of ordinary chips. The logic's testbench now runs the test
mode around a behavioural pipeline with stage gains of 1.99 and 1.984. With the logic of commit
cbef597 and its +125 mV input it rejected all 8192 combinations of comparators 45 mV off with
stage 1's upper threshold at +110 mV, and 31 of 200 draws of 17.9 mV sigma on every comparator
and the flash (`make test` with the new cases on that logic, run outside CI). There were two
causes:

- The unforced check sample needs d1 = 0, and +125 mV lies 16 to 25 mV under stage 1's upper
  threshold, against a spread of 17.9 mV.
- The forced settings left stages 3 to 6 about 50 mV from their thresholds at nominal offsets.
  A late stage-6 decision put its residue past +0.3 V, and the flash's code 3 at dither position
  0 counted as over range, although the four positions resolve the residue up to +0.375 V.

Fix (commit 2d32585): the test input is +75 mV, so the stage-3 input of every setting is about
+-0.3 V and stages 4 to 6 see about 0 V. Stage 2's input in the d1 = 0 setting then sits on its
threshold, so d2 is forced to 0 there, and that setting also serves as d2 = 0 for W2. A flash end
code counts as over range only where stage 6's decision leaves its residue free to pass the
resolved range of -0.6 to +0.375 V. The testbench then rejects none of the 8192 combinations and
none of the 200 draws, with worst weight errors of 0.42 and 0.33 LSB.

The first trim run with the new input and the old bottom rule (trim bench, typical, three
mismatch samples, run outside CI) rejected sample 2. A copy of its deck that writes every
decision and stage output (run outside signoff) showed why. Stage 1's output sat 57 mV low (0.091
V in setting A, against 0.148 V without mismatch), so setting C handed stage 4 -0.27 V, and stage
4's lower comparator decided 0 there on alternate samples:

| Setting C sample | d3, d4, d5, d6 | Stage-5 input | Stage-6 input | Stage-6 residue | Flash at position |
|---|---|---|---|---|---|
| 1 | -1, -1, 0, 0 | +0.021 V | +0.015 V | +0.032 V | 2 at 0 |
| 2 | -1, 0, -1, -1 | -0.577 V | -0.579 V | -0.554 V | 0 at 1 |
| 3 | -1, -1, 0, 0 | +0.018 V | +0.010 V | +0.023 V | 2 at 2 |
| 4 | -1, 0, -1, -1 | -0.578 V | -0.580 V | -0.556 V | 0 at 3 |

Both paths give the same back-end code (-88 quarter LSB), and -0.556 V lies inside the resolved
range, but code 0 at position 3 counted as over range. After d6 = -1 the residue cannot pass -0.6 V
while stage 6's input stays inside the full scale, so that reading now stands, and code 0 at
position 3 still counts after d6 = 0 or +1, which a stopped converter gives. With it the same
runs read:

| Run | W1 written, bench | W2 written, bench | Weight error | Ramp error |
|---|---|---|---|---|
| typical | 63.25, 62.88 | 32.00, 31.86 | 0.37 LSB | 0 LSB |
| sample 1 | 63.25, 62.93 | 32.00, 31.88 | 0.32 LSB | 0 LSB |
| sample 2 | 62.75, 62.95 | 31.75, 31.84 | 0.20 LSB | 0 LSB |
| sample 3 | 63.25, 62.99 | 32.00, 31.90 | 0.26 LSB | 0 LSB |

These are trim bench runs at typical on commit 2d32585 (`signoff sim`, stage 1 extracted). The
stage-bench W1 now takes its scale from the stage-bench W2, not from 32, since the logic
reconstructs with the measured W2.

The mismatch samples also show that the stage outputs carry offsets of tens of millivolts (stage
1: -57, +9 and +16 mV against the run without mismatch), so the stage inputs of the back end
are not where the nominal path puts them. An exploratory behavioural model outside the project
(600 chips a setting, comparator offsets of 17.9 mV sigma) rejected 1 % of chips at +75 mV with
stage output offsets of 2 mV sigma and 10 % with 10 mV under the old end-code rules, and none up
to 30 mV with the top end judged by d6. What the flash's asymmetric range leaves open is a
stage-6 input above +0.4875 V after d6 = +1, whose residue passes +0.375 V. The test mode then
rejects its run, since the four positions cannot resolve it.

### Trim at slow with the new input

In the CI run of commit 8abaee2 the test mode met at typical (0.37 LSB), at fast (0.60 LSB, W1
63.25 written against 62.65 measured by the bench) and in the three mismatch samples (0.20 to
0.32 LSB), with ramp errors of 0 LSB in all five. At slow and slow_cold it ended with
trim_error, where the CI run of commit 27e6f14 had written weights 3.19 LSB off at slow. A copy
of the slow run's deck that writes every decision and stage output (run outside signoff) shows
why. Stage 3's upper comparator, behind a cell at slow, sits near +0.28 V and decides 0 and +1
on alternate samples with its input steady at +0.284 V:

| Setting A sample | d3, d4, d5, d6 | Stage-4 input | Stage-6 residue | Back-end code |
|---|---|---|---|---|
| 1 | 0, +1, +1, +1 | +0.561 V | +0.276 V | 64 |
| 2 | +1, 0, 0, 0 | -0.020 V | +0.162 V | 72 |

The two paths should give the same code. They differ by 8 quarter LSB because the cells do not
settle at slow (residue_settling, 17.8 mV), so the repeat of A, which alternated in another
phase, missed by 12 counts and the run was rejected. The rejection is right, since the back end
itself is 2 LSB wrong there. The old +125 mV input kept stage 3's input at -0.1 V, away from the
slow thresholds, and so wrote weights, 3.19 LSB off. Both causes are the listed ones at slow:
the comparators behind a cell (comparator_alternation_slow) and the cell's settling.

## Crossed corners

The four locked corners tie the supply and the temperature to the process: slow at 1.08 V, fast
at 1.32 V, and the passives (res, cap, hbt) at the transistors' side. The specification allows
any supply from 1.08 to 1.32 V and any temperature from 0 to 70 C, so five crossings were run
once at every block bench, outside CI. They are defined in signoff/crossed/varinga_crossed.toml,
which includes signoff/varinga.toml and adds only its own corners, so the benches, cells and
the drawn mdac1 are the same as in sign-off. CI runs only signoff/*.toml and never reads it.

| Corner | Process | vdd (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 | 0 | wcs |
| ff_hot_low | ff | 1.08 | 70 | bcs |
| ss_passives_bcs | ss | 1.08 | 0 | bcs |
| ff_passives_wcs | ff | 1.32 | 0 | wcs |
| tt_passives_wcs | tt | 1.2 | 27 | wcs |

You rerun them with `make crossed`, one `signoff sim` of every bench at every crossed corner,
two runs at a time, into build/crossed. It prints each run's figures and rows and exits non-zero
when a run fails or misses a row. `CROSSED_BENCHES="loop bias" CROSSED_CORNERS=ff_hot_low`
narrows it. The runs below were made by an earlier Tcl runner (commit 3bbcd0a) that queued the
same `signoff sim` runs one bench and corner at a time; `signoff sim` takes several benches and
corners itself, so the runner was dropped.

### Figures

Runs of `make crossed` on the circuits of commit dd11f6a (runner of commit 3bbcd0a), with mdac1
extracted from build/layout/mdac1.gds and the other blocks on their schematics. The sleep row
sets its own temperature, so the sleep bench ran at 70 C at every corner. A figure in bold misses
its row or budget.

| Figure | ss_cold_high | ff_hot_low | ss_passives_bcs | ff_passives_wcs | tt_passives_wcs | Limit |
|---|---|---|---|---|---|---|
| residue: linearity (mV) | 1.23 | 0.48 | **155.9** | 0.63 | 0.77 | 1.5 |
| settling: worst record (mV) | 0.26 | 0.42 | **38.3** | 0.31 | 0.17 | 1.0 |
| loop: stage 1, worst of three points (deg) | 72.3 | 74.7 | **no operating point** | 76.6 | 71.3 | 45 |
| loop: stage 1 crossing at mid-swing (MHz) | 35 | 55 | | 82 | 50 | |
| loop: cell, worst (deg) | 77.0 | 75.2 | **no operating point** | 76.7 | 73.8 | 45 |
| cmfb: stage 1 (mV) | 17.0 | **60.1** | **76.9** | **51.1** | **26.4** | 25 |
| cmfb: cell (mV) | 6.4 | **26.4** | **55.8** | 18.7 | 5.6 | 25 |
| bias: smallest gate distance from a rail (V) | 0.163 | 0.102 | 0.114 | 0.120 | 0.129 | 0.1 |
| bias: power (uW) | 21.6 | 28.9 | 3.5 | 70.3 | 25.0 | |
| bias: vbl ripple (mV peak to peak) | 87 | 93 | 73 | 118 | 90 | |
| startup: last gate more than 10 mV off, after the ramp (ns) | 125 | 77 | 257 | 40 | 106 | |
| flash: wrong decisions | 0 | 0 | **2** | 0 | 0 | 0 |
| flash: reference error before a strobe (mV) | 6.2 | 6.7 | 10.5 | 4.3 | 5.9 | |
| flash: ladder current, enabled (uA) | 35.7 | 42.7 | 42.6 | 35.9 | 35.7 | |
| strongarm: decision at 2 mV, quarter and zero comparator (ns) | 0.40, 0.41 | 0.32, 0.36 | 0.77, 0.99 | 0.24, 0.22 | 0.38, 0.38 | 1.5 |
| strongarm: quarter threshold, stiff inputs (mV) | 139.9 | 167.7 | 173.8 | 155.6 | 155.0 | 150 ± 30 in the converter |
| subadc: codes of the nine strobes | all right | all right | all right | all right | all right | |
| subadc: strobe to dh (ns) | 0.46 | 0.44 | 0.78 | 0.30 | 0.45 | 2.0 with the DAC drive |
| clockgen: ΦA rise to the other family's ΦSE fall (ns) | 23.75 | 23.68 | 23.02 | 24.11 | 23.71 | 22.0 |
| clockgen: ΦSE fall to the other family's ΦS or ΦSE rise (ns) | 0.90 | 0.96 | 1.41 | 0.65 | 0.94 | above 0 |
| clockgen: ΦQ rise to ΦA rise (ns) | 1.03 | 1.09 | 1.60 | 0.74 | 1.07 | |
| clockgen: overlaps, missing edges | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| bootstrap: on-resistance, 0.3 to 0.9 V (ohm) | 193 | 283 | 334 | 178 | 228 | 400 |
| bootstrap: tracking error at 9.8 MHz (mV) | 0.04 | 0.06 | 0.10 | 0.03 | 0.05 | 1.17 |
| bootstrap: gate stress above vdd (V) | 0.046 | 0.030 | 0.042 | 0.036 | 0.038 | 0.1 |
| sleep: current at 70 C (uA) | 0.37 | 1.06 | 0.30 | 1.27 | 0.46 | 5 |

The ss_passives_bcs corner has the locked slow_cold corner's transistors, supply and temperature,
and the locked fast corner's passives. Where a figure depends on the transistors alone, it equals
the locked corner of the same transistors: the quarter threshold reads 173.78 mV there and at
slow_cold, 155.58 mV at ff_passives_wcs and at fast, and 154.95 mV at tt_passives_wcs and at
typical (the figures of the section on comparator kickback). Only the flash uses resistors (rppd),
so the passives reach the other blocks through the MIM capacitors.

### What misses

- **Stage 1 at ss_passives_bcs.** The residue misses its row by a factor of 100 and the settling
  record is 38 mV short, against 41.4 mV at slow_cold (Figures of this round). The loop of stage 1
  crosses at 6.8 MHz at slow_cold (loop bench, slow_cold, commit dd11f6a), so stage 1 does not
  settle within the 22 ns amplify phase with slow transistors at 1.08 V and 0 C, and the passives
  do not change that. The same transistors at 1.32 V (ss_cold_high) cross at 35 MHz and settle to
  0.26 mV, so the low supply is what starves the output pair. The locked slow_cold corner misses
  the residue row as well, with 138.4 mV (residue bench, slow_cold, commit dd11f6a), so this is
  not a failure of the crossing.
- **Loop bench at ss_passives_bcs.** The operating point does not converge: dynamic and true gmin
  stepping and source stepping fail, and the transient operating point stops on a time step too
  small after 710 s, so no figure was made. Each failed step reports a singular matrix at an
  internal node of a flash ladder resistor (xfl.xlow5), the flash that loads the cell's stage 6.
  At slow_cold the same deck converges by dynamic gmin stepping and reads 74.9 and 78.5 deg (loop
  bench, slow_cold, commit dd11f6a). The ladder resistance turned out not to be the cause (Loop
  bench operating point at ss_passives_bcs), and the bench converges from commit c36fa05 on.
- **CMFB of stage 1.** It misses at four of the five corners. This is the offset of the drawn
  cell's sense path, which already misses at every locked corner (28.8 mV at typical to 71.6 mV
  at slow_cold on commit 592b19b, 66.9 mV at slow_cold on dd11f6a): ff_hot_low reads as fast (60.0 mV), tt_passives_wcs as typical, and
  ss_passives_bcs a little worse than slow_cold. ss_cold_high meets it, because the higher
  supply likely gives the slow transistors headroom.
- **CMFB of the cell.** It misses at ff_hot_low (26.4 mV, fast 18.4 mV on commit 592b19b) and at
  ss_passives_bcs (55.8 mV). On this commit the locked slow_cold corner misses it too, with
  46.3 mV for the cell and 66.9 mV for stage 1 (cmfb bench, slow_cold, commit dd11f6a), against
  29.7 and 71.6 mV on commit 592b19b, so the cell's figure grew with the comparator and sub-ADC
  rework. Both crossed corners that miss run at 1.08 V with bcs capacitors, which likely leaves
  the injection and hold capacitors smallest against the devices' own capacitance. The low
  supply is the part that slow_cold shares.
- **Flash at ss_passives_bcs.** Two wrong decisions, both at the lowest threshold with dither
  code 3 (-525 mV), with the input 20 mV above it, at the strobe of 250 ns. The reference
  difference before a strobe is 10.5 mV off there, against 4.3 to 6.7 mV at the other crossed
  corners and 8.8 mV at slow_cold, where no decision is wrong (flash bench, slow_cold, commit
  dd11f6a). The bcs ladder carries 20 % more current (42.6 against 35.5 uA) through window
  switches that are weakest at ss, 1.08 V and 0 C, so they likely take more of the drop, and at
  this input one signal gate sits 0.25 V below VCM, where the slow transistors barely conduct.
  Mended on commit cc21061 by wider window switches (Flash thresholds at ss_passives_bcs).

The bias gates stay inside the rails at every crossed corner, but at ff_hot_low vbl is 0.102 V
above vss, 2 mV from the budget, the least margin of any corner run so far (0.114 V at
slow_cold). Every other block meets its budget, and the extremes move little from the locked
corners: the longest decision is at ss_passives_bcs, 0.99 ns against 1.5 ns, and the shortest
amplify window is 23.02 ns there, as at slow_cold.

### Flash thresholds at ss_passives_bcs

The reference error is the DC drop across the window switches. A deck of the flash alone at its
operating point with dither code 3 gives the same 10.54 mV as the flash bench before a strobe
(runs of the deck outside signoff, cell of commit c36fa05). At ss_passives_bcs the NMOS switch
has 238 ohm and the PMOS switch 327 ohm, against 1,714 ohm in a segment, so the two switches of a
window take 2.0 % of its voltage. The tap next to the vrefp end (low15 at code 3) sits 6.2 mV low,
and at this input its comparator side is the one whose gates conduct. The switches have the same
resistance at slow_cold, where the wcs segments have 20 % more resistance, which gives 8.8 mV.

Attempts, flash bench at ss_passives_bcs:

| Window switches (NMOS, PMOS) | Segment length | Reference error | Wrong decisions | Ladder current | Run |
|---|---|---|---|---|---|
| 8 um, 16 um | 3.45 um | 10.54 mV | 2 | 42.6 uA | flash bench, commit c36fa05 |
| 16 um, 32 um | 3.45 um | 5.28 mV | 0 | 43.0 uA | flash bench, commit cc21061 |
| 8 um, 16 um | 6.9 um | 5.51 mV | 0 | 22.5 uA | run of the deck outside signoff |

The wider switches were taken. Longer segments would also halve the ladder current, but they
double the time constant of the taps, which must settle a dither step and the strobe kickback
within 20 ns. With the wider switches the reference error before every strobe equals the DC
figure, so the select drivers still move the window in time.

| Corner | Reference error before | Reference error after | Wrong decisions after | Ladder current after |
|---|---|---|---|---|
| typical | 6.48 mV | 3.25 mV | 0 | 39.1 uA |
| slow | 8.61 mV | 4.32 mV | 0 | 35.6 uA |
| slow_cold | 8.76 mV | 4.39 mV | 0 | 35.8 uA |
| fast | 5.17 mV | 2.59 mV | 0 | 43.2 uA |
| ss_cold_high | 6.18 mV | 3.10 mV | 0 | 35.9 uA |
| ff_hot_low | 6.66 mV | 3.34 mV | 0 | 42.9 uA |
| ss_passives_bcs | 10.54 mV | 5.28 mV | 0 | 43.0 uA |
| ff_passives_wcs | 4.30 mV | 2.16 mV | 0 | 36.0 uA |
| tt_passives_wcs | 5.94 mV | 2.98 mV | 0 | 35.9 uA |

The figures before are from the DC deck (runs of the deck outside signoff, cell of commit
c36fa05), which matches the bench wherever both were run (ss_passives_bcs, slow_cold and
ff_hot_low). The figures after are from the flash bench on commit cc21061. The wider switches add
junction leakage in power-down. With en low the flash draws at most 0.41 nA from the references
and 4.4 nA from vdd at the locked corners, against 4.1 nA from vdd at fast before (Flash ladders
drew current while parked). At ff_hot_low, the only crossed corner at 70 C, it draws 36.1 nA from
vdd and 1.4 nA from VREFN, against 35.6 and 0.7 nA with the old switches (flash bench deck at
ff_hot_low, run outside signoff on the cell of c36fa05). The sleep bench reads 1.29 uA at fast and
70 C (sleep bench, commit cc21061), so sleep_current stays met.

### Loop bench operating point at ss_passives_bcs

On commit c36fa05 the loop bench converges at ss_passives_bcs with the flash unchanged (76.5 and
78.3 deg, drawn stage 1), so the failure belongs to the circuits of dd11f6a. On those circuits a
deck that only looks for the operating point gave these results (runs of the deck outside
signoff):

| Change to the deck of dd11f6a | Operating point |
|---|---|
| none | singular matrix at xfl.xlow5, no convergence |
| flash removed | converges |
| res wcs in place of bcs | converges |
| plain resistors of 1,714 ohm in place of the ladder segments | converges |
| flash comparators removed | converges |
| 1 Tohm to ground from each comparator tail, or from each tap | converges |
| NMOS window switches of 8.2 um, or PMOS window switches of 32 um | converges |
| ladder clamp gates on vdd or on vss in place of enb | converges |
| an isolated source and resistor added outside the flash | singular matrix at xfl.xlow5 |
| gmin of 2e-12 | singular matrix at xfl.xlow5 |
| first plain iteration skipped (optran 0 1 1) | converges |
| 1 pS from every node to ground (rshunt) | converges |
| flash of commit cc21061 | converges |

Wherever it runs, the plain iteration fails, also with the flash removed, so the deck falls back
to gmin stepping. The singular matrix is the first thing that gmin stepping reports, and it
goes away when the plain iteration is skipped. It therefore comes from the point where the failed
iteration stopped, and the r3_cmc segment is only where the solver breaks down. Every change
inside the flash that was tried lets the deck converge, and the two changes outside it do not.
The ladder resistance is not the cause, so nothing in the flash was changed for it. With the wider
switches the deck of dd11f6a converges at all three points and reads 74.2 and 78.3 deg (run of the
deck outside signoff). On commit cc21061 the loop bench reads 76.5 and 78.3 deg at ss_passives_bcs,
77.2 and 75.3 deg at fast, and 76.8 and 78.5 deg at slow_cold (loop bench, drawn stage 1).

### Wake

The whole-converter wake bench ran at the two corners that cross supply and temperature, one
`signoff sim ... wake --at vin_diff=V` run for each input (commit dd11f6a). Its row asks that the
first sample after enable lies within 1 LSB of the settled code, and it is met at both corners.

| Corner | vin_diff (V) | First code | Settled code | First-sample error (LSB) | CPU (s) |
|---|---|---|---|---|---|
| ff_hot_low | 0.53 | 240 | 240 | 0 | 263 |
| ff_hot_low | -0.53 | 15 | 15 | 0 | 245 |
| ss_cold_high | 0.53 | 240 | 240 | 0 | 306 |
| ss_cold_high | -0.53 | 14 | 14 | 0 | 260 |

### Runs

The 60 runs of `make crossed` took 110 minutes, two at a time, from 06:14 to 08:04 UTC on
21 December 2026. Each ngspice run held one core, so its elapsed time is its CPU time.

| Bench | CPU a run (s) | Note |
|---|---|---|
| residue | 658 to 936 | |
| cmfb | 341 to 562 | |
| settling | 367 to 478 | cpu_s counts the last record only (59 to 83 s) |
| clockgen | 201 to 311 | wall time of the run |
| sleep | 159 to 191 | |
| strongarm | 134 to 152 | wall time of the run |
| flash | 85 to 103 | |
| subadc | 81 to 101 | wall time of the run |
| bootstrap | 34 to 48 | wall time of the run |
| loop | 31 to 49 | 708 at ss_passives_bcs, where the operating point failed |
| bias | 12 to 18 | |
| startup | 2 | |

Together they used about 3.6 hours of CPU. The comparison runs at slow_cold (flash 89 s, loop 58 s,
residue 696 s, cmfb 400 s) and the four wake runs (1,074 s) were made with `signoff sim` outside
the script. The whole-converter sine and trim benches were not run at the crossed corners.

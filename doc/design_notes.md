# Design notes

These notes record the design failures met while building the converter that are still open or whose
fix is in the design, each with its cause, its fix or the fact that it is open, and the run that
showed it. Figures from decks run outside signoff say so, and those decks are not kept. Every other
figure names its bench, corner and commit. signoff/pending lists the open rows.

## Ringamp and its bias

The first main-path ringamp oscillated in a flip-around step deck at all 32 sizings tried
(exploratory), since its first two stages acted as a comparator. The first inverter now has a
diode-connected load that sets its gain (k1), and the output pair is weak (0.3/0.9 um at l =
0.3 um), after which the step settled to 0.1 % in 10 ns at typical. With that sizing the loop bench
gave 75.7 deg at typical but 10.1 deg at slow_cold and a crossing of only 12.6 MHz at fast (loop
bench, each corner). The resistor gates now come from ringamp_bias, after Venkatachala, Madhukumar
and Hershberg (Process Invariant Biasing of Ring Amplifiers Using Deadzone Regulation Circuit, ISCAS
2018), which holds the output pair's settled current at a fixed fraction of the second stage's
current. The loop bench then gave at least 66 deg at every corner (commit 570ec3d). The bias first
drew 37 uW at typical against a budget of about 26 uW (bias bench, commit 03ba5bf). With its
common-mode leg rebuilt at about 5 uA instead of 15 uA the bias bench read 25.0, 6.3, 3.5 and
70.3 uW at typical, slow, slow_cold and fast, and the gates stayed 0.129, 0.169, 0.114 and 0.120 V
from the nearest rail (`signoff sim`, commit 592b19b).

At slow_cold the main chains rang at 200 to 400 MHz through the amplify phase in a short deck (stage
1 with stage 2 as load and clockgen, outside signoff), which the loop bench cannot see. There k1 = 4
left 114 mV peak to peak and k1 = 1.5 left 0.4 mV, and on the settling deck (outside signoff) k1 = 2
rang again at slow_cold (90 mV) where k1 = 1.5 stayed at 2.3 mV, so k1 = 1.5 is used.

Swinging the resistor gates every amplify phase drew charge from the bias lines, and two ringamps
pulled vbh from 0.825 V to 0.807 V and vbl from 0.165 V to 0.183 V (bias bench, slow_cold). The
gates now sit on vbh and vbl, and a transmission gate at the gn end of each resistor half, copied in
the replica, opens it while parked. The loaded gates then matched the unloaded ones within 2 mV
(bias bench, slow_cold), and with the PMOS resistor at 1.8 um and n3 = 3 the settling bench at
typical read 0.12 to 0.27 mV on the extracted cell. That run's 200 ns window slopes (666, 253, 119,
60 and 32 V/s) never agreed within the 1.3 us long phase, so the long phase runs for 1.5 us.

A comment rewrite once dropped the enable device xe1n, which the diff showed before the full run.
The loop bench first set the summing nodes' DC through 1 Tohm, where the gate current pulled both
outputs to 1.2 V, and now uses 1 Gohm. It also held beta at 100/278 and now takes beta as Cf over
the summing node's capacitance at 10 MHz, which reads 328, 352, 335 and 302 fF (beta 0.309, 0.316,
0.332 and 0.303) at typical, slow, slow_cold and fast (loop bench, extracted cell).

## Common-mode feedback

The first CMFB ringamp had three inverting stages, which made its loop positive (found by reading
the netlist), and it now has two. Stage 1's output common mode ended 484 mV from VCM with the input
common mode 100 mV off (cmfb bench, typical), because the sense node was reset while the next stage
kicked stage 1's outputs. Refreshing on the early phase (phse) brought it to 59 mV (cmfb bench,
typical). With the output pair driving ctl straight the loop rang for one sign of the offset (short
deck at typical, outside signoff). The CMFB now charges a held level (hold, 300 fF) through a long
and narrow output pair (0.45/0.15 um at 1 um) and joins it to the injection plates in each amplify
phase. Stage 1 and the cell went from 218 and 192 mV (cmfb bench, main) to 3.8 and 23.1 mV at
typical (cmfb bench, schematic, state before 36c648a).

The drawn cell then read 28.8 mV for stage 1 where the schematic read 6.3 mV (cmfb bench, typical),
because the sense node ain coupled to nets that switch after its auto-zero opens (1.41 fF to ctl and
1.39 fF to zg, against about 70 fF on ain). The drawing now runs ain between vss shields (commit
29ff903), which cut its coupling to switching nets from 5.18 to 0.65 fF (extracted netlists). This
moved bfp, which raised its wiring from 36.8 to 47.0 fF and the worst settling record at typical
from 0.15 to 0.51 mV (settling bench, extracted, dd11f6a and 6d1cf46). Bringing bfp and inp back
under the plates with a vss shield between them and ain has not been tried.

The CMFB is open at the slow corners. It reads 10.8, 27.0, 53.9 and 22.9 mV for stage 1 and 7.1,
2.4, 48.2 and 17.4 mV for the cell at typical, slow, slow_cold and fast, against 25 mV (cmfb bench,
commit 94cca31). A short deck (outside signoff) shows the pair refilling hold in its dead zone at
fast and the main chains ringing at slow_cold. A pair twice as wide (commit ccd4dbb) read 23.2,
18.4, 42.0 and 18.3 mV, but the loop bench found no operating point at slow_cold and settling read
1.05 mV at typical (cmfb, loop and settling benches, extracted, ccd4dbb), so it was reverted. The
mismatch samples of the row were not run.

### Stage 1 at fast over the full scale

The cmfb bench read one differential input (+0.3 V). Stepped over ten levels from -0.6 to +0.6 V,
each after one of the other sign, with the input common mode 100 mV high and low, stage 1 read
18.4, 56.0, 62.2 and 28.5 mV at typical, slow, slow_cold and fast, worst at -0.6 V after +0.6 V
(cmfb bench, stage 1 extracted, commit a99c60e, outside CI). A copy of the fast deck that writes
hold, ctl and ain (commit a99c60e, outside signoff, common mode 100 mV high) shows the cause: hold fell from 226 to
about 165 mV above VCM when it was joined to ctl, the pair pulled it further down to 125 mV against the main
chains' first -60 mV of common mode, and then raised it at 7 mV/ns while the error was over 50 mV
but at 0.6 mV/ns at 20 mV, at the end of the phase, where ain sat 9 mV from its auto-zero level.
The schematic reads 11.1 mV at fast (cmfb bench, schematic, commit a99c60e, outside CI): the drawn ain carries 25 fF of
wiring, 17 fF of it to its vss shields, so the output common mode reaches ain weaker than on the
schematic and the pair spends the phase inside its dead zone.

Attempts on copies of the extracted fast deck of commit a99c60e (common mode 100 mV high, outside
signoff):

- The plan's hold of 1.4 pF, with the output pair scaled with it: 28.0 mV; with the pair doubled,
  39.0 mV; 600 fF with the pair doubled, 30.9 mV. A larger hold loses less voltage at the join but
  more charge, and the pair still returns it inside its dead zone.
- The hold switch at a third of its width, for less capacitance on ctl: 28.7 mV. The output pair
  1.5 times wider: 23.4 mV.
- A 2 or 3 ns blank of the output pair behind ideal delay lines did not finish: the lines cut the
  time step, and the runs were stopped after 15 minutes at 39 and 49 ns.
- Sense capacitors of 45 fF: 17.0 mV at fast and 23.2 mV at typical, where the loop now
  overshoots: with the common mode 100 mV low the main chains' first -131 mV turn the pair's NMOS
  fully on, hold runs past its level, and the end error is the crawl back (copy of the typical
  deck). 40 fF: 20.0 and 22.0 mV at fast and typical.

Stage 1 took 40 fF in commit 3e2c073, and takes 30 fF again from commit 8caa4b4 (next section).
Drawn and extracted with 40 fF, it reads 22.4, 55.9, 64.8 and 20.3 mV
at typical, slow, slow_cold and fast; the cell, unchanged, 7.5, 8.2, 72.7 and 17.6 mV (cmfb bench,
commit 3e2c073, outside CI). The listed misses move by less than a tenth: settling 18.5 mV at slow,
residue linearity 15.9 and 75.4 mV at slow and slow_cold, against 17.8, 15.2 and 72.4 mV before
(CI run of 27e6f14); settling reads 0.67 and 0.12 mV and residue linearity 0.40 and 0.81 mV at
typical and fast (settling and residue benches, commit 3e2c073, outside CI).

With that drawing the loop bench found no operating point at slow_cold: gmin and source stepping
failed, and ngspice's transient fallback, with the summing nodes held at 0 V by the bench's 1 F
injection capacitors, put the outputs at vdd (loop bench, slow_cold, commit 3e2c073 before the
nodeset, `signoff run signoff/mdac1.toml` outside CI). The DC circuit
did not change, only capacitors did, so the start was at fault: the bench now sets a nodeset at
mid-supply on both loops' outputs and summing nodes, and `signoff run signoff/mdac1.toml` passes
with 73.5, 76.5, 77.2 and 77.7 deg (commit 3e2c073).

### Stage 1 with typical transistors at 1.08 V and 0 C

With typical transistors and passives at 1.08 V and 0 C, the rows residue_settling_typical_low_cold
and residue_linearity_typical_low_cold read 2.87 and 2.23 mV against 1.0 and 1.5 mV (settling and
residue benches, commit ddb0dd6, stage 1 extracted). Copies of the extracted settling deck of that
commit (outside signoff, not kept) show three causes:

- With hold forced to its final level by an ideal source, the record of -0.14 V after +0.59 V still
  read 2.4 mV at 21 ns. The loop crosses at 22.7 MHz there against 40.7 MHz at typical (loop bench,
  commit ddb0dd6), and the bias draws 9.8 against 20.9 uA (bias bench, commit ddb0dd6), as the
  self-biased currents fall with the supply and the temperature.
- Every amplify phase opens with a common-mode dip of 127 to 147 mV: o1m falls 90 mV as stage 2
  starts to sample, and at wake gn rises to 0.75 to 0.97 V in both chains before gp falls, so both
  output NMOS pull down. The CMFB pair then winds hold by 60 to 107 mV. Its first stage draws
  6.0 uA against 10.3 uA at typical and its pair settles at 34 against 71 nA (mean over 300 to
  400 ns of the long phase), so hold runs on about 4 ns after the error reverses, and the common
  mode swings from +54 to -24 mV through the phase (record -0.59 V after +0.59 V).
- At full scale the residue moves 0.17 to 0.44 mV for each mV of output common mode (records of
  +-0.59 V on attempt 3 below).

The recorded attempts, `signoff sim` at 1.08 V and 0 C with stage 1 extracted, on trees kept on
branch low-cold-attempts and merged into main's history with main's tree unchanged (commit 39b9c12):

| Attempt | Commit | settling | linearity | cmfb at fast | cmfb at typical |
|---|---|---|---|---|---|
| 1: main output pair 1.5 and 2 times wider (wout 0.45, 0.6 um) | ca597e0, 7ba2a71 | 1.93, 2.31 mV | 2.49, 4.05 mV | not run | not run |
| 2: CMFB first stage and resistor 3 times wider (kcm 3) | abfc396 | 1.76 mV | 0.94 mV | **37.7 mV** | not run |
| 3: both (kcm 3, wout 0.45 um) | 816001c | 1.79 mV | 0.64 mV | **36.7 mV** | 15.1 mV |
| 3 with 30 fF sense capacitors | ee2e487 | 1.85 mV | 1.14 mV | **46.4 mV** | 21.6 mV |
| 2 with 30 fF sense capacitors | b1fd766 | 2.87 mV | 1.11 mV | not run | not run |

The wider pair speeds the mid-range records but not the full-scale ones, whose error is the common
mode's. kcm 3 shortens the CMFB's lag, but its first stage's Miller capacitance weakens the sense:
at 9 ns ain moves by 0.41 of the output common mode against 0.71 (record -0.59 V), and the CMFB
at fast, which needs that sense, misses with a steady error of 30 to 37 mV at the +100 mV offset
(cmfb bench, fast, attempt 3). kcm 3 with larger sense capacitors was not tried.

Copies of the extracted deck (outside signoff, not kept), read on the records of +-0.59 V:

- A blank of the pair behind an RC of 3 or 6 ns (ddb0dd6), or behind a starved inverter (PMOS
  0.15/4 um) on attempt 3: hold still winds up after the blank, and the worst of three records is
  still about 1.3 mV off at 19 ns.
- The CMFB resistor 1.5 or 2 times wider, for a narrower dead zone: the common mode rings harder
  (+58 to +61 and -30 to -34 mV).
- The pair's enable devices 1 or 2 um long, to limit its current: less wind-up, but at 20 ns the
  common mode is still 21 to 35 mV off.
- v1 of both chains parked at VCM instead of vss: the dip reads -113 against -127 mV.

None meets both rows with the met cmfb row at fast, so the 40 fF sense capacitors of commit
3e2c073 are left out: with 30 fF the rows read 2.91 and 1.67 mV (commit b2780b5), so 40 fF
worsened the linearity miss by a third. Stage 1 takes 30 fF again (commit 8caa4b4), where the
two rows read 2.91 and 1.67 mV and cmfb_stability reads 28.4 mV at fast and 18.4 mV at typical
(settling, residue and cmfb benches, commit 8caa4b4, outside CI). The currents that fall with
the supply come from ringamp_bias, which takes its targets from self-biased trip-point copies and
not from the reference current on a pin of the plan. That is listed as bias_reference.

## Stage-1 settling at the slow corners

residue_settling misses at slow with 17.8 mV against 1.0 mV, gives no figure at slow_cold, where the
long phase still moves, and reads 0.58 mV at typical (settling bench, stage 1 extracted, CI run of
27e6f14). The loop crosses at 42, 11 and 5 MHz at typical, slow and slow_cold
(`signoff run signoff/mdac1.toml`, CI run of 27e6f14), so the residue still moves at 22 ns. More
output-pair current raises the crossing but moves vbl toward vss at fast.

A short deck (stage 1 with stage 2 as load, clockgen and the bias cell, outside signoff) reads the
error of a d = 0 residue at 22 ns as 0.05, 0.02, 7.2 and 21.7 mV at typical, fast, slow and
slow_cold (schematics at 0df772e). At slow_cold most of it comes from the Cf flip switch and the
DAC's VCM switch, transmission gates of 1 um and 2 um with 53.8 kohm at mid-supply there (DC
operating point of the gate alone). In that deck the flip switch six times wider read 2.13 and
9.95 mV at slow and slow_cold, and both switches six times wider 3.89 and 0.50 mV. The wider flip
switch (d215c4f) was reverted (860d7b3), because its longer bfp and bfm tracks (64.7 and 69.7 fF
against 47.0 and 49.4 fF) made settling at slow 22.9 mV on the drawn cell against 17.8 mV (settling
bench, extracted, d215c4f against the CI run of 27e6f14). The DAC VCM switch six times wider alone
(kdac = 6, commit 79b12a6) read 11.5 mV at slow and no figure at slow_cold (settling bench,
extracted, 79b12a6), and it was later taken out of main (see "Merges taken out"). The sine, trim and
wake benches were not run on that commit. The cell has the same switches and was not changed, and a
bias that raises the output pair's current at the slow corners only was worked out but not built.

## Operating point at slow_cold

The operating point at slow_cold did not converge in the whole-converter benches or the cmfb bench,
because the loop from p1ab_late into t1 (and p2ab_late into t2) of clockgen defeats gmin stepping,
while source stepping fails at slow_cold for every block of stage 1 (operating-point decks with en
low). The cmfb and settling benches set a `.nodeset` on the parked phase levels, which is still a
true operating point, and clockgen seeds its own parked state (commit dd11f6a).

## Drawn stage-1 MDAC

These faults were met and fixed while drawing mdac1 in layout/mdac1.tcl:

- Generator devices up to 0.5 um wide failed M2.b (KLayout deck on single devices), so the script
  places the gate contact 0.43 um from the diffusion and draws its own gate vias. It also wires
  every diffusion contact, because the generator left fingers unlabelled (58 PMOS extracted against
  43).
- LVS shorted vbl, vcl and vdd through the taps of isolated p-wells. The drivers xgpn now have their
  bodies on vss, which removed the islands and 203 um2 (5,305 um2, `signoff run signoff/mdac1.toml`,
  commit 8d718fb).
- Dummies shorted to each row's net gave sump 46 fF of wiring (first LVS match). They now form a
  ring tied to vss, which gave 29 fF.
- Magic exits with status 0 after a script error, so layout/build.tcl catches it and exits with 1.
- The planted fault wide_output_pair patched only cells/mdac1.spice, so its loop bench read 75.1 deg
  at fast as without it (`signoff run signoff/varinga.toml --only faults`). The patch sets wout in
  the layout script too, which reads 31.0 deg at typical (`signoff sim` in a patched copy), and the
  fault entry rebuilds the layout.

## Comparators and the sub-ADC

In the converter the stage-2 strobe pulled stage 1's outputs down by 0.18 V of common mode, and
stage 2's upper threshold sat near 0.25 V, because stage 1's ringamp settles in weak inversion and
cannot hold against the gate charge of the first cut's signal pairs (4 um / 0.25 um). The signal
pair is now 1 um / 0.25 um with a 0.2 um latch NMOS, and kref is the width ratio of the reference
pair (0.25 in the sub-ADC, 1 in the flash). Behind the real stage 1 the thresholds read 163.85 and
-153.72 mV with a common-mode kick of 85.8 mV at typical, and 146.47 and -137.76 mV with 95.3 mV at
fast (subadc_stage, commit 3402d9f).

At slow that bench printed threshold_errors = 5 because stage 1 did not amplify, and at slow_cold
its operating point did not converge (subadc_stage, commit 3402d9f), so those thresholds are open.
Their distance from the stiff-input threshold (154.95 mV at typical, strongarm bench) comes from the
signal gates' drop and stage 1's own movement, which were not separated. The cause of a +5 mV shift
of both (+5.1 mV at typical) is not found yet.

The offset is open at 15.4 mV sigma at the quarter threshold and 14.4 mV at zero (strongarm bench,
typical, 40 mismatch samples, commit 6c98bec) against a 15 mV budget. A 1.5 um signal pair read
11.6 mV but raised the kick from 86 mV and 2.8 % to 113 mV and 9.0 % (decks outside signoff,
typical). Meeting the budget needs such a pair, with about three times the differential kick, or
kref = 1 with reference taps in the sub-ADC.

### Comparators behind a cell

In a short deck with stage 3 driven at -0.43 V and stages 4 and 5 as loads (outside signoff, slow,
commit c36fa05), stage 4's lower decision alternates on successive samples. Its strobe takes stage
3's output from -263 to -216 mV and its common mode from 555 to 467 mV, and the threshold follows
that common mode, because the reference gates sit at vrefn and vrefp while the signal pair sits near
0.45 to 0.55 V. On one comparator with stiff inputs the lower threshold moves from -158.5 mV to
-342.7 mV as the input common mode falls by 120 mV (deck outside signoff, slow).

MOS kick cancellers on every gate (half the input device's width, channel on clk) cut the dip from
88 to 37 mV in the same deck, which then decided right at every sample (commit 47ff0df). A staircase
deck at slow (outside signoff, slow_cold and fast not run) put the lower threshold behind a cell at
-259.5 mV without cancellers (c36fa05) and -180.8 mV with them (47ff0df), while the upper one never
decided up to 252 and 189 mV. With the 1.5 um pair (e6c65b0) they read 212.3 and -212.1 mV. The
1.5 um pair with cancellers reads 12.6 mV at the quarter threshold and 13.2 mV at zero (strongarm
bench, typical, 40 mismatch samples, commit e6c65b0), and behind stage 1 151.5 and -144.9 mV at slow
(subadc_stage, commit e6c65b0). The subadc and flash benches at slow and fast were not run with it,
nor the trim bench at slow outside CI. It lives on branch corners-next (see "Merges taken out"), and
main keeps the 1 um pair without cancellers.

## Flash

Switched reference devices first gave dither shifts of 37 to 59 mV for code 1 instead of 75 mV
(flash bench, typical). The flash now has two sliding ladders whose window the dither code moves,
and the flash bench makes no wrong decision 20 mV either side of all 12 thresholds at every corner.
With en low the ladders drew about 39 uA through their end switches, so every select line is held
low while en is low and one end of each ladder is tied to vrefn. At ss_passives_bcs the flash made
two wrong decisions at the lowest threshold with a reference error of 10.5 mV (`make crossed`,
commit dd11f6a), the DC drop across the window switches. Doubling them to 16 um NMOS and 32 um PMOS
gave 5.28 mV and no wrong decision (flash bench, ss_passives_bcs, commit cc21061), and with en low
the flash then draws at most 0.41 nA from the references and 4.4 nA from vdd at the locked corners
(flash bench, commit cc21061).

## Clock families overlapped

Each family's sampling phases now wait for the other family's early phase to fall, through a third
input on the gate that starts ΦSE, bypassed while the own ΦSE is high so that the wake edge cannot
glitch. The 0.15 ns overlap of the review, seen in the converter, was not reproduced on the clockgen
bench (deck outside signoff). The smallest gap from one family's ΦSE fall to the other's ΦS or ΦSE
rise is now 0.94, 1.45, 1.41 and 0.65 ns at typical, slow, slow_cold and fast (clockgen bench,
commit 46b837a). The bench also counts every edge that a measure missed, since a failed measure in
ngspice keeps its old value.

## Sleep figure of 35.9 uA against 1.22 uA

The sleep bench printed 35.9 uA in the full run of 60016a1 and 1.22 uA in the CI run of 8b03f5f, and
run again outside CI on 2979ba4 and 60016a1 it printed 1.22 uA, so the 35.9 uA could not be
reproduced, its cause is not known and its log is not kept. Both figures missed the flash ladders'
43.0 uA from VREFP into VREFN (sleep bench at fast and 70 C, cells of 7865c39). The sleep figure now
sums the currents that leave the supply, VREFP, VREFN and VCM, and reads 1.29 uA at fast and 70 C
(sleep bench, commit cc21061).

## Sine record late by 0.65 ns

A moving input first converted wrong, with sine codes up to 35 LSB off (CI run of 8b03f5f, sine
bench), and the cause was not found then. The sine deck's common-mode measures of node expressions
also failed and voided the whole run, so it computes them as `let` vectors. On the drawn cell the
sine bench read 3 LSB against 2 LSB (sine bench, typical, commit dd11f6a), and a stage-1 deck
(outside signoff, typical) fit the residue best with the source 0.65 ns early. Cf's tracking switch
(1 um and 2 um, not bootstrapped) left Cf behind Cs near mid-supply, and the summing-node switches
carry the tracking current. mdac1 now has the Cf switch at 8 um and 16 um and the summing-node
switches at 14 um (ktrack 8, ksum 14), while the cell, which samples a held residue, keeps its
sizes. The sine bench at typical then reads 1 LSB and 0.695 mW of active power (sine bench, commit
1bba321).

## Residue memory in a mismatch sample

Mismatch sample 5 of the residue bench reads 4.07 mV against 1.5 mV (CI run of commit 27e6f14), and
a deck of that sample (outside signoff) read the same input as -89.65 mV after +0.6 V and -93.26 mV
after -0.6 V. Bias mismatch put vbl at 0.270 V against 0.129 V, which starved the output pairs.
Eight copies of the main bias leg cut sample 5 to 1.35 mV (residue bench, typical, stage 1
extracted, commit 8f7b4c8). They were taken out again (commit 43bafd0), because the loop bench then
found no operating point at slow_cold (`signoff run signoff/mdac1.toml`, CI run of commit 88d91dd),
so the memory is open. Sample 4 still read 1.58 mV with eight copies, at the first amplify phase
after en rises, where stage 2 and the CMFB start from their parked state while stage 1 still
settles, and no deck has separated the two.

## Simulator stops at reltol 1e-3

Two whole-converter runs stopped with "timestep too small" at reltol 1e-3 under trapezoidal
integration, wake at slow (at 50.8 ns) and trim at fast (at 425 ns), both with commit dd11f6a.
Copies of the decks outside signoff completed with gear integration (wake error 0 LSB, trim weight
error 0.42 LSB). The wake and trim decks use gear since commit c36fa05, where the trim bench at fast
completes (0.53 LSB, ramp 1 LSB). The sine bench stopped the same way at 3.78 us with the 1.5 um
comparator pair (sine bench, typical, commit e6c65b0) and uses gear on branch corners-next (commit
a934513). Main, with the 1 um pair, kept trapezoidal integration for the sine bench until the kick
cancellers (see "Stage 3 alternates at the test input at typical").

## Merges taken out

The comparator with kick cancellers and the 1.5 um pair (commits 47ff0df to b534945), the six times
wider DAC VCM switch of stage 1 (79b12a6) and the gear integration of the sine deck (a934513) were
merged into main and run in CI (commit 3bb0a27). They met their own aims, but two rows that main
meets missed:

| Row | Main (CI run of commit 27e6f14) | Merged (CI run of commit 3bb0a27) |
|---|---|---|
| wake_first_sample, slow_cold, -0.53 V | 0 LSB | no figure, the six settled codes spread over 2 LSB |
| trim_weights_mismatch, sample 1 | 0.17 to 0.49 LSB over the three samples | the test mode ended with trim_error |

Neither was diagnosed in this round. The wider pair's kick and the DAC switch's timing are the
candidates, but no deck has separated them. The merged state lives on branch corners-next, and
main's cells, benches and drawing are those of commit 0df772e again. The eight bias copies are on
neither main nor the branch.

## Test mode rejects its run

The test mode first ended with trim_error at typical, because stage 2 decided 0 with a stage-1
residue of about 0.25 V (a copy of the logic printing each sample, trim deck at typical), which was
the comparator kickback above. The repeat of setting A then differed by 60 quarter LSB, since d2 was
free there and the check compared the back-end sums alone. Setting A forces d2 since commit 2d32585.
At slow and slow_cold the trim bench then ended with trim_error (trim bench, commit dd11f6a),
because the comparators behind a cell decided 0 past their lower threshold and the logic counted the
flash's code 0 as over range at any dither position (copy of the deck outside signoff, slow). Commit
332f60e counts code 0 only at position 3 and code 3 only at position 0. The weight error is then
2.23 LSB at slow (trim bench, commit 332f60e) and 0.53 LSB at fast (trim bench, commit c36fa05), and
slow_cold still ends with trim_error (trim bench, commit 332f60e), because stage 1 there neither
settles nor forgets its previous sample.

## Test mode rejected ordinary comparator offsets

The test mode threw away the weights of ordinary chips. The logic's testbench runs it around a
behavioural pipeline with stage gains of 1.99 and 1.984. With the logic of commit cbef597 and its
+125 mV input it rejected all 8192 combinations of comparators 45 mV off with stage 1's upper
threshold at +110 mV, and 31 of 200 draws of 17.9 mV sigma on every comparator and the flash
(`make test` with the new cases on that logic, run outside CI). The unforced check sample needs d1 =
0, while +125 mV lies 16 to 25 mV under stage 1's upper threshold against a spread of 17.9 mV. The
forced settings left stages 3 to 6 about 50 mV from their thresholds at nominal offsets, and a late
stage-6 decision put its residue past +0.3 V, where the flash's code 3 at position 0 counted as over
range although the four positions resolve up to +0.375 V.

The test input is now +75 mV (commit 2d32585), so the stage-3 input of every setting is about
+-0.3 V and stages 4 to 6 see about 0 V. Stage 2 then sits on its threshold in the d1 = 0 setting,
so d2 is forced to 0 there, and that setting also serves as d2 = 0 for W2. A flash end code counts
as over range only where stage 6's decision leaves its residue free to pass the resolved range of
-0.6 to +0.375 V. The testbench then rejects none of the 8192 combinations and none of the 200
draws, with worst weight errors of 0.42 and 0.33 LSB.

The first trim run with the new input and the old bottom rule (trim bench, typical, three mismatch
samples, run outside CI) rejected sample 2. A copy of its deck (run outside signoff) showed stage 1
57 mV low (0.091 V in setting A against 0.148 V without mismatch), so setting C handed stage 4
-0.27 V, where its lower comparator alternated:

| Setting C sample | d3, d4, d5, d6 | Stage-5 input | Stage-6 input | Stage-6 residue | Flash at position |
|---|---|---|---|---|---|
| 1 | -1, -1, 0, 0 | +0.021 V | +0.015 V | +0.032 V | 2 at 0 |
| 4 | -1, 0, -1, -1 | -0.578 V | -0.580 V | -0.556 V | 0 at 3 |

Both paths give -88 quarter LSB, and -0.556 V lies inside the resolved range. Code 0 at position 3
now stands after d6 = -1, where the residue cannot pass -0.6 V, and still counts after d6 = 0 or +1,
which a stopped converter gives. The same runs then read (trim bench, typical, commit 2d32585,
`signoff sim`, stage 1 extracted):

| Run | W1 written, bench | W2 written, bench | Weight error | Ramp error |
|---|---|---|---|---|
| typical | 63.25, 62.88 | 32.00, 31.86 | 0.37 LSB | 0 LSB |
| sample 1 | 63.25, 62.93 | 32.00, 31.88 | 0.32 LSB | 0 LSB |
| sample 2 | 62.75, 62.95 | 31.75, 31.84 | 0.20 LSB | 0 LSB |
| sample 3 | 63.25, 62.99 | 32.00, 31.90 | 0.26 LSB | 0 LSB |

The stage-bench W1 now takes its scale from the stage-bench W2, since the logic reconstructs with
the measured W2. Stage 1's output carries offsets of -57, +9 and +16 mV in the three samples against
the run without mismatch. An exploratory behavioural model outside the project (600 chips a setting,
comparator offsets of 17.9 mV sigma) rejected 1 % of chips at +75 mV with stage output offsets of
2 mV sigma and 10 % with 10 mV under the old end-code rules, and none up to 30 mV with the top end
judged by d6. Still open is a stage-6 input above +0.4875 V after d6 = +1, whose residue passes
+0.375 V where the four positions cannot resolve it, so the test mode rejects that run.

### Trim at slow with the new input

In the CI run of commit 8abaee2 the test mode met at typical (0.37 LSB), at fast (0.60 LSB, W1 63.25
written against 62.65 measured by the bench) and in the three mismatch samples (0.20 to 0.32 LSB),
with ramp errors of 0 LSB in all five. At slow and slow_cold it ended with trim_error, where the CI
run of commit 27e6f14 had written weights 3.19 LSB off at slow. A copy of the slow run's deck (run
outside signoff) shows stage 3's upper comparator, behind a cell, near +0.28 V, deciding 0 and +1 on
alternate samples with its input steady at +0.284 V:

| Setting A sample | d3, d4, d5, d6 | Stage-4 input | Stage-6 residue | Back-end code |
|---|---|---|---|---|
| 1 | 0, +1, +1, +1 | +0.561 V | +0.276 V | 64 |
| 2 | +1, 0, 0, 0 | -0.020 V | +0.162 V | 72 |

The two paths differ by 8 quarter LSB because the cells do not settle at slow (residue_settling,
17.8 mV), so the repeat of A missed by 12 counts. The rejection is right, since the back end itself
is 2 LSB wrong there. The old +125 mV input kept stage 3's input at -0.1 V, away from the slow
thresholds, and so wrote weights 3.19 LSB off. Both causes are open (comparator_alternation_slow and
the cells' settling).

### Stage 3 alternates at the test input at typical

A whole-converter deck with mismatch, run outside the configuration, ended the test mode with
trim_error at typical: stage 3's upper comparator decided 0 and +1 on alternate samples at the
+0.271 V of setting A. Ten trim-bench samples (commit b0e725f) did not show it, so the bench now
prints stage3_changes and runs ten samples. Cause, from a deck of stages 1 to 4 with d1 and d2
forced to 0 and a staircase input (outside signoff, no mismatch): the strobe pulls a cell's
outputs down by 105 mV of common mode, and the threshold follows it because the reference gates
sit at VREFP and VREFN, so stage 3's upper threshold read 227 to 245 mV at typical, 191 to 209
mV at fast and above 272 mV at slow. Fix: a kick canceller on every StrongARM gate (commit
b89cfce), after which it reads 156 to 174, 139 to 156 and 162 to 180 mV. The test mode then
writes weights at every corner, 0.36 LSB at typical and 0.02 to 0.30 LSB over ten samples (trim
bench, commit b89cfce). The sine deck's trapezoidal run stopped at 3.75 us with the cancellers,
so it uses gear since commit 2414197. The logic testbench keeps the case as a listed miss
(logic_stage3_alternation), since a comparator 146 mV off is at the edge of the redundancy.

## Crossed corners

signoff/crossed/varinga_crossed.toml adds five crossings of supply, temperature and passives to
signoff/varinga.toml, and CI never reads it: ss_cold_high (ss, 1.32 V, 0 C, wcs), ff_hot_low (ff,
1.08 V, 70 C, bcs), ss_passives_bcs (ss, 1.08 V, 0 C, bcs), ff_passives_wcs (ff, 1.32 V, 0 C, wcs)
and tt_passives_wcs (tt, 1.2 V, 27 C, wcs). You rerun them with `make crossed`, which exits non-zero
on a failed run or a missed row, and narrow it with
`CROSSED_BENCHES="loop bias" CROSSED_CORNERS=ff_hot_low`. Every block bench was run once at each
crossing, outside CI (`make crossed` on the circuits of commit dd11f6a, stage 1 extracted), and the
sine and trim benches were not run there. The CMFB rows miss:

| Figure | ss_cold_high | ff_hot_low | ss_passives_bcs | ff_passives_wcs | tt_passives_wcs | Limit |
|---|---|---|---|---|---|---|
| cmfb: stage 1 (mV) | 17.0 | **60.1** | **76.9** | **51.1** | **26.4** | 25 |
| cmfb: cell (mV) | 6.4 | **26.4** | **55.8** | 18.7 | 5.6 | 25 |

The stage-1 CMFB misses for the sense-path offset of the drawing of dd11f6a, which came before the
shielded sense node. The cell's CMFB misses at the two 1.08 V bcs corners, against 46.3 mV at
slow_cold (cmfb bench, slow_cold, commit dd11f6a), likely because the bcs capacitors are smallest
against the devices' own capacitance. At ss_passives_bcs stage 1 also misses the residue row with
155.9 mV and settling with 38.3 mV (same runs), as slow_cold misses the residue row with 138.4 mV
(residue bench, slow_cold, commit dd11f6a), while the same transistors at 1.32 V (ss_cold_high)
settle. At ff_hot_low vbl sits 0.102 V above vss, 2 mV from its budget (same runs). The flash at
ss_passives_bcs is mended (see "Flash"). The loop bench there found no operating point on dd11f6a,
with a singular matrix at a flash ladder resistor (xfl.xlow5). An operating-point deck (outside
signoff) converged with every change inside the flash that was tried and with the first plain
iteration skipped, and the ladder resistance turned out not to be the cause. The loop bench
converges there from commit c36fa05 on and reads 76.5 and 78.3 deg on commit cc21061 (loop bench,
ss_passives_bcs, drawn stage 1).

## Bench mechanics

- ngspice's control language reads `>` as a redirection, so comparisons use `gt` and `lt`.
- A transient's print step is also its largest time step, and `tran 20p` cost four times the CPU of
  `tran 1n`, so benches use 0.5 ns and give long runs an explicit largest step.
- Decks copied from a signoff run folder keep the `.param vdd=...` that signoff appends, which
  overrides a corner header placed above it.
- Offsets must be compared by device group with every device drawn. Shares found by setting mm_ok=0
  on the other groups did not add up (seed 3, +32.2 mV against -17.6 mV summed over four groups,
  decks outside signoff, typical).
- `reset` restarts ngspice's analysis counters, so `cpu_s` adds up the report printed after each
  analysis.


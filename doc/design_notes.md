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
crossing of only 12.6 MHz at fast (loop bench, each corner). The drop across the CMOS resistor
grows with supply and device strength faster than the output pair's gate window. Open; see
signoff/pending.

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
on the early phase (phse), which falls before the next stage samples. The error fell to 59 mV.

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
because a pair driven with its gates at the references is not linear in width. See the flash
section of the datasheet for the scheme that replaced it.

## Bench mechanics

- ngspice's control language reads `>` as a redirection, so a comparison written with it
  created a stray file and returned nothing. Comparisons use `gt` and `lt`.
- A transient's print step is also its largest time step. `tran 20p` cost four times the CPU of
  `tran 1n` for a 0.15 mV difference at the stage output; benches use 0.5 ns and give long runs
  an explicit largest step.

Design review
=============

The plan was reviewed before any design work by readers who had no part in it, each hunting
one kind of fault: ordinary operation; limits, errors and mode changes; the budgets.
They worked by reading and hand calculation and ran no simulation. A second reading of the plan
and the specification added three cases (R2-1 to R2-3), again without simulation. The first cut
was then reviewed by reading every netlist and bench and by short simulations of stage 1 and of
the whole converter at typical and slow_cold (findings 11 to 26). Rows C1 and on are faults that
the project's own benches found later. The table keeps each failing case, its severity, the fix
or the reason for none, and the test or run that covers it.
"Pending" in the last column means the covering run exists but the figure is not met yet;
signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CINJECT driven from a CMFB output that parks between phases injects only the change of
       that output, so a steady 200 mV common-mode error drives it to a rail within three
       amplify phases.
     - high
     - In sampling the driven plate of each CINJECT (node ``ctl`` of cmfb_ringamp) is reset to
       VCM, so every amplify phase injects a level Cinj x (ctl - VCM).
     - cmfb bench, rows cmfb_stability and cmfb_stability_stage, thirteen clocks over ten
       differential levels with the input common mode 100 mV off in both directions (pending); the sine bench prints each stage's
       output common mode at the end of the run.
   * - 2
     - Rounding the weighted sum a second time costs up to 6 dB of SNDR.
     - high
     - The logic sets the flash dither of each sample from the two fractional bits of that
       sample's coarse sum, and dout is the integer part; the flash lowers its thresholds by
       n/4 of a step.
     - the logic's Icarus testbench (a ramp with fractional weights, exact against the ideal floor); flash bench
       (thresholds at every dither code); sndr row (model, not built yet).
   * - 3
     - An idle ringamp still draws current through its first inverter.
     - medium
     - Series enable devices on every first inverter, park devices on the output gates, the
       CMOS resistors switched off, and the CMFB first stage gated by en.
     - sleep bench (stretch row sleep_current), sine bench (active_power), settling bench
       (every amplify phase starts from the parked state).
   * - 4
     - The CPU budget of the whole-converter runs does not close.
     - medium
     - The CPU time of the converter was measured before the long benches were built on it;
       every bench prints ``cpu_s``; the long benches set ``minutes``; device counts were kept
       low (8-device decision latches, no kit flip-flops in the stages).
     - the README's CPU table; CI's wall time.
   * - 5
     - With the test input at +75 mV, W1 can be 0.75 LSB off.
     - medium
     - The test input is +75 mV. Stage 2's input in the d1 = 0 setting then sits on its
       threshold, so d2 is forced to 0 there, and W1 carries the error of W2 once. The
       stage-bench W1 is on the scale of the stage-bench W2.
     - trim bench, rows trim_weights and trim_weights_mismatch; converter.test case trim-12.
   * - 6
     - A 500 ns amplify phase taken as the final value reads summing-node leakage as settling
       error.
     - medium
     - The final value is a straight line fitted to the long amplify phase and extended back to
       20 to 22 ns.
     - settling bench, row residue_settling; settle.tcl tests with a ramp added.
   * - 7
     - Stage 6 drives 40 % of the cell's normal load, and only stage 1's loop was checked.
     - medium
     - Stage 6 carries a MIM dummy of the next stage's sampling load (100 fF a side).
     - loop bench (row loop_stability_stage, the cell with the dummy and the flash as load);
       cmfb bench (row cmfb_stability_stage).
   * - 8
     - sine_codes fails a perfect converter unless the ideal codes use the real sampling
       instants.
     - medium
     - The sine bench measures every fall of stage 1's early sampling phase and takes the
       source's value at that instant.
     - sine bench (sine_codes, met with 1 LSB at typical after stage 1's Cf and summing-node
       switches were widened); codefit.tcl test with a sine sampled 0.4 ns late.
   * - 9
     - 400 ohm is incompatible with a 0.25 LSB tracking error.
     - low
     - The tracking budget is the signal-dependent part only (the deviation from a delayed,
       scaled copy of the input).
     - bootstrap bench (printed figure tracking_error_mv).
   * - 10
     - The test mode trusts its input.
     - low
     - The logic checks that the unforced d1 is 0 and that a repeat of the first setting agrees,
       else it keeps the old weights and raises trim_error. It also rejects a flash code that can
       hide a stage-6 residue past the flash's range: code 0 at dither position 3 after d6 = 0
       or +1, and code 3 at position 0 after d6 = +1.
     - the logic's Icarus testbench (test mode entered at 0.4 V; stage-6 residues of -0.4 V,
       -0.56 V after d6 = -1 and +0.36 V after d6 = 0 accepted; -0.54 V after d6 = 0 and
       +0.4 V after d6 = +1 rejected).
   * - R2-1
     - Thermal noise makes an exact repeat check reject about one good calibration in three.
     - medium
     - The repeat of the first setting is compared as the sum of its four back-end codes, with
       up to 2 counts of difference accepted; d2 is forced in that setting.
     - the logic's Icarus testbench (a stage-2 comparator that decides otherwise in the first
       pass is overridden by the force); a many-seed noise case is not built yet (listed).
   * - R2-2
     - The direction of the flash dither was open, and the wrong one passes every transistor
       row.
     - medium
     - Dither code n lowers all three thresholds by n/4 of a flash step, and the logic's floor
       matches that sign.
     - flash bench (thresholds per code, with their sign); the model's flash is not built yet
       (listed).
   * - R2-3
     - A slow tail is fitted as leakage and hidden by the settling reference.
     - medium
     - The leakage line is fitted only where two successive 200 ns windows agree in slope
       (within 2 % plus 20 V/s), and the bench fails if no two agree.
     - settle.tcl tests (a 3 mV tail with tau = 200 ns reports about 2.7 mV); settling bench.
   * - 11
     - Memory between samples. With the input alternating +-0.45 V at typical, a 0.5 um NMOS
       reset left the summing nodes 123 mV apart when the early phase fell, and the residue
       erred by 2.78 times that difference, up to 37 LSB at the input. DC converted right
       because its two kicks cancel.
     - high
     - The summing nodes, the outputs and the DAC's VCM level are reset through complementary
       switches (7 um each on the stage-1 summing nodes, scaled by the switch width in the
       cell). The alternating-input deck of stage 1 with stage 2 as load then shows the nodes
       within 0.001 mV at typical and 0.012 mV at slow_cold (runs of the deck outside
       signoff), and the residue within 0.5 mV of +-0.3 V at typical.
     - residue bench, whose 33 levels are taken 16 places apart so each sample jumps half the
       range; settling bench after the worst previous sample; trim bench (ramp_codes, pending
       at the slow corners); sine bench (sine_codes, met at typical).
   * - 12
     - The sub-ADC strobe kicks the previous stage's outputs (0.18 V of common mode, 28 % of
       the difference), which moves stage 2's upper threshold to about 0.25 V and stage 3's to
       about 0.4 V, outside the redundancy; the test mode then rejects its run.
     - high
     - One-finger signal pair of about 1 um / 0.25 um, reference pair drawn with the same
       fingers so that kref is a width ratio, thresholds set with a real stage output as source.
     - subadc_stage bench fed by stage 1, printing the thresholds at every corner (slow and
       slow_cold not measured yet, listed); trim_weights (pending at the slow corners).
   * - 13
     - The ringamp bias does not track process. With the resistor gates at the rails the
       output pair carries 277 nA at slow_cold and 48 nA at fast: 10 deg of phase margin at
       slow_cold, a 12.6 MHz crossing at fast.
     - high
     - ringamp_bias, a replica dead-zone regulation of the resistor gates.
     - loop bench (loop_stability, loop_stability_stage) at every corner and at both ends of
       the swing, met; settling bench (residue_settling, pending at slow and slow_cold).
   * - 14
     - The VCM reset switches are off at slow_cold: 0.54 V of gate drive against a threshold of
       0.58 V, 327 kohm for the summing-node switch, 92 ns against a 24 ns sampling phase.
     - high
     - Complementary switches, sized at slow_cold (finding 11).
     - residue bench at slow_cold with the jumping order.
   * - 15
     - The two clock families overlap by 0.15 ns, so the next stage's charged capacitors kick
       the outputs while the CMFB still refreshes, and the refresh stores the kick.
     - medium
     - Each family samples only after the other's early phase has fallen.
     - clockgen bench, printing the gap and the amplify phase at every corner; cmfb rows.
   * - 16
     - The CMFB senses weakly: 20 fF onto a Miller-loaded gate gives 0.05 from the output
       common mode to the first-stage input, so 2.5 mV of switch charge becomes about 50 mV at
       the output (59 mV at typical), and the loop rings at slow (350 mV).
     - high
     - Sense capacitors onto the first-stage gate with the auto-zero there, switched outer
       plates, minimum refresh switches, its own regulated resistor gates (finding 23).
     - cmfb bench (cmfb_stability, cmfb_stability_stage) at every corner, the cell driving a
       real next stage (pending: stage 1 misses at slow and slow_cold, the cell at slow_cold).
   * - 17
     - Power-down is not a rest state: the flash ladders draw 39 uA from the references with en
       low, gated inverter sources float, and the operating point does not converge at
       slow_cold.
     - medium
     - Ladders opened by en, floating nodes clamped to a rail.
     - sleep bench with every source counted; every bench finding its operating point at
       slow_cold without uic.
   * - 18
     - The sleep figure counted the supply alone (1.22 uA), and an earlier run of the same files
       printed 35.9 uA.
     - medium (figure untrue)
     - The figure sums the currents drawn from the supply, VREFP, VREFN and VCM, averaged from
       1.0 to 1.2 us.
     - sleep bench (sleep_current).
   * - 19
     - The wake figure trusted an unsettled reference: at slow the six settled codes spread
       over 24 LSB and the row read 1 LSB.
     - medium (figure untrue)
     - The wake post step fails the run when the settled codes spread by more than 1 LSB.
     - wake bench (wake_first_sample); converter.test cases wake-8 and wake-9.
   * - 20
     - Benches were kinder than the converter: fixed caps in place of the next stage, a residue
       input that steps with no edge and follows the chip's VCM, no worst previous sample, the
       loop only at mid-swing.
     - medium (figures optimistic)
     - A real next stage, a fixed source with 0.2 ns edges, the worst previous sample, both ends
       of the swing.
     - cmfb, residue, settling and loop benches.
   * - 21
     - The whole-converter runs do not fit CI: 52 s of CPU a clock, 85 minutes for the sine run.
       Any XSPICE bridge lowers trtol from 7 to 1.
     - medium
     - ``set xtrtol=7`` for every bench and d_cosim ``delay=1n``; the trim bench shows that the
       force and dither pins, now 1 ns after the clock edge, move outside the amplify windows
       that use them and at least 20 ns before the flash strobe.
     - the README's CPU table; CI's wall time; trim bench (stage1_force_margin_ns,
       stage2_force_margin_ns, dither_lead_ns) and converter.test cases timing-1 to timing-8.
   * - 22
     - ringamp_bias has no range at fast: the first-cut resistor needs vbh 0.15 V above vdd.
     - high
     - A resistor about twice as conductive, so the regulated gates sit at least 0.1 V inside
       the rails.
     - bias bench, which fails when a gate is within 0.1 V of a rail.
   * - 23
     - The CMFB resistor is left unregulated: its output pair carries 10 nA at slow_cold and
       3.7 uA at fast, the opposite way to the main chain.
     - high
     - A second replica leg with its own gate pair (vch, vcl).
     - cmfb rows at every corner; bias bench.
   * - 24
     - An always-on bias does not fit the sleep budget: the smallest tracking replica draws
       10 uA at fast and 70 C.
     - medium
     - ringamp_bias wakes with en at full size.
     - wake_first_sample; sleep_current.
   * - 25
     - A parked replica wakes into zero current, which satisfies its ratio loop.
     - high
     - vbh rests at vdd and vbl at vss while en is low, and the replica's own enable devices cut
       its current.
     - start-up bench from a supply ramp at slow_cold and fast; wake_first_sample.
   * - 26
     - A boosted early-phase gate would see about 1.7 V across its oxide at fast.
     - medium
     - No boost is used: the summing-node switches are complementary (finding 14), so no gate
       sees more than vdd.
     - none needed; the residue bench prints no stress figure because no gate is boosted.
   * - C1
     - Comparator offsets (17.9 mV sigma) ended 31 of 200 modelled chips in trim_error.
     - medium
     - Test input +75 mV, d2 forced in setting A, flash end codes judged with d6.
     - logic testbench (3-sigma combinations, 200 draws); trim bench.
   * - C2
     - The full-scale cmfb bench read 28.5 mV for stage 1 at fast (commit a99c60e).
     - medium
     - Sense capacitors of 40 fF met it, but were left out under row C3; open.
     - cmfb bench: ten levels, each after the other sign, both offsets (pending).
   * - C3
     - Typical devices at 1.08 V, 0 C: stage-1 settling 2.87 mV, linearity 2.23 mV (commit
       ddb0dd6); the CMFB rings after each phase's start dip.
     - high
     - None in three attempts; 40 fF sense capacitors left out.
     - rows residue_settling_typical_low_cold, residue_linearity_typical_low_cold (pending).
   * - C4
     - At typical with mismatch, stage 3's upper comparator behind a cell sat on setting A's
       +0.27 V, moved +86 mV by the strobe's kick, so trim_error.
     - high
     - Kick cancellers on StrongARM gates (commit b89cfce).
     - trim_stage3_steady rows; logic testbench listed miss.

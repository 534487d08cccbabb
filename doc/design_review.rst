Design review
=============

The plan was reviewed before any design work by three readers who had no part in it, each
hunting one kind of fault: ordinary operation; limits, errors and mode changes; the budgets.
They worked by reading and hand calculation and ran no simulation. A second reading of the plan
and the specification added three cases (R2-1 to R2-3), again without simulation. The table
keeps each failing case, its severity, the fix or the reason for none, and the test or run that
covers it. "Pending" in the last column means the covering run exists but the figure is not met
yet; signoff/pending lists it.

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
     - cmfb bench, rows cmfb_stability and cmfb_stability_stage, five clocks with the input
       common mode 100 mV off in both directions (pending); the sine bench prints each stage's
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
     - The test input is +125 mV, so every forced residue stays within +-0.5 V and every
       next-stage input at least 50 mV from a threshold; the stage-bench weight is on the
       reconstruction's scale.
     - trim bench, rows trim_weights and trim_weights_mismatch.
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
     - sine bench; codefit.tcl test with a sine sampled 0.4 ns late.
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
       else it keeps the old weights and raises trim_error.
     - the logic's Icarus testbench (test mode entered at 0.4 V).
   * - R2-1
     - Thermal noise makes an exact repeat check reject about one good calibration in three.
     - medium
     - The repeat of the first setting is compared as the sum of its four back-end codes, with
       up to 2 counts of difference accepted. The transistor runs show that the comparison must
       also include d2 W2, because d2 is free in that setting (open, listed).
     - the logic's Icarus testbench; a many-seed noise case is not built yet (listed).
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

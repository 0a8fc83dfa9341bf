Design review
=============

The channel plan was reviewed before design work by reviewers who had no part in it. Findings R1 to R8 came from the first review and C1 to C3 from a second reading of the plan. Severity is what the finding would cost if left alone. The last column names the bench or run that now covers it, or why it is still open. Figures are from the sign-off run of this commit unless a column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ss_cold the clock buffer, register and pre-driver leave about 0.5 ns of the 2.5 ns clock-low half for the MSB step to settle, so a mid-scale input reads d5 = 0 while msb_settle still passes.
     - misses a binding row
     - A fixed strobe delay after the rising edge moves time to the DAC. Each plate has its own tapered pre-driver, the armed switch opens on F0 itself, and the controller's bridge delays follow the corner.
     - strobe_margin_ns at every corner (project row strobe_margin), msb_settle and conversion. The Liberty delay of the controller at ss_cold is 1.27 ns, more than the 0.9 ns planned, and strobe_margin at ss_cold is -0.80 ns, so this finding is still open there and listed in signoff/pending.
   * - R2
     - The top-plate parasitic of 2 to 5 % of the array against a one-unit termination moves the bottom code by up to 2 LSB at ff_hot and clips a full-scale sine.
     - misses a binding row
     - The main termination is what is left of one unit after the parasitic, which is budgeted item by item. SNDR is taken at -1 dBFS.
     - The channel codes at n = 2 and n = 61 are the first two frames of the channel bench (both exact at tt and ff_hot). The parasitic is itemised in doc/design_notes.md. The termination is omitted because the parasitic already reaches about one unit. The weight bench and the SNDR row belong to the model, not built yet.
   * - R3
     - A switch wide enough to track dumps enough charge at ff_hot to read codes 56 and 61 two codes high, and the pedestal at T = 32 eats the trim range.
     - misses a binding row
     - Half-size dummies on the top-plate side driven in antiphase. The switch bench measures pedestal against input and the trim range covers it.
     - switch bench, pedestal_mv at every corner (project row switch_pedestal: -0.35, -0.24 and -0.49 mV at tt, ss_cold and ff_hot), and offset_trimmed.
   * - R4
     - A stale measure or a sweep with no flip moves the chosen trim code by one and leaves a full step of offset.
     - misses a binding row
     - Decisions are read from saved vectors, a missing or mid-level value fails, exactly one flip is required, and offsets are measured at the codes around the flip and one beyond each.
     - tests/test_trim.tcl: a known sequence gives its flip, and a sweep with no flip, one with two flips, a missing frame, a mid-level value and a garbled value each fail with a clear message.
   * - R5
     - Thirty trim searches of about 28 dependent transients each overrun the CI time.
     - margin (CI time)
     - Fresh batch runs through the sign-off header, a short frame each, and one run for the whole code sweep.
     - The trim bench runs about 33 transients a sample in about 7 minutes on one core. Every search repeats the two ends of its first final bracket in fresh runs and fails if a decision differs, which shows that the same seed gives the same draw. The CI wall time is in the README.
   * - R6
     - The reference input behind 10 ns with about 1 pF holds a 5 mV kick from the preamplifier, which depends on the decision history.
     - margin
     - vref_cmp has at least 10 pF.
     - The comparator bench takes the 2 mV decision straight after a full-scale decision of the opposite sign, in both polarities.
   * - R7
     - The 16-unit pull-up needs about 58 um, and one buffer takes up to 1.2 ns to turn it on, while a 10 pF decoupling rings after a 55 mV droop.
     - margin on msb_settle
     - Tapered pre-drivers and at least 20 pF on vref_drv.
     - msb_settle (dac_step bench), strobe_margin_ns.
   * - R8
     - A low-Vt switch NMOS at ff_hot could leak up to 2 uA with 1.35 V across it.
     - misses a binding row if high
     - 0.2 uA leakage budget, regular Vt if the low-Vt device leaks more.
     - switch bench, leak_na at every corner (project row switch_leakage: 3.8 nA at ff_hot). The low-Vt device stays.
   * - C1
     - A rising input staircase hides incomplete tracking. With tau of 1.2 ns at ss_cold a step from code 2 to code 61 is 2 LSB short, while 5 LSB steps pass.
     - misses a binding row
     - The twelve inputs are applied alternately from the low and high ends (2, 61, 7, 56 and so on).
     - Channel bench. The case held: at ss_cold the frames at codes 61, 56, 50 and 45 read 53, 52, 48 and 44, so the row conversion is unmet there and listed in signoff/pending. The model runs, which must use the same order, are not built yet.
   * - C2
     - Test mode did not say when the input is sampled, so a tester could trim against droop of a held sample, or read a stale or false decision at F0.
     - margin
     - Test mode resamples every seven-cycle frame, applies the pattern at F0 and never strobes at R0, so cmp_q repeats the last decision at F0.
     - Controller testbench (test-mode threshold of every T), and the trim bench, which reads all six decisions of the second frame of each run.
   * - C3
     - strobe_margin left out the clock buffer and the preamplifier, so it could pass with the latch strobed before its input settles.
     - margin, hidden from the model rows
     - The controller delay is clock buffer plus clock-to-output from the kit's Liberty at each corner, and strobe_margin is taken at the preamplifier output as well as at the top plate.
     - Channel bench, strobe_margin_ns. The delays come from Liberty, not yet from a routed controller, which waits for the flow.

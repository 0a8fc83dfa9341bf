Design review
=============

The channel plan was reviewed before design work by reviewers who had no part in it. Findings R1 to R8 came from the first review and C1 to C3 from a second reading of the plan. The first transistor channel was then reviewed as it ran (D1 to D7), and the change of switch and timing that followed was read once more (S1 to S5). L1 and L2 were found later, in the closing read of the channel waveforms and when the controller was routed. The plan's next work, a switch for the interleaved ADC's input band, was read once more by a reviewer who had no part in it (N1 to N5), and transistor runs made at that review added H1 to H3. Severity is what the finding would cost if left alone. The fix column describes the circuit as built and says where it departs from the fix first proposed. A failing case keeps the figures of the run that showed it. Today's figures are in the README's results table.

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
     - A fixed strobe delay after the rising edge moves time from the latch to the DAC. It is about 1.5 ns at ss_cold, set by a NAND and five loaded inverters in the strobe buffer, and was lengthened because the kit's Liberty gives 1.27 ns of controller delay at ss_cold against the 0.9 ns planned. Each plate has its own tapered pre-driver, the switch opens on F0 itself, and the controller's bridge delays follow the corner.
     - strobe_margin and latch_margin at every corner (channel bench), msb_settle on the extracted dac_core at ss_cold, and conversion. See the README's results table.
   * - R2
     - The top-plate parasitic of 2 to 5 % of the array against a one-unit termination moves the bottom code by up to 2 LSB at ff_hot and clips a full-scale sine.
     - misses a binding row
     - The main termination is omitted, because the open switch, the preamplifier input and the drawn wiring already exceed one unit at every corner. The non-switching capacitance is budgeted at 2.5 units at most (S3), which keeps the ends of the range within 0.75 LSB once the trim centres mid-scale. SNDR is to be taken at -1 dBFS.
     - top_plate_parasitic at every corner (topcap bench on the extracted core), and conversion at every corner, whose first two frames are n = 2 and n = 61. sndr at every corner (model bench, with the weights and non-switching capacitance measured on the extracted core at that corner).
   * - R3
     - A switch wide enough to track dumps enough charge at ff_hot to read codes 56 and 61 two codes high, and the pedestal at T = 32 eats the trim range.
     - misses a binding row
     - First built with one NMOS dummy a third the size of the switch NMOS, in place of the planned half-size dummies on both devices. With the bootstrapped gate (N1) the dummy is a 14 fF MIM capacitor on a late logic-level copy of the gate, because the boosted NMOS leaves a nearly constant charge, which an NMOS dummy's input-dependent charge did not match. The trim range is sized from the pedestal at T = 32 (S4).
     - switch_pedestal at every corner (switch bench, inputs 0, 0.45 and 0.9 V), the trim step and range printed by the trim bench, and offset_trimmed.
   * - R4
     - A stale measure or a sweep with no flip moves the chosen trim code by one and leaves a full step of offset.
     - misses a binding row
     - Decisions are read from saved vectors, and a missing, mid-level or garbled value fails the run. The two ends of the trim range must decide apart at the ideal threshold. The flip code is then found by bisection over the codes, and the code beyond each side of the flip must decide as its neighbour does, or the trim is reported as not monotonic. Offsets are bisected at the two codes around the flip, and at the code beyond each where a single run shows it could be closer.
     - tests/test_trim.tcl. A known comparator gives its flip, offsets and step in both trim directions, and a trim with a short carry keeps the code beyond the flip. A missing, mid-level or garbled decision, a second analysis in one log, an offset beyond the range, an inverted decision, a trim that turns back beside the flip and a draw that changes between runs each fail with a clear message.
   * - R5
     - Thirty trim searches of about 28 dependent transients each overrun the CI time.
     - margin (CI time)
     - Every run is a fresh batch run through the sign-off header with one short frame, the first after reset, whose second strobe decides. The search runs on the schematic of dac_core, where offset_trimmed is judged, because the extracted core simulates about seven times slower. The flip is bisected over the codes rather than swept over 16 frames, and the offset at the default code 1000 is bisected to 0.4 mV in a bracket predicted from the codes at the flip. A step takes about 7 s instead of about 27 s.
     - The CI wall time in the README. Each search runs the upper end of the kept code's final bracket again past its cache and fails if the decision differs, which shows that the seed repeats the mismatch draw.
   * - R6
     - The reference input behind 10 ns with about 1 pF holds a 5 mV kick from the preamplifier, which depends on the decision history.
     - margin
     - vref_cmp is fed through about 11 kohm and decoupled by about 11 pF.
     - The comparator bench takes the 2 mV decision straight after a full-scale decision of the opposite sign, in both polarities, and prints the kick left on the reference (kickback_mv). decision at ss_cold.
   * - R7
     - The 16-unit pull-up needs about 58 um, and one buffer takes up to 1.2 ns to turn it on, while a 10 pF decoupling rings after a 55 mV droop.
     - margin on msb_settle
     - Tapered pre-drivers, and output stages of 5 um of low-Vt PMOS and 1 um of NMOS a unit, sized for the drawn feeds. The drive stages were widened once the core was extracted (see the design notes). vref_drv is decoupled by 3200 um2 of MOS gate, drawn as 21 long fingers.
     - msb_settle on the extracted dac_core at ss_cold (`signoff run` on the dac_core configuration), and strobe_margin.
   * - R8
     - A low-Vt switch NMOS at ff_hot could leak up to 2 uA with 1.35 V across it.
     - misses a binding row if high
     - 0.2 uA leakage budget, regular Vt if the low-Vt device leaks more. The low-Vt NMOS stays.
     - switch_leakage at every corner (switch_open bench on the switch schematic, up to 1.35 V across it in either direction).
   * - C1
     - A rising input staircase hides incomplete tracking. With tau of 1.2 ns at ss_cold a step from code 2 to code 61 is 2 LSB short, while 5 LSB steps pass.
     - misses a binding row
     - The twelve inputs are applied alternately from the low and high ends (2, 61, 7, 56 and so on). The case held on the first channel, and the switch was rebuilt for it (D1).
     - conversion at every corner (channel bench on the extracted core). On the first channel the frames at codes 61, 56, 50 and 45 read 53, 52, 48 and 44 at ss_cold. The model bench converts the same twelve inputs in the same order on transistors and in the model (model_agreement).
   * - C2
     - Test mode did not say when the input is sampled, so a tester could trim against droop of a held sample, or read a stale or false decision at F0.
     - margin
     - Test mode resamples every seven-cycle frame, applies the pattern at F0 and never strobes at R0, so cmp_q repeats the last decision at F0.
     - Controller testbench (both sides of the test-mode threshold of every T), and the trim bench, which judges the first frame after reset and reads its first two strobes.
   * - C3
     - strobe_margin left out the clock buffer and the preamplifier, so it could pass with the latch strobed before its input settles.
     - margin, hidden from the model rows
     - The controller's delays are the clock tree and clock-to-output of the routed controller at each corner (L2), and strobe_margin is taken at the preamplifier output as well as at the top plate.
     - strobe_margin and latch_margin (channel bench), with the controller's delays from its routed layout (L2).
   * - D1
     - At ss_cold frame 6 of the channel bench (50.5 LSB after 13.5 LSB) held 0.684 V against 0.710 V, and codes 61, 56, 50 and 45 read 53, 52, 48 and 44. The switch closed 1.4 ns after F6, behind the controller's register and the held chain, which left a 3.8 ns window, and near 0.7 V both devices were weak. tt devices at 1.62 V and -20 C missed by 4 LSB the same way.
     - misses a binding row
     - The switch closes on F6 and opens on F0 with no register in either path (S1), and every plate is on vss from the closing edge (S2), which leaves about 4.7 ns of window at ss_cold. The gate is an NMOS-dominant switched-body transmission gate, nfet_01v8_lvt 4 x 6 um in an isolated p-well and pfet_01v8_lvt 4 x 3.65 um in its own n-well. Each body joins vin after a delay and returns to its rail once the gate opens, and held rises only when the rails are on (S5). Unlike the plan there is one third-size NMOS dummy and no PMOS dummy (R3, S3).
     - conversion at every corner (channel bench on the extracted core), switch_residue at every corner (switch_window bench), switch_pedestal, switch_leakage and switch_forward_bias. switch_tracking, tightened to 0.5 ns at every corner, is met since the bootstrapped gate (N1 to N4).
   * - D2
     - strobe_margin was -0.80 ns at ss_cold, worst in frame 6, bit cycle 4. The top plate was inside its band 0.6 ns before the strobe, but the preamplifier output was still recovering from its clamp at -0.85 V towards -0.37 V.
     - margin (project row)
     - The clamp diodes are pfet_01v8_lvt devices in their own n-wells tied to their sources, which hold the output swing near 0.5 V. The strobe delay is about 1.5 ns at ss_cold. dec is driven directly from the latch with a weak keeper, so the falling decision, which has the longer register setup, passes two gates instead of four.
     - strobe_margin and latch_margin at every corner (channel bench). The comparator bench prints the strobe delay (t_sd_ns).
   * - D3
     - The trim units in parallel with the loads turn the latch kick into offset. The trimmed worst was 2.53 mV at ff_hot against 3 mV.
     - margin on a binding row
     - Cascode-source current trim. Each bit feeds a current from vdda through a poly resistor and a low-Vt transmission gate into one cascode source, so the loads stay equal at every code. Bit 0 is about 295 kohm and each higher bit halves it.
     - offset_trimmed at every corner over the ten seeds (trim bench, schematic), with trim_step_mv and both ends of the range printed on the nominal run and the first sample of each corner.
   * - D4
     - The datasheet quoted the switch capacitance, unit capacitance and decoupling from .ac runs whose decks were not kept.
     - honesty of figures
     - The switch_open bench prints the open switch's top-plate capacitance (ctop_ff), the topcap bench the unit capacitance (unit_ff) and the non-switching capacitance, and the preamp_cin bench the preamplifier input capacitance. No bench prints the decoupling capacitance yet.
     - The benches themselves.
   * - D5
     - Crossed corners (tt devices at 1.62 V and -20 C) failed conversion by 4 LSB. The locked corners alone do not show every weak point.
     - misses a binding row off the locked corners
     - A configuration of five crossings runs the blocks' own benches outside CI, with no rows: tt at 1.62 V and -20 C, ff at 1.62 V and 85 C, ss at 1.98 V and 85 C, ss with low R and C, and ff with high R and C. The controller's delays are chosen by the process, which the deck reads from the kit's gate-oxide parameter, and by the supply.
     - The crossed-corner table in the design notes (``make crossed``). Every row holds at the five crossings. latch_margin at ss with low R and C was -0.04 ns with the first controller (a near-metastable last decision of one input) and is 0.17 ns with the routed one.
   * - D6
     - The preamplifier input was 15 fF against an 8 fF budget, so the top plate carried 1.43 units at ff_hot before any switch change.
     - margin
     - The input pair is nfet_01v8_lvt 8 x 0.18 um (1.44 um2 a side, about 6 mV of offset sigma, which the trim covers). The cascode-source trim adds a capacitance peak on the top plate between 0.6 and 0.75 V (see the design notes).
     - top_plate_parasitic (topcap bench), with preamp_units from the topcap_items bench and the preamp_cin bench at every corner, both outside CI.
   * - D7
     - The kit's sky130_fd_pr__res_high_po was taken to give its head and body resistors isnoisy=0, so that .noise would leave out the thermal noise of every poly resistor in the preamplifier.
     - honesty of a binding row's figure
     - The premise does not hold for the kit as installed. Its poly resistor model gives head and body their thermal noise, and .noise lists both for every poly resistor, so injected copies would count it twice and none were added. The noise bench sums the poly contributions from .noise's own list and prints noise_mv with them and noise_no_poly_mv without. A renamed resistor or a poly share of zero fails the run.
     - preamp_noise at every corner (noise bench). The model bench takes its comparator noise from the same .noise estimate.
   * - S1
     - One arm flag cannot arm both edges. The same (samp, arm, clk) state must close the switch after F6 and keep it open after F0 while the DAC moves, so any decode either reopens the switch mid-tracking or opens it a register delay late.
     - the change cannot be built as first written
     - arm_close is set at R6 and cleared at R0, and arm_open is set at R0. The switch's own decode closes the gate on F6 and opens it on F0.
     - Controller testbench (arm_open and arm_close checked every cycle), switch_window (closing from F6) and the switch bench (opening from F0).
   * - S2
     - Closing on F6 alone gains about 0.2 ns, not 1.2 ns, because the main-subarray plates have no held gate and still fall 1.67 ns after F6 with the switch on, kicking the top by up to 0.42 V.
     - margin on conversion and SNDR
     - Every plate's pre-driver starts with a NAND of its control and held, in the main subarray as in the MSB subarray. The plates still reach vss after the gate has closed, through the three stages behind the NAND (L1).
     - conversion at ss_cold (channel bench), and switch_residue, whose top plate starts from the previous input and takes the plates' fall through the closed switch.
   * - S3
     - On the study's figures no gate meets tau 0.8 ns, a 5 mV pedestal and 1.6 units of top-plate capacitance together.
     - a project row is missed either way
     - The NMOS-dominant switched-body gate was built, with one third-size NMOS dummy and no PMOS dummy in place of both half-size dummies. The switch NMOS went from 4 x 7.25 um to 4 x 6 um once the drawn wiring was extracted. The top plate is budgeted at 2.5 units, met with the smaller preamplifier input (D6). This gate has since given way to the bootstrapped one (N1 to N4), with which switch_tracking is met at 0.5 ns at every corner and the switch puts less on the top plate.
     - switch_tracking, switch_residue, top_plate_parasitic, and conversion at n = 2 and 61 at every corner.
   * - S4
     - With an NMOS-dummy-only gate the pedestal at T = 32 is at least 14 mV at ff_hot, and a 4-bit range with a 3.5 mV step reaches only 26 mV, leaving 2.4 sigma for the offset.
     - margin on offset_trimmed
     - The trim bench measures the step (0111 against 1000) and the offsets at both ends of the range (0000 and 1111) in test mode at T = 32, so they include the pedestal there. A search whose two end codes decide alike fails as out of range.
     - trim bench, trim_step_mv, trim_range_0000_mv and trim_range_1111_mv at every corner, and offset_trimmed.
   * - S5
     - A check that no switched-body junction is forward biased by more than 0.3 V cannot pass if the bodies join vin as the gate closes, because the top starts up to 0.87 V from vin.
     - the work's own check is missed, and parasitic bipolars are not in the models
     - Each body joins vin only after a four-inverter delay from the gate, and the rails and the joins never overlap. The bodies return to vss and vdda after the gate opens, and held rises only when the rails are on. The dac_step bench prints how far held trails the plate control (held_lag_ns).
     - switch_forward_bias at every corner (switch_window bench, two conversions across the full input range).
   * - L1
     - Found in the closing read of the channel waveforms. held falls 0.28 to 0.46 ns after F6, and the gate closed one gate later, but the plates reach half of vref only 0.27 to 0.49 ns after held, through the NAND, taper, drive and output stages. So the plates fell with the switch already on and pulled the input pin from 0.865 V down to 0.53 to 0.60 V for about a nanosecond behind the 50 ohm source (the channel bench's deck of the clean-clone run of 0fd56bc at tt, ss_cold and ff_hot, rerun to 80 ns with the plates, held and vin saved).
     - a system margin. In the six-way interleaved ADC the input is shared, so a neighbour that samples within about a nanosecond after this channel's F6 would take the kick.
     - Closed. The switch gate now waits for held_late, which trails held by two inverters sized like the plate drivers' stages, so every plate is on vss before the gate conducts. The charge that the held top plate shares with the input at closing remains, and input_recovery bounds it.
     - input_recovery (channel bench, vin 4.5 ns after each F6) and close_after_open (switch_window) at every corner.
   * - L2
     - Found when the co-simulation took its delays from the routed controller. The first controller passed cmp through an input buffer, fanout and about four gates of next-state logic, so at the slow corner dec had to reach the clk pin 1.24 ns ahead of the falling edge. latch_margin read -0.53 ns at ss_cold, every code came a cycle late (30 LSB), and the flow's setup slack was -0.81 ns.
     - misses a binding row
     - The controller forms every select and alternative value from registers a cycle ahead, and cmp reaches each capacitor-control register through one a21oi, kept whole through synthesis. The flow buffers the ports with buf_4. dec must now arrive 0.33 to 0.45 ns ahead of the edge at the slow corner. The analog circuits did not change.
     - conversion, strobe_margin and latch_margin at every corner (channel bench with sim/sar_ctrl_timing.spice, which `make ctrl-timing` writes from the routed controller), flow_setup and flow_hold (flow bench), logic_bench.
   * - N1
     - A gate lifted to vin + vdda while the NMOS body is still on vss puts 2.7 V from gate to body at ff_hot, about 2.1 to 2.4 V from gate to drain while the top plate still sits at the previous sample, and 2.7 V on the gates of gate_p's inverter and the join chain.
     - the change cannot be built as written
     - The gate closes at the logic level through xpass, from cboot while cap_bottom is still on vss. Only once the bodies have joined vin does lift take cap_bottom to vin. gate_p, the PMOS, the compensation capacitor and the body chain stay on the logic-level gate_n and its copies. Every device with a terminal on boost is referred to cap_bottom or cap_top, the boost pull-down is cascoded in a p-well of its own, and xclamp keeps boost from falling below cap_bottom while cboot returns to vss.
     - device_stress at every corner (switch_window bench, every device with a terminal on boost and cboot, two full-range conversions).
   * - N2
     - In reset the controller held samp high and the switch tracked, so cboot would be charged only in hold. At power-up it holds 0 V, and the first frame after release would sample with both devices off at ss_cold.
     - misses a binding row
     - The controller holds samp, arm_open and arm_close low while rst_n is low, so the switch is open and cboot charges. The first rising edge after release sets arm_close, the switch closes on the falling edge after it, and F0 follows as in any frame. The trim and channel benches release reset before their first rising edge, so the frames they judge follow a hold.
     - power_up at every corner (powerup bench, vdda ramped from 0 with rst_n low and every capacitor empty, vin = 0.3 V), logic_reset and logic_bench.
   * - N3
     - The body return was timed three gates after open_request, with no reference to the gate. A boosted gate falls further and later, about when body_n leaves vin, which raises Vt by 0.1 V at vin = 0.9 V and moves the turn-off by up to 60 ps across the range.
     - misses a project budget
     - The return waits for release, which needs the opening edge and the switch seen off. pull_mid follows boost once boost is below the cascode's gate less a threshold, and a low-threshold inverter on it sees boost under about 0.4 V, which is below vin plus the switch threshold at every input. The rail device is also weak, so the body's fall couples little into boost.
     - body_return at every corner (switch bench, five inputs).
   * - N4
     - A tau spread of 0.08 ns gives 35.2 dB in the model against a 35 dB row, and a 1.5 dB check of the model on 64 transistor samples cannot see that, because 64 samples alone scatter by 0.45 dB.
     - a project row can be missed unseen
     - With a boosted NMOS carrying the range and a small PMOS, tau hardly moves with the input (see the README's results table). `make sine-hf` runs the transistor sine and the model on identical input samples and compares their error powers.
     - tau_spread at every corner (switch bench), sndr_wideband (model bench), and `make sine-hf` outside CI, whose last result is in the datasheet.
   * - H1
     - Found by a transistor run at the review. 64 conversions of a -1 dBFS sine at 70.98 MHz on the extracted core gave 32.6 dB at tt against the model's 34.6 dB, and 27.7 dB at ss_cold against 25.9 dB. The effective sampling instant moved by about 150 ps over the range at tt and 320 ps at ss_cold, partly through the gate's turn-off at vin plus a threshold, which the model did not describe.
     - the model's SNDR at a high input is off by about 2 dB either way
     - The boosted gate turns off at a fixed gate-source voltage. Its pull-down is strong enough that the low inputs, which cross late in the fall's tail, cross within a few ps of the others, and cboot floats at vin during the fall, so its return to vss does not drag boost earlier at high inputs. The switch bench measures the effective instant of a falling ramp at the five levels, and the model takes it against input with tau and the pedestal.
     - aperture_spread at every corner (switch bench), sndr_wideband (model bench with the instant), and `make sine-hf` outside CI.
   * - H2
     - Found by the same runs. With the switch open, an input step of 0.8 V 2 ns after F0 raised the held top plate by 2.7 mV, about 3.3 mV per volt, which moved the fifth strobe across the comparator's flip.
     - margin on conversion, and distortion in the interleaved ADC
     - The boost node sits on vss through the cascoded pull-down while the switch is open, the PMOS is a small device with its body on vdda, and the vin and top routes are drawn apart.
     - hold_feedthrough at every corner (switch_open bench on the extracted core, full-range steps both ways).
   * - N5
     - The channel macro's top-plate route is in no budget. At ff_hot the top plate held 2.30 of its 2.5 units, which leaves about 6 fF, and a shielded metal 4 line over metal 3 costs about 0.39 fF/um, so a 15 to 34 um route uses it all.
     - misses a project budget
     - Open. The macro is not drawn yet. The route is budgeted at 3 fF, with the comparator pair's gates at the edge facing the core's top-plate exit.
     - Listed in signoff/pending as channel_macro, for top_plate_parasitic on the extracted macro.

# invar-split channel datasheet

The channel converts a 0 to 0.9 V single-ended input to six bits at 28.6 MS/s from a 200 MHz bit clock. It is one of six time-interleaved channels of the receiver's ADC. A transmission-gate switch samples the input on the top plate of a split array of MIM units. Inverter drivers on the 0.9 V reference then move one capacitor a bit cycle, and a trimmed preamplifier and a StrongARM latch compare the top plate with the reference. A SystemVerilog controller runs the seven-cycle frame and a production test mode, which holds the array at a trial code so that a tester can set the 4-bit offset trim.

dac_core (sampling switch, split array and bottom-plate drivers) is drawn, and the channel, switch, array, top-plate and model benches simulate its extracted netlist. The preamplifier and latch are simulated from their schematics. The controller is its RTL in co-simulation, with delays taken from its routed layout. Linearity, SNDR and reference energy come from the real-number model, whose parameters the model bench measures on the blocks at the same corner.

The channel contains no feedback amplifier and no self-biased block. The preamplifier's tail is a mirror fed from vdda through a kit poly resistor, and its reference input is an RC filter, so no stability or start-up analysis applies.

Figures marked as from the sign-off run come from `make test` on a clean clone of commit 900fc73 (identical to the run of e34e785 before it), which runs `signoff run` on both configurations (8 cores). Figures from a single bench name the `signoff sim` command that made them. The plots are generated files, drawn by doc/plots/plots.tcl (`make plots`, which needs gnuplot) from that run's folder in build/signoff, and the layout picture by doc/plots/core_layout.py (`make layout-plot`).

## Operating conditions

| parameter | value |
|---|---|
| supply vdda, vddd | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| reference vref | 0.9 V from the bench, behind 10 ohm and 1 nH |
| input range | 0 to 0.9 V, one LSB is 14.06 mV |
| clock | 200 MHz, seven cycles a conversion (28.6 MS/s) |
| trim | 4 bits, set once per part by the test-mode search; the channel figures use 1001 |
| corners signed off | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C) |

## Ports

| port | direction | description |
|---|---|---|
| vin | in | analog input, 0 to 0.9 V |
| vref | in | 0.9 V reference |
| clk | in | 200 MHz bit clock |
| rst_n | in | asynchronous reset of the controller, low active; the switch is held open in reset, and the first frame after release starts with a closing edge that gives no result |
| trim[3:0] | in | comparator offset trim, offset binary; 1000 is the default |
| test | in | test mode |
| tcode[5:0] | in | trial code T, 1 to 63; the array is held at the pattern whose threshold is T LSB (0 acts as 32) |
| dout[5:0] | out | conversion result, updated at the F0 after the frame's F6; in test mode the frame's six decisions, first strobe in bit 5 |
| dvalid | out | high for one cycle after each result |
| cmp_q | out | the decision registered at each falling edge, in both modes |
| vdda, vddd, vss | supply | analog and logic supplies (both at the corner's vdd), one ground |

## Rows at every corner

Every row of the specification and of the project, from the sign-off run. The margin is the distance to the limit at the worst corner, in the row's unit. Source says what was simulated: transistors (the whole channel, extracted dac_core, schematic comparator, co-simulated controller), extracted (the drawn dac_core with its next stage), schematic, model (the real-number model with parameters measured at that corner), or logic (RTL and the routed controller).

| row | limit | tt | ss_cold | ff_hot | margin | source |
|---|---|---|---|---|---|---|
| conversion_tt, worst code error of twelve (LSB) | 1 | 1 | | | 0 | transistors |
| conversion, the same at every corner (LSB) | 1 | 1 | 0 | 1 | 0 | transistors |
| power, vdda and vref while converting (mW) | 1.1 | 0.815 | (0.590) | (1.121) | 0.285 | transistors |
| offset_trimmed, worst of 10 samples (mV) | 3 | 1.55 | 1.45 | 1.35 | 1.45 | schematic |
| offset_untrimmed (stretch), worst of 10 samples (mV) | none | 15.75 | 12.25 | 17.45 | | schematic |
| decision, 2 mV after an opposite full-scale decision (ns) | 2.3 | | 0.382 | | 1.92 | schematic |
| preamp_noise, input-referred, .noise estimate (mV rms) | 1.5 | 0.394 | 0.299 | 0.496 | 1.00 | schematic |
| msb_settle, MSB-subarray step to 3.5 mV (ns) | 1.5 | | 1.297 | | 0.203 | extracted |
| model_agreement, worst model against transistor code (LSB) | 1 | 0 | 1 | 0 | 0 | model and transistors |
| dnl, worst magnitude (LSB) | 0.5 | 0.111 | 0.085 | 0.087 | 0.389 | model |
| sndr, -1 dBFS at 14.26 MHz (dB) | 34 | 37.05 | 34.72 | 37.21 | 0.72 | model |
| reference_energy (stretch), split over conventional | 0.75 | 0.621 | 0.619 | 0.622 | 0.128 | model |
| inl (stretch), worst magnitude (LSB) | 0.3 | 0.159 | 0.178 | 0.153 | 0.122 | model |
| logic_bench, failed checks | 0 | 0 | | | | logic |
| logic_reset, unknown outputs after reset | 0 | 0 | | | | logic |
| flow_setup, worst of slow and fast Liberty with 5 % derate (ns) | at least 0 | 0.024 | | | 0.024 | logic, routed |
| flow_hold (ns) | at least 0 | 0.140 | | | 0.140 | logic, routed |
| flow_violations, detailed-route DRC | 0 | 0 | | | | logic, routed |
| strobe_margin, project row (ns) | at least 0 | 1.08 | 0.45 | 1.54 | 0.45 | transistors |
| latch_margin, project row (ns) | at least 0 | 1.17 | 0.35 | 1.54 | 0.35 | transistors |
| top_plate_parasitic, project row (units) | 2.5 | 2.01 | 1.75 | 2.30 | 0.20 | extracted |
| switch_tracking, project row, worst of five inputs (ns) | 0.8 | (0.33) | 1.11 | (0.24) | -0.31, unmet | extracted |
| switch_residue, project row (mV) | 7 | 0.08 | 4.64 | 0.01 | 2.36 | extracted |
| switch_pedestal, project row, largest magnitude (mV) | 5 | -2.26 | -2.10 | 2.93 | 2.07 | extracted |
| switch_forward_bias, project row (V) | 0.3 | 0.170 | 0.163 | 0.159 | 0.130 | extracted |
| switch_leakage, project row, up to 1.35 V across (nA) | 200 | 0.13 | 0.004 | 13.7 | 186 | switch schematic |

Figures in parentheses are printed at a corner where the row does not apply. The logic and flow rows are corner-free, and the flow times its own slow and fast Liberty corners in one run. The dac_core configuration passes DRC in KLayout and Magic and LVS, and gives msb_settle 1.297 ns on the extracted core at ss_cold and an area of 26 297 um2.

switch_tracking is the one row not met. Three wider gates reached 0.84 ns at best and put more on the top plate than its share (see doc/attempts), so it is listed in signoff/pending with its best figure. The residue at the opening, which is what reaches the codes, stays under 7 mV.

## Power

| item, sign-off run (mW) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdda and vref while converting | 0.815 | 0.590 | 1.121 |
| of which vref | 0.040 | 0.042 | 0.039 |
| of which vdda | 0.775 | 0.548 | 1.083 |
| comparator static (preamplifier bias and trim), noise bench | 0.474 | 0.315 | 0.682 |
| vdda less the comparator's static share (latch, strobe, drivers, switch gate logic) | 0.301 | 0.232 | 0.400 |

The channel bench averages vdda and vref over the twelve frames, and the noise bench takes the comparator's supply current at its operating point with the latch in precharge. The controller is excluded. The reference delivers 1.41 pJ a conversion at tt on transistors, about twice the 0.72 pJ that the model's array draws, because the transistor figure also carries the drivers' crossover current and the comparator's reference feed.

At tt, with the model's SNDR of 37.05 dB (ENOB 5.86) and the analog power of 0.815 mW, the Walden figure of merit P / (2^ENOB fs) is 491 fJ a conversion step.

## Conversion

![Conversion at ss_cold](plots/conversion_ss_cold.png)

The plot shows frames 1 to 4 of the channel bench at ss_cold, from the sign-off run (inputs at codes 2, 61, 7 and 56). The top plate tracks the input, steps up by about 0.45 V at F0 and then converges on the 0.9 V reference in six decisions. The preamplifier output is shown scaled by one tenth around 0.9 V.

| figure, sign-off run | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst code error, twelve conversions (LSB) | 1 | 0 | 1 |
| strobe margin, DAC side (ns) | 1.08 | 0.45 | 1.54 |
| latch margin, decision side (ns) | 1.17 | 0.35 | 1.54 |
| preamplifier gain, from the replicas | 4.14 | 5.45 | 3.42 |

The inputs sit at code centres and alternate between the two ends of the range. At ss_cold every code is exact. At tt the code-2 input reads 1, and at ff_hot the inputs at codes 2, 7, 13, 18 and 23 read one low. The non-switching capacitance on the top plate raises the thresholds of the lower codes, and after the trim has centred mid-scale about half an LSB of that remains at the low end.

## Linearity and spectrum

The model takes, at each corner, the effective capacitance of each of the eleven bottom-plate nets and the non-switching capacitance from the extracted core, the switch's tau and pedestal at five inputs from 0 to 0.9 V, the comparator's offset at trim 1000, and its input-referred noise. It runs the unchanged controller RTL. Over the twelve conversions of the channel bench it agrees with the transistors within 1 LSB at every corner. At ss_cold the inputs at codes 2 and 7 read one low in the model and exact on transistors, and the other ten agree.

| parameter, model bench in the sign-off run | tt | ss_cold | ff_hot |
|---|---|---|---|
| unit capacitance (fF) | 34.4 | 40.2 | 29.3 |
| cm4 and cn4, nominal 16 units (fF) | 568.6, 570.1 | 659.9, 662.2 | 486.3, 487.0 |
| cm0, cmt and cn0, nominal 1 unit (fF) | 36.2, 35.5, 36.2 | 41.9, 41.2, 41.9 | 31.0, 30.3, 31.0 |
| non-switching capacitance (fF) | 67.6 | 67.4 | 66.1 |
| switch tau at 0, 0.45 and 0.9 V (ns) | 0.21, 0.24, 0.33 | 0.25, 0.29, 1.11 | 0.19, 0.20, 0.24 |
| comparator offset at 1000, without the pedestal (mV) | -1.58 | -1.87 | -1.61 |
| comparator noise, .noise estimate (mV rms) | 0.39 | 0.30 | 0.50 |
| reference charge a conversion, split and conventional (fC) | 805, 1295 | 932, 1505 | 689, 1108 |

![DNL and INL at ss_cold](plots/linearity_ss_cold.png)

DNL and INL come from a ramp of 32 steps a code with the comparator's noise, against the end-point line. The worst DNL is 0.11 LSB (tt), and the worst INL 0.18 LSB (ss_cold).

![Spectrum near fs/2 at ss_cold](plots/spectrum_ss_cold.png)

The spectrum is the DFT of 1024 conversions of a -1 dBFS sine at 14.26 MHz (511 cycles), with noise. SNDR is 34.7 dB at ss_cold, where the switch's tau rises to 1.11 ns near 0.9 V and the tracking lag turns into distortion, and 37.1 and 37.2 dB at tt and ff_hot.

The reference energy over a full-scale sine is 0.62 of a conventional binary array of the same total capacitance with its usual switching, at every corner.

## Sampling switch

The switch is an NMOS-dominant transmission gate whose bodies follow the input while it tracks. The NMOS sits in an isolated p-well and the PMOS in an n-well of its own. Each body joins vin a short delay after the gate closes and returns to its rail after the gate opens, and held, which releases the bottom-plate drivers, rises only when both rails are back. The gate closes on the F6 edge and opens on F0, with no register in either path, so it tracks for nearly a whole clock period.

| figure, sign-off run (extracted core unless noted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| tau at 0, 0.225, 0.45, 0.675 and 0.9 V (ns) | 0.21, 0.22, 0.24, 0.26, 0.33 | 0.25, 0.26, 0.29, 0.38, 1.11 | 0.19, 0.19, 0.20, 0.21, 0.24 |
| residue at the opening after a full-range step (mV) | 0.08 | 4.64 | 0.01 |
| pedestal, largest of five inputs (mV) | -2.26 | -2.10 | 2.93 |
| junction forward bias, largest (V) | 0.170 | 0.163 | 0.159 |
| leakage with up to 1.35 V across, switch schematic (nA) | 0.13 | 0.004 | 13.7 |
| top-plate capacitance of the open switch, switch schematic (fF) | 34.2 | 35.7 | 32.3 |
| gate open after F0 (ns) | 0.42 | 0.64 | 0.31 |
| held high after F0 (ns) | 0.43 | 0.67 | 0.31 |

tau misses the project's 0.8 ns at ss_cold only near 0.9 V, where the input leaves the NMOS little gate drive.

## Capacitor array and drivers

The array holds 63 units of 4 x 4 um cap_mim_m3_1 in an 8 x 8 common-centroid core inside a ring of dummy units, an MSB subarray of 32 units and a main subarray of 31. The main termination is omitted, because the non-switching capacitance already exceeds one unit. Each of the eleven bottom-plate nets has its own driver on vref_drv, gated by held.

| figure, sign-off run | tt | ss_cold | ff_hot |
|---|---|---|---|
| unit capacitance, lone unit (fF) | 34.5 | 40.2 | 29.3 |
| non-switching capacitance, all items (units) | 2.01 | 1.75 | 2.30 |
| MSB-subarray step settled to 3.5 mV (ns) | | 1.297 | |

The topcap bench takes the capacitance from charge sharing of the MSB-subarray step at inputs 0, 0.45 and 0.9 V, the worst input giving the figure. The design notes split it by item from the clean-clone run of 0fd56bc, whose topcap deck still carried the copies without the comparator (switch and drawn wiring about 60 fF, preamplifier input about 12 fF). `signoff sim signoff/invar_split.toml topcap_items --corner C` reruns the split, which was not rerun for this release. Magic's extraction models the MIM top plate on the metal 3 plane, so it sees the substrate and the feeds below, which the unit's own bottom plate shields in silicon, and the wiring share is therefore on the high side.

![The drawn dac_core](plots/dac_core_layout.png)

## Comparator and trim

The preamplifier is an nfet_01v8_lvt pair with cascodes and triode pfet loads, clamped by low-Vt diodes in their own wells. The trim feeds poly-set currents through low-Vt transmission gates into the cascode sources, so the loads stay equal at every code. The StrongARM latch is strobed by clk AND sen through a fixed delay, and drives dec directly with a weak keeper.

| figure, sign-off run | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision at 2 mV after an opposite full-scale decision (ns) | | 0.382 | |
| strobe delay (ns) | | 1.478 | |
| input-referred noise, poly resistors counted (mV rms) | 0.394 | 0.299 | 0.496 |
| of which poly resistors (mV rms) | 0.032 | 0.026 | 0.038 |
| trimmed offset, worst of 10 samples (mV) | 1.55 | 1.45 | 1.35 |
| untrimmed offset at 1000, worst of 10 samples (mV) | 15.75 | 12.25 | 17.45 |
| trim step 0111 less 1000, sample 1 (mV) | 3.15 | 3.55 | 3.20 |
| offsets at 0000 and 1111, sample 1 (mV) | 22.3, -26.2 | 21.4, -29.5 | 23.1, -24.2 |

The noise is an estimate from .noise, integrated over the preamplifier's output band. The kit's poly resistor model, as installed, gives its head and body their thermal noise, so the noise bench reads the poly share from .noise's own list.

![Offset before and after the trim search](plots/trim.png)

The trim search runs the channel in test mode at T = 32 on the schematic of dac_core, one frame a run, the first after reset, with its second strobe deciding. It finds the code at which the decision at the ideal threshold flips by bisection over the codes, bisects the offsets of the two codes around the flip to 0.1 mV, tries the code beyond each, and keeps the smallest. Every sample of every corner is shown, from the sign-off run. From 1000 the trim reaches at least 21 mV either way, against untrimmed offsets from -6.2 to +17.5 mV.

## Controller

The controller acts on the falling clock edge and sets its two arm flags on the rising edge. The comparator's decision reaches each capacitor-control register through one a21oi, and every other input of those gates is formed from registers a cycle ahead, so that the loop from one falling edge through the array, the preamplifier and the latch back to the next closes at ss_cold. Every control output is a register output.

The flow bench runs it through the kit's stock OpenROAD flow on sky130hd, with the slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty and a 5 % derate, both clock edges constrained, the decision's arrival taken from the channel bench at ss_cold, and each output loaded by the gates that it drives. In the sign-off run it routes with no violation, with 0.024 ns of setup slack (the path from cmp to dout[0]) and 0.140 ns of hold slack. The co-simulation's bridge delays come from this routed controller, timed by OpenSTA one Liberty corner at a time (`make ctrl-timing`). The deck picks slow timing for ss devices or a supply under 1.71 V, fast timing for ff devices above 1.89 V, and typical timing otherwise.

| timing of the routed controller (ns) | slow | typical | fast |
|---|---|---|---|
| clock tree, rising and falling edge | 0.541, 0.673 | 0.307, 0.341 | 0.225, 0.238 |
| clock-to-output of cm and cn into their load, less half the edge | 1.095 | 0.517 | 0.340 |
| decision setup at the pin, rising and falling | 1.002, 1.118 | 0.454, 0.479 | 0.290, 0.297 |

The logic bench runs the controller inside the model with ideal parameters. It converts every code at its centre and just inside both transitions, every test code at T - 0.5 and T + 0.5 LSB, checks dvalid and cmp_q against the clock edges, and asserts reset at each edge of a frame. In the sign-off run it found no failure, and the reset test found no unknown output at any clock edge after reset.

## Known limits

- tau is 1.11 ns at ss_cold near 0.9 V against the project's 0.8 ns (see Rows at every corner).
- The lower codes carry up to about half an LSB after the trim at tt and ff_hot, where conversion reads one code low at the low end. The 2.5-unit top-plate budget allows this by design.
- At the closing edge the bottom plates fall about 0.3 to 0.5 ns after the switch has closed, and the input pin dips by about 0.3 V for about a nanosecond behind a 50 ohm source (the channel bench's deck of the 0fd56bc clean-clone run, rerun to 80 ns with the plates saved). The design review lists this as L1. It does not reach this channel's codes, but a channel that shares the input must not sample in that nanosecond.
- The co-simulation gives every controller output the delay and edges of cm and cn. samp, sen and the arm flags carry other loads, and their routed delays are covered only by the flow's half-period checks.
- SNDR at ss_cold has 0.7 dB of margin, set by the switch's tracking near 0.9 V.

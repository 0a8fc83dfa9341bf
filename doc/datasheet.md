# invar-split channel datasheet

The channel converts a 0 to 0.9 V single-ended input to six bits at 28.6 MS/s from a 200 MHz bit clock. It is one of six time-interleaved channels of the receiver's ADC. A transmission-gate switch samples the input on the top plate of a split array of MIM units. Inverter drivers on the 0.9 V reference then move one capacitor a bit cycle, and a trimmed preamplifier and a StrongARM latch compare the top plate with the reference. A SystemVerilog controller runs the seven-cycle frame and a production test mode, which holds the array at a trial code so that a tester can set the 4-bit offset trim.

dac_core (sampling switch, split array and bottom-plate drivers) is drawn, and the channel, switch, array, top-plate and model benches simulate its extracted netlist. The preamplifier and latch are simulated from their schematics. The controller is its RTL in co-simulation, with delays taken from its routed layout. Linearity, SNDR and reference energy come from the real-number model, whose parameters the model bench measures on the blocks at the same corner.

The channel contains no feedback amplifier and no self-biased block. The preamplifier's tail is a mirror fed from vdda through a kit poly resistor, and its reference input is an RC filter, so no stability or start-up analysis applies.

Figures marked as from the sign-off run come from the clean-clone run of `.ci/run` on commit 4b93add (8 cores), which was stopped in its planted faults after every row bench but the model had finished. The model figures come from `signoff sim signoff/invar_split.toml model --corner C` on the same commit. Figures from a single bench name the `signoff sim` command that made them. The plots are generated files, drawn by doc/plots/plots.tcl (`make plots`) from a run folder in build/signoff, the SNDR sweep by `make sweep`, and the layout picture by doc/plots/core_layout.py (`make layout-plot`). The conversion, linearity, spectrum and trim plots were not redrawn for this release and still show the run of 900fc73, before the bootstrapped switch.

## Operating conditions

| parameter | value |
|---|---|
| supply vdda, vddd | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| reference vref | 0.9 V from the bench, behind 10 ohm and 1 nH |
| input range | 0 to 0.9 V, one LSB is 14.06 mV |
| clock | 200 MHz, seven cycles a conversion (28.6 MS/s) |
| trim | 4 bits, found by the test-mode search at the temperature and supply of use. A code found at 27 C and 1.8 V and held fails the 3 mV offset at -20 C and 1.62 V and at 85 C and 1.98 V (a transistor run of 10 mismatch samples of tt devices, outside the sign-off). The channel figures use 1001. |
| corners signed off | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C) |

## Ports

| port | direction | description |
|---|---|---|
| vin | in | analog input, 0 to 0.9 V |
| vref | in | 0.9 V reference |
| clk | in | 200 MHz bit clock |
| rst_n | in | asynchronous reset of the controller, low active. The switch is held open in reset, and the first frame after release starts with a closing edge that gives no result. Hold rst_n low for about 600 ns after vref is applied, as the powerup bench does, because the comparator's reference filter charges from vref with a time constant of about 120 ns. Codes before that can be many LSB off (34 for 21 in the powerup bench at tt, with reset released 101 ns after vref was applied). |
| trim[3:0] | in | comparator offset trim, offset binary; 1000 is the default |
| test | in | test mode |
| tcode[5:0] | in | trial code T, 1 to 63; the array is held at the pattern whose threshold is T LSB (0 acts as 32) |
| dout[5:0] | out | conversion result, updated at the F0 after the frame's F6; in test mode the frame's six decisions, first strobe in bit 5 |
| dvalid | out | high for one cycle after each result |
| cmp_q | out | the decision registered at each falling edge, in both modes |
| vdda, vddd, vss | supply | analog and logic supplies (both at the corner's vdd), one ground |

## Rows at every corner

Every row of the specification and of the project, from the sign-off run. The margin is the distance to the limit at the worst corner, in the row's unit. Source says what was simulated: transistors (the whole channel, extracted dac_core, schematic comparator, co-simulated controller), extracted (the drawn dac_core with its next stage), schematic, model (the real-number model with parameters measured at that corner), or logic (RTL and the routed controller).

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| conversion_tt: worst code error over twelve conversions | 1 LSB | 0 | | | transistors |
| conversion: the same at every corner | 1 LSB | 0 | 0 | 0 | transistors |
| power: vdda and vref while converting | 1.1 mW | 0.911 | (0.664) | (1.246) | transistors |
| offset_trimmed: worst of 10 mismatch samples, each trimmed at that corner | 3 mV | 1.55 | 1.85 | 1.55 | schematic, trim search in test mode |
| offset_untrimmed (stretch): worst of the same samples | none | 12.45 | 15.95 | 10.45 | schematic |
| decision: 2 mV after a full-scale decision of the opposite sign | 2.3 ns | | 0.382 | | schematic |
| preamp_noise: input-referred, poly resistors counted | 1.5 mV rms | 0.394 | 0.299 | 0.496 | schematic, .noise estimate |
| msb_settle: MSB-subarray step to 3.5 mV | 1.5 ns | | 1.312 | | extracted |
| model_agreement: worst model against transistor code, twelve conversions | 1 LSB | 0 | 0 | 1 | model and transistors |
| dnl: worst magnitude | 0.5 LSB | 0.087 | 0.090 | 0.112 | model |
| sndr: -1 dBFS at 14.26 MHz | at least 34 dB | 36.81 | 37.17 | 37.04 | model |
| reference_energy (stretch): split over conventional | 0.75 | 0.620 | 0.618 | 0.622 | model |
| inl (stretch): worst magnitude | 0.3 LSB | 0.101 | 0.092 | 0.135 | model |
| sndr_wideband (project row): -1 dBFS at 85.69 MHz | at least 35.5 dB | 36.76 | 36.68 | 36.73 | model |
| logic_bench: failed checks | 0 | 0 | | | logic |
| logic_reset: unknown outputs after reset | 0 | 0 | | | logic |
| flow_setup: slow and fast Liberty, 5 % derate | at least 0 ns | 0.167 | | | routed controller |
| flow_hold | at least 0 ns | 0.151 | | | routed controller |
| flow_violations: detailed-route DRC | 0 | 0 | | | routed controller |
| strobe_margin (project row) | at least 0 ns | 1.06 | 0.42 | 1.50 | transistors |
| latch_margin (project row) | at least 0 ns | 1.24 | 0.40 | 1.54 | transistors |
| input_recovery (project row): vin 4.5 ns after each F6 | 3.5 mV | 0.35 | 1.47 | 0.43 | transistors |
| power_up (project row): first code after a vdda ramp in reset | 1 LSB | 0 | 0 | 0 | transistors |
| top_plate_parasitic (project row) | 2.5 units | 1.73 | 1.57 | 1.93 | extracted dac_core, schematic preamplifier |
| switch_tracking (project row): tau, worst of five inputs | 0.5 ns | 0.248 | 0.296 | 0.230 | extracted dac_core |
| tau_spread (project row): largest less smallest tau | 0.04 ns | 0.005 | 0.015 | 0.023 | extracted dac_core |
| aperture_spread (project row): sampling instant, largest less smallest | 10 ps | 12.0 (unmet) | 16.0 (unmet) | 5.8 | extracted dac_core |
| switch_pedestal (project row): largest magnitude of five inputs | 5 mV | -1.53 | 2.86 | -4.85 | extracted dac_core |
| hold_feedthrough (project row): top plate per volt of input, switch open | 1.5 mV/V | 2.81 (unmet) | 3.44 (unmet) | 3.23 (unmet) | extracted dac_core |
| body_return (project row) | at least 0 ns | 0.50 | 0.76 | 0.36 | extracted dac_core |
| close_after_open (project row) | at least 0.2 ns | 0.68 | 0.94 | 0.56 | extracted dac_core |
| device_stress (project row): vdd less the largest voltage across a device on boost | at least 0 V | -0.0065 (unmet) | -0.0078 (unmet) | -0.0074 (unmet) | extracted dac_core |
| switch_residue (project row) | 7 mV | 0.22 | 1.20 | 0.47 | extracted dac_core |
| switch_forward_bias (project row): switched-body junctions | 0.3 V | 0.282 | 0.274 | 0.286 | extracted dac_core |
| switch_leakage (project row), up to 1.35 V across | 200 nA | 0.13 | 0.002 | 13.7 | switch schematic |

Figures in parentheses are printed at a corner where the row does not apply. The logic and flow rows are corner-free, and the flow times its own slow and fast Liberty corners in one run. The dac_core configuration passes DRC in KLayout and Magic and LVS, and gives msb_settle 1.312 ns on the extracted core at ss_cold and an area of 28 691 um2.

aperture_spread at tt and ss_cold, hold_feedthrough and device_stress are not met. signoff/pending lists each with its cause, and the Sampling switch section below gives the figures.

## Power

| item, sign-off run (mW) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdda and vref while converting | 0.911 | 0.664 | 1.246 |
| of which vref | 0.038 | 0.041 | 0.037 |
| of which vdda | 0.873 | 0.624 | 1.209 |
| comparator static (preamplifier bias and trim), noise bench | 0.474 | 0.315 | 0.682 |

The channel bench averages vdda and vref over the twelve frames, and the noise bench takes the comparator's supply current at its operating point with the latch in precharge. The controller is excluded. At tt the channel draws 0.096 mW more than before the bootstrapped switch (0.815 mW in the run of 900fc73), in the switch's larger logic, the drawn wiring that it drives and the bootstrap capacitor's recharge.

At tt, with the model's SNDR of 36.81 dB (ENOB 5.82) and the analog power of 0.911 mW, the Walden figure of merit P / (2^ENOB fs) is 564 fJ a conversion step.

## Conversion

![Conversion at ss_cold](plots/conversion_ss_cold.png)

The plot shows frames 1 to 4 of the channel bench at ss_cold, from the sign-off run (inputs at codes 2, 61, 7 and 56). The top plate tracks the input, steps up by about 0.45 V at F0 and then converges on the 0.9 V reference in six decisions. The preamplifier output is shown scaled by one tenth around 0.9 V.

| figure, sign-off run | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst code error, twelve conversions (LSB) | 0 | 0 | 0 |
| strobe margin, DAC side (ns) | 1.06 | 0.42 | 1.50 |
| latch margin, decision side (ns) | 1.24 | 0.40 | 1.54 |
| input recovery 4.5 ns after F6 (mV) | 0.35 | 1.47 | 0.43 |
| preamplifier gain, from the replicas | 4.14 | 5.45 | 3.42 |

The inputs sit at code centres and alternate between the two ends of the range. Every code is exact at all three corners. The plot is from the run of 900fc73 and was not redrawn.

## Linearity and spectrum

The model takes, at each corner, the effective capacitance of each of the eleven bottom-plate nets and the non-switching capacitance from the extracted core, the switch's tau, pedestal and sampling instant at five inputs from 0 to 0.9 V, the comparator's offset at trim 1000, and its input-referred noise. It runs the controller RTL. Over the twelve conversions of the channel bench it agrees with the transistors within 1 LSB at every corner, exactly at tt and ss_cold. Its figures come from `signoff sim signoff/invar_split.toml model --corner C` on commit 4b93add.

| parameter, model bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| unit capacitance (fF) | 34.4 | 40.2 | 29.3 |
| cm4 and cn4, nominal 16 units (fF) | 568.7, 569.9 | 660.3, 661.8 | 486.4, 487.0 |
| cm0, cmt and cn0, nominal 1 unit (fF) | 36.2, 35.5, 36.2 | 41.9, 41.2, 41.9 | 31.0, 30.3, 31.0 |
| non-switching capacitance (fF) | 58.8 | 62.2 | 55.5 |
| switch tau at 0, 0.45 and 0.9 V (ns) | 0.243, 0.246, 0.248 | 0.281, 0.287, 0.296 | 0.230, 0.214, 0.216 |
| sampling instant at 0 and 0.9 V (ps after F0) | 158, 147 | 325, 312 | 68, 73 |
| comparator offset at 1000, without the pedestal (mV) | -1.58 | -1.87 | -1.61 |
| comparator noise, .noise estimate (mV rms) | 0.39 | 0.30 | 0.50 |
| reference charge a conversion, split and conventional (fC) | 804, 1297 | 931, 1507 | 687, 1106 |

| figure, model bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst DNL (LSB) | 0.087 | 0.090 | 0.112 |
| worst INL (LSB) | 0.101 | 0.092 | 0.135 |
| SNDR, -1 dBFS at 14.26 MHz (dB) | 36.81 | 37.17 | 37.04 |
| SNDR, -1 dBFS at 85.69 MHz (dB) | 36.76 | 36.68 | 36.73 |
| reference energy, split over conventional | 0.620 | 0.618 | 0.622 |

DNL and INL come from a ramp of 32 steps a code with the comparator's noise, against the end-point line. SNDR is taken from the DFT of 1024 conversions of a -1 dBFS sine with noise. The DNL, INL and spectrum plots below are from the run of 900fc73, before the bootstrapped switch, and were not redrawn.

![SNDR against input frequency](plots/sndr_frequency.png)

`make sweep` ran the model with the three corners' parameters above at seven input frequencies up to the interleaved ADC's composite Nyquist frequency. SNDR has not fallen 3 dB from its 1.03 MHz value by 85.69 MHz at any corner: it goes from 36.81 to 36.76 dB at tt, 37.15 to 36.68 dB at ss_cold and 37.09 to 36.73 dB at ff_hot. Before the bootstrapped switch the same model gave 24.9 dB at 85.7 MHz at ss_cold.

`make sine-hf`, which converts 64 samples of a -1 dBFS sine at 70.98 MHz at ss_cold on transistors and runs the model on the same samples, was started on this release with the ss_cold parameters of the model run above and had not finished when this datasheet was written, so no result is quoted. Its last recorded result is none: the comparison of the model and the transistors at a high input (design review N4 and H1) is still open.

![DNL and INL at ss_cold](plots/linearity_ss_cold.png)

![Spectrum near fs/2 at ss_cold](plots/spectrum_ss_cold.png)

## Sampling switch

The switch is a CMOS transmission gate with switched bodies whose NMOS gate is bootstrapped while it tracks. The NMOS sits in an isolated p-well and carries the whole range, and the PMOS, in an n-well of its own, is small. cboot, a 0.55 pF MIM capacitor, is charged to vdda while the switch is open. On closing, the gate first rises to about the logic level from cboot, the bodies join vin once the top plate has come within 0.3 V of it, and only then does cboot's bottom plate move to vin, so that the gate rides at vin plus the stored charge and the NMOS sees a fixed gate drive over the range. On opening, a kick cuts cboot from the gate and a cascoded pull-down drains it, which turns the switch off at a fixed gate-source voltage. The bodies return to their rails only once the gate is seen below about 0.4 V, and held, which releases the bottom-plate drivers, rises after them. The gate closes only after held has taken every plate to vss.

A MIM capacitor on a late logic-level copy of the gate stands in for a dummy and puts back a fixed charge as the switch opens, because the boosted NMOS leaves a charge that hardly moves with the input.

| figure, sign-off run (extracted core unless noted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| tau at 0, 0.225, 0.45, 0.675 and 0.9 V (ns) | 0.243, 0.244, 0.246, 0.248, 0.248 | 0.281, 0.284, 0.287, 0.291, 0.296 | 0.230, 0.207, 0.214, 0.217, 0.216 |
| sampling instant after F0 at the same inputs (ps) | 158, 155, 150, 146, 147 | 325, 320, 316, 309, 313 | 68, 70, 73, 73, 73 |
| pedestal at the same inputs (mV) | 0.93, -0.17, -1.09, -1.45, -1.53 | 2.86, 1.73, 0.76, 0.21, 0.09 | -4.85, -3.32, -2.74, -2.78, -2.70 |
| hold feedthrough, worst direction (mV/V) | 2.81 | 3.44 | 3.23 |
| device_stress margin (V) | -0.0065 | -0.0078 | -0.0074 |
| residue at the opening after a full-range step (mV) | 0.22 | 1.20 | 0.47 |
| junction forward bias of the switched bodies, largest (V) | 0.282 | 0.274 | 0.286 |
| leakage with up to 1.35 V across, switch schematic (nA) | 0.13 | 0.002 | 13.7 |
| top-plate capacitance of the open switch, switch schematic (fF) | 26.3 | 29.6 | 23.1 |
| gate below vin + 0.45 V after F0, 0.45 V input (ns) | 0.43 | 0.65 | 0.32 |
| held high after F0 (ns) | 0.97 | 1.46 | 0.73 |
| body return after the gate, worst input (ns) | 0.50 | 0.76 | 0.36 |
| closing after opening on one edge (ns) | 0.68 | 0.94 | 0.56 |

tau, its spread, the sampling instant and the pedestal are taken at inputs 0, 0.225, 0.45, 0.675 and 0.9 V. The sampling instant is where a falling 0.1 V/ns ramp equals the held value less the pedestal, counted from the F0 clock edge. device_stress is vdd less the largest voltage across any two terminals of every device with a terminal on boost and across cboot, over two full-range conversions. Since cboot holds vdda in hold, that figure has no margin by construction, and a few mV of coupling set its sign.

## Capacitor array and drivers

The array holds 63 units of 4 x 4 um cap_mim_m3_1 in an 8 x 8 common-centroid core inside a ring of dummy units, an MSB subarray of 32 units and a main subarray of 31. The main termination is omitted, because the non-switching capacitance already exceeds one unit. Each of the eleven bottom-plate nets has its own driver on vref_drv, gated by held.

| figure, sign-off run | tt | ss_cold | ff_hot |
|---|---|---|---|
| unit capacitance, lone unit (fF) | 34.5 | 40.2 | 29.3 |
| non-switching capacitance, all items (units) | 1.73 | 1.57 | 1.93 |
| MSB-subarray step settled to 3.5 mV (ns) | | 1.312 | |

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
| trimmed offset, worst of 10 samples, each trimmed at that corner (mV) | 1.55 | 1.85 | 1.55 |
| untrimmed offset at 1000, worst of 10 samples (mV) | 12.45 | 15.95 | 10.45 |
| trim step 0111 less 1000, sample 1 (mV) | 3.05 | 3.70 | 3.10 |
| offsets at 0000 and 1111, sample 1 (mV) | 27.3, -21.0 | 26.6, -24.0 | 28.8, -18.4 |

The noise is an estimate from .noise, integrated over the preamplifier's output band. The kit's poly resistor model, as installed, gives its head and body their thermal noise, so the noise bench reads the poly share from .noise's own list.

![Offset before and after the trim search](plots/trim.png)

The trim search runs the channel in test mode at T = 32 on the schematic of dac_core, one frame a run, the first after reset and its closing edge, with its second strobe deciding. It finds the code at which the decision at the ideal threshold flips by bisection over the codes, bisects the offsets of the two codes around the flip to 0.1 mV, tries the code beyond each, and keeps the smallest. The plot shows the run of 900fc73 and was not redrawn. From 1000 the trim reaches at least 18 mV either way, against untrimmed offsets from -16.0 to +10.5 mV over the 30 samples of the sign-off run.

## Controller

The controller acts on the falling clock edge and sets its two arm flags on the rising edge. While rst_n is low it holds samp and both arm flags low, so the switch is open and its bootstrap capacitor charges, and the first frame after release starts with a closing edge that registers no result. The comparator's decision reaches each capacitor-control register through one a21oi, and every other input of those gates is formed from registers a cycle ahead, so that the loop from one falling edge through the array, the preamplifier and the latch back to the next closes at ss_cold. Every control output is a register output.

The flow bench runs it through the kit's stock OpenROAD flow on sky130hd, with the slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty and a 5 % derate, both clock edges constrained, the decision's arrival taken from the channel bench at ss_cold, and each output loaded by the gates that it drives. In the sign-off run it routes with no violation, with 0.167 ns of setup slack and 0.151 ns of hold slack. dout now moves at the F0 after F6 from registered decisions, so the decision reaches it only through cmp_q, and the worst setup path is from the tcode pins. The co-simulation's bridge delays come from this routed controller, timed by OpenSTA one Liberty corner at a time (`make ctrl-timing`). The deck picks slow timing for ss devices or a supply under 1.71 V, fast timing for ff devices above 1.89 V, and typical timing otherwise.

| timing of the routed controller (ns) | slow | typical | fast |
|---|---|---|---|
| clock tree, rising and falling edge | 0.536, 0.673 | 0.305, 0.340 | 0.222, 0.238 |
| clock-to-output of cm and cn into their load, less half the edge | 1.132 | 0.532 | 0.349 |
| decision setup at the pin, rising and falling | 0.967, 0.801 | 0.414, 0.346 | 0.253, 0.217 |

The logic bench runs the controller inside the model with ideal parameters. It converts every code at its centre and just inside both transitions, every test code at T - 0.5 and T + 0.5 LSB, checks dvalid and cmp_q against the clock edges, and asserts reset at each edge of a frame. In the sign-off run it found no failure, and the reset test found no unknown output at any clock edge after reset.

## Known limits

- The effective sampling instant spreads by 12.0 ps at tt and 16.0 ps at ss_cold over the input range on the extracted core, against 10 ps. The low inputs turn off later, in the tail of the gate's fall.
- The open switch passes 2.8 to 3.4 mV of top-plate change per volt of input, against 1.5 mV/V, through 6.3 fF of drawn coupling between the vin and top routes. A full-scale swing of a shared input during a conversion moves the held sample by up to 0.2 LSB.
- device_stress misses by 6.5 to 7.8 mV. The bootstrap capacitor holds exactly vdda in hold, and edges push a few mV past it.
- The co-simulation gives every controller output the delay and edges of cm and cn. samp, sen and the arm flags carry other loads, and their routed delays are covered only by the flow's half-period checks.
- The crossed corners have not been rerun for the bootstrapped switch.
- Outside the switched bodies, junctions of the switch are forward biased past the 0.3 V budget at ff_hot. These are the bootstrap charge PMOS's vdda diffusion into its cap_top well, while cap_top sits below vdda, and the inner nodes of the kick and ground gates' NMOS stacks (kick_n1 and ground_n2), which are pushed below vss when both devices of their stack are off. The kick stack's NMOS between kick and kick_n1 then sees more than vdda from drain to source. device_stress does not count these devices, because none has a terminal on boost.
- In reset, with vref switched on as vdda starts its ramp, the floating top plate goes about 0.28 V below vss (powerup bench at tt). With vref already present before vdda ramps it goes further below vss, past the 0.3 V forward-bias budget, and stays there until the first closing edge. Codes after release are right. With vref ramping up together with vdda the plate stays above vss.

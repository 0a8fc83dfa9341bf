# Design notes

Each entry is a failure met while building the channel, with its cause and what was done. Today's figures are in the README's results table.

## Sampling switch

- **No model for a short low-Vt PMOS.** pfet_01v8_lvt at L = 0.15 um has no model bin in the PDK, so ngspice found no valid model. The shortest binned length is 0.35 um, which the switch PMOS and the driver pull-ups use.
- **The first gate tracked far too slowly at ss_cold.** The first transmission gate was sized by a 20 fF share of the top-plate parasitic, and its tau at a 0.9 V input was 10.5 ns at ss_cold against 0.8 ns (switch bench, first sign-off run). It closed 1.4 ns after F6, behind the controller's register and the held chain, so inputs applied alternately from both ends were not tracked, and codes 61, 56, 50 and 45 read 53, 52, 48 and 44 (channel bench at ss_cold). At first the model was to carry the tracking error, but conversion is judged on transistors. The switch now closes on the F6 edge and opens on F0, every plate is on vss from the closing edge, and both bodies follow vin while tracking. Gates widened toward 0.8 ns reached 0.84 ns at best, with 61 fF on the top plate at ff_hot against the switch's share of 52 fF, so switch_tracking is listed at ss_cold with its best figure and three attempts. The residue at the opening has its own row (switch_residue).
- **The first gate's control paths were slow at ss_cold.** held came 0.50 ns after F0 because a weak high-threshold sense inverter fed a NOR3 with three series PMOS, and a NAND3 with its last-arriving input next to the output cut that to 0.34 ns. Closing took 0.68 ns from samp because held_b was pulled up by a 1 um PMOS, and wider devices gave 0.43 ns. Both paths went with that gate.
- **Leakage read 23 nA at ss_cold in the switch testbench.** This was a testbench fault. The leakage copies shared vdda behind 0.5 ohm with the running copies, so junction displacement current entered the reading. They have their own supply, and the current is averaged over a quiet window.
- **The leakage copies had too few ports.** Once the controller had two arm flags, the switch bench stopped with "Too few parameters for subcircuit type sample_switch", because the leakage copies lacked arm_close. The switch_open deck has them.
- **One deck for every switch figure took 8 min a corner.** We split it into the switch, switch_window and switch_open decks, which take 4.1 min in all at ss_cold.
- **The bodies joined vin too late.** Four inverters of L = 1 um joined the bodies 3 ns after the gate closed at ss_cold and left -14.6 mV of residue at the opening (switch_window at ss_cold, schematic). With L = 0.35 um they joined after about 1.0 ns and the residue fell to -3.7 mV. The chain has since been rebuilt of minimum-length devices with the rest of the body sequence, and switch_forward_bias checks that the join still waits for the top to come within 0.3 V of vin.
- **body_p did not follow vin at high inputs.** Through the NMOS joins alone, body_p moved only from 1.70 to 1.59 V in 1.5 ns at a 0.9 V input. A PMOS join in the body_p well takes it down for high inputs.
- **Dummies in the switched wells made the pedestal follow the input.** The pedestal went from +1.2 to -5.0 mV over 0 to 0.9 V at ss_cold, because the body return moved the dummies' channel and junction charge. In fixed-body wells it was -2.5 to -0.7 mV.
- **The PMOS dummy cost about 10 fF at ff_hot.** It is on in hold. We dropped it, and the PMOS charge now covers the rest of the NMOS charge from mid-range up. The NMOS dummy is a third of the switch NMOS (2 x 4 um), since a larger one costs top-plate capacitance for no gain in pedestal.
- **held rose after the plate controls in the drawn core.** On the first drawn core held rose about 1.9 ns after F0 at ss_cold, 0.8 ns after cm4, against 0.68 ns after F0 on the schematic (switch bench at ss_cold). The 1 um devices of the body sequence were driving the drawn wiring. Timed from cm4, the MSB step then settled in 2.29 ns (dac_step at ss_cold, extracted). dac_step now times the step from the later of cm4 and held and prints held_lag_ns. held is now NOR(open_request_b, rail_b), four gates after open_request, and the gates on the opening path are wider. Extracted at ss_cold it leads cm4 by 0.41 ns (held_lag_ns = -0.41, `signoff run` on the dac_core configuration).

- **The plates fell after the switch had closed.** held falls 0.28 to 0.46 ns after F6 and closed the gate one gate later, but the plates reach half of vref 0.27 to 0.49 ns after held, so their fall went through the closed switch and pulled the input pin from 0.865 V to 0.53 to 0.60 V for about a nanosecond (the channel bench's deck from the clean-clone run of 0fd56bc, rerun with the plates saved). The gate now waits for held_late, two inverters after held, and the boosted switch has the window to spare.

### Bootstrapped gate

The interleaved ADC's input reaches 85.7 MHz, and the switch's tau spread over the input range (0.25 to 1.11 ns at ss_cold) turned into HD2 there. The NMOS gate is now bootstrapped from cboot, which is charged to vdda while the switch is open. These failures were met on the way, all in the schematic switch's own decks unless a run is named.

- **The bootstrap did not charge.** With nothing pulling boost down in hold, the operating point found boost at 1.06 V and cboot charged to only 1.19 V at ss_cold. A pull-down on boost is on whenever the switch is open.
- **A current-mirror sense of the switch failed at high inputs.** A narrow copy of the switch NMOS fed a PMOS mirror, but at ss_cold the mirror's diode needs about 0.7 V below vdda, which leaves no drain voltage for a 0.9 V input, so the sense never saw the switch on. The body return is now keyed from pull_mid, which follows boost below the cascode's gate, through a low-threshold inverter that sees boost under about 0.4 V. That is below vin plus the switch threshold at every input.
- **Opening through xpass dragged cboot and the input.** While boost fell with xpass still on, cboot discharged with it, and through lift the input pin dipped 28 mV at 0.45 V, which put -9 mV of pedestal on the top plate. A kick through ckick now shuts xpass before boost moves, and lift drops on the opening edge.
- **The NMOS dummy made the pedestal follow the input.** With a boosted switch the NMOS charge is nearly constant, but the logic-level dummy's charge falls as the input rises, so the pedestal went from -1 to -9 mV over 0 to 0.9 V at ss_cold. A 15 fF MIM capacitor on a late copy of gate_p now puts back a fixed charge, and the small PMOS, on the same late copy, turns off as boost falls through vin plus a threshold.
- **The sampling instant of low inputs came late at ff_hot.** boost falls toward vss through a cascode whose current tails off near vss, so a 0 V input, which turns off at 0.45 V, crossed about 15 ps after a 0.9 V input. Four times the pull-down width brought the spread under 10 ps.
- **boost fell below cboot's bottom plate.** With cboot still at vin, boost reached vss and put 2.0 V between boost and pass_gate at ss_cold. xclamp now holds boost at cap_bottom. Grounding cap_bottom on the opening edge then dragged boost down through xclamp earlier at high inputs, which gave 11.7 ps of aperture spread at ss_cold, so ground now waits for the switch to be seen off and cboot floats at vin meanwhile.
- **Edges coupled a few tens of mV past the rails.** The kick's falling edge, pass_gate's fall on closing and body_n's return each pushed boost, pull_mid or pass_gate 20 to 60 mV beyond vss or vdda, which device_stress counts. The kick now falls after the bodies have joined, while xpass_on holds pass_gate, the body returns through a weak device, the strong pull-down stays on until after the body return, and a 2 x 2 um capacitor from gate_n lifts boost as pass_gate falls.
- **device_stress has no margin by construction.** cboot is charged to vdda in hold, so cap_top less cap_bottom is vdda there, and a millivolt of coupling sets the figure's sign. See the README's results table for the figure.

## Bottom-plate drivers

- **msb_settle was 1.70 ns at ss_cold** with 2 um of low-Vt pull-up a unit. The pull-up has little overdrive from 0.9 V, and the main-side NMOS let the plates bounce by 46 mV. Doubling the output stage to 4 um PMOS and 1 um NMOS a unit, with the tapers scaled to match, gave 1.16 ns on the schematic with estimated wire loads.
- **The drawn feeds took most of the margin.** On the first drawn core msb_settle was 1.486 ns at ss_cold against 1.5 ns (dac_step, extracted). Every unit has its own metal 2 feed to a bus band below the array, and with the feeds' coupling deleted from a copy of the extracted netlist the step took 1.273 ns, so the feeds cost about 0.22 ns. Narrower feeds and a wider bus pitch gained only 10 ps. The output PMOS went from 4 to 5 um a unit and the drive stages were widened, which gives 1.307 ns (dac_step at ss_cold, extracted).

## Comparator

- **The set-reset latch loaded the StrongARM outputs unequally.** The set-reset gates loaded lat_p and lat_m according to the stored state, which gave the latch an offset above 10 mV. Equal buffers give both nodes one fixed load.
- **The preamplifier recovered too slowly from overload at ss_cold.** Far from balance the loaded side fell to about 0.2 V. The first clamps were nfet diodes over the grounded p-well, about a volt above their bulk, so they held the swing only near 0.85 V. strobe_margin was then -0.80 ns at ss_cold, with the preamplifier output still recovering at the strobe (channel bench, first sign-off run). The clamps are now pfet_01v8_lvt diodes in their own n-wells tied to their sources, which hold the swing near 0.5 V, and the strobe delay is about 1.5 ns at ss_cold.
- **A larger latch pair cost too much time.** An 8/0.3 um latch input pair cut the latch offset but moved strobe_margin at ss_cold to -1.5 ns, so the pair stays at 4/0.2 um.
- **The falling decision took two more gates than the rising one** in the NAND set-reset latch, and it is the one with the longer register setup (0.307 ns against 0.086 ns at ss in the kit's Liberty). dec is now pulled up by set_n and down by lat_mb directly, with a weak keeper, which gave the latch side about 0.15 ns more (the channel's top-plate waveform replayed into the comparator at ss_cold).
- **The set-reset latch started metastable.** At the operating point dec sat near 0.73 V until the first strobe. Idle current is taken from a transient.
- **The trim in parallel with the loads turned the latch kick into offset.** The latch kicks the preamplifier outputs in common mode by 0.1 to 0.2 V at each strobe. With trim units in parallel with the loads the two outputs had unequal conductance, so the kick became a differential error that grew with the code. Through the latch at ff_hot the outer steps were 4.6 to 5.3 mV against a DC step of 3.15 mV, and the worst trimmed offset was 2.53 mV at ff_hot (trim bench, first sign-off run). Each bit now feeds a current from vdda through a poly resistor and a low-Vt transmission gate into one cascode source, so the loads stay equal at every code.
- **The preamplifier input was 15 fF against 8 fF in the budget.** The pair was sized for about 5 mV of offset sigma (12.6 x 0.19 um). Since the trim covers a larger offset, the pair is now 8 x 0.18 um, which gives 9.3 to 9.5 fF at 0.9 V (preamp_cin bench at each corner).
- **The cascode-source trim lifts an idle cascode source.** When one input device turns off, the trim current into its cascode source has no path, the node floats toward vdda, and the swing reaches the top plate through the input device's gate-drain overlap. The input capacitance peaks at 19 to 27 fF between 0.6 and 0.75 V (preamp_cin bench at each corner). A fixed sink on each source removes the peak but costs about 0.25 mW and drops the output common mode to 0.71 V at ss_cold at code 0000, so it was not adopted. The topcap bench's step from a 0.45 V input crosses that range, so its preamplifier share includes the peak.
- **The comparator bench lost its falling decision.** With the cascode-source trim, the threshold at code 1000 sits half a step below vref, so a top plate 2 mV below vref was only 0.1 to 0.4 mV past it, and with a first-cut step above 4 mV it was on the wrong side. The bench now finds the threshold with a DC replica of the preamplifier and starts both plates 2 mV from it.
- **A latch driven from ideal sources needs a tight step.** The latch alone, driven by two ideal sources, misjudged its regeneration by tens of mV at a 50 ps step, with trapezoidal and gear integration alike. Gear with trtol=1, or a step of 20 ps or less, gives the 1 ps answer. With the preamplifier driving the latch this did not show, and the comparator bench runs at 5 ps.
- **The poly resistors were thought to be noiseless.** The noise bench was to inject each poly resistor's thermal noise, on the belief that sky130_fd_pr__res_high_po turns it off. In the kit as installed those isnoisy lines are commented out, and .noise lists rbody_thermal and rhead_thermal for every poly resistor. One unit of 33.8 kohm gave sqrt(4kTR) to four digits (a .noise run at tt, not kept). Injected copies would have counted the noise twice, so the noise bench sums the poly contributions from .noise's own list and prints noise_mv with them and noise_no_poly_mv without them. A poly share of zero fails the run.

## Controller

- **The controller delay at ss_cold is 1.27 ns, not the 0.9 ns that the plan budgets.** The kit's Liberty (ss_n40C_1v60) gives 0.39 ns for the clock buffer and 0.88 ns from clock to output of dfxtp_1 into 10 fF, which shrank the DAC window at ss_cold from 1.7 ns to about 1.33 ns. The strobe delay of about 1.5 ns at ss_cold gives that time back to the DAC.
- **The routed controller took the decision a cycle late at ss_cold.** The co-simulation had used a bare register's setup from the Liberty (0.31 ns at ss_n40C_1v60). Routed by the stock flow, the first controller passed cmp through an input buffer, fanout and about four gates of next-state logic, so dec had to reach the clk pin 1.24 ns before the falling edge at the slow corner. With those delays in the co-simulation latch_margin read -0.53 ns, every ss_cold code came a cycle late (30 LSB), and the flow's setup slack was -0.81 ns (flow and channel benches at ss_cold). Around one bit cycle the clock tree cancels, and the controller held about 3.1 ns of the 5 ns loop. The controller now forms every select and alternative value from registers a cycle ahead, and cmp reaches each cm and cn register through one a21oi, kept whole through synthesis. dout[5:1] shift in from cmp_q one edge later, F0 is marked by a private copy of arm_open, and the flow buffers the ports with buf_4 instead of delay cells. dec must now arrive 0.33 to 0.45 ns ahead of the edge at the slow corner, and the controls cross half the supply 1.77 ns after it. The flow's setup slack is 0.02 ns, on the path from cmp to dout[0].
- **dout[0] set the flow's setup slack.** It came straight from cmp through one gate at F6, 0.024 ns of slack at the slow Liberty corner, though it is not in the conversion loop. The whole word now moves at the F0 after F6, from a five-deep history and cmp_q, and dvalid with it. The flow's worst path is now from the tcode pins (see the README's results table for the slack).
- **The bootstrap needs a hold before the first frame.** In reset the controller used to hold samp high, so the switch tracked and cboot would have charged only in hold. samp, arm_open and arm_close are now low in reset, the first rising edge after release sets arm_close, and the first frame starts with a closing edge that registers no result.
- **The power-up bench needed 600 ns of reset.** With every capacitor starting empty, the comparator's reference filter charges with a time constant of about 120 ns, and released at 101 ns the first code read 34 instead of 21 at tt. Reset is released at 601 ns, after the 100 ns vdda ramp.
- **A missing co-simulation file hangs ngspice.** ngspice prints "Unable to open input file" and then waits with no CPU after the initial solution. The trim search checks that build/sar_ctrl exists before it starts.
- **Icarus returns 1 for $isunknown of a concatenation inside a task**, which gave 4572 false failures in the controller testbench. The testbench compares a reduction XOR with 1'bx instead.
- **The controller testbench hung for 10 minutes** on a broken copy that never raised dvalid. A cycle-count watchdog now ends such a run.
- **The testbench first missed a controller that used the live test pin** instead of the mode latched at F0. The input, mode and trial code are now moved to decoy values after the switch opens.

## Top-plate parasitic

The non-switching capacitance on the top plate sets the full scale. We budget it at 2.5 units at most at every corner, which keeps the ends of the range within 0.75 LSB once the trim centres mid-scale. Units are about 15 % smaller at ff_hot, so that corner sets the figure. The main termination is omitted, because the open switch, the preamplifier input and the drawn wiring already exceed one unit at every corner.

The topcap bench takes the capacitance on the extracted core from charge sharing of the MSB-subarray step at inputs 0, 0.45 and 0.9 V, the worst input giving the figure. It prints nonswitching_units for everything on the top plate and unit_ff for a lone unit, and the row top_plate_parasitic holds nonswitching_units to 2.5. The topcap_items bench, which no row uses and CI does not run, adds copies without the comparator and prints core_units for dac_core alone (the open switch and the drawn wiring) and preamp_units for the difference.

With the bootstrapped switch, topcap gives 1.73, 1.57 and 1.93 units at tt, ss_cold and ff_hot (sign-off run of 4b93add). The table above is from the switch before it, and the split by item was not rerun.

| corner | unit (fF) | dac_core: switch and wiring (fF) | preamplifier input (fF) | total (units) |
|---|---|---|---|---|
| tt | 34.4 | 60.4 | 12.1 | 2.01 |
| ss_cold | 40.2 | 62.4 | 12.0 | 1.75 |
| ff_hot | 29.3 | 58.2 | 12.2 | 2.30 |

These are from the clean-clone sign-off run of commit 0fd56bc (topcap bench, extracted core). The open switch alone is 32 to 36 fF (switch_open bench, switch schematic), so the drawn wiring accounts for about 26 fF.

- **The lower-half codes read one code low at every corner.** With the first switched-body gate and estimated wiring, the channel bench at trim 1000 read the lower-half codes one low at tt, ss_cold and ff_hot (schematic), with only 0.19 LSB left at n = 2 at ff_hot. Each unit of excess over one moves the threshold of code n up by about (64 - n)/64 LSB before trim. The smaller preamplifier input (see Comparator) was the first lever.
- **The drawn top plate carried far more than its estimate.** On the first drawn core the extracted non-switching wiring was 28.4 fF (vss 16.4, vin 8.7, switch gate and body nets 2.9), about 12 fF of it inside the array. Magic's extraction puts the MIM top plate on the metal 3 plane, so it sees the substrate and the feeds below it, which the unit's own bottom plate shields in silicon. One unit cut out alone extracts 0.58 fF from top plate to substrate. With the old 15 fF preamplifier that made about 3 units at ff_hot against 2.5, and the extracted channel read code 2 as 0 at ff_hot (channel bench at ff_hot, extracted). We narrowed the switch NMOS from 4 x 7.25 um to 4 x 6 um with a third-size dummy (2 x 4 um), and the top-plate straps and unit contacts to 0.4 um. Still with the old preamplifier, the total then read 2.47 units at ff_hot (topcap bench, extracted core), and the extracted channel at ff_hot converted within 1 LSB. The smaller preamplifier input came on top of that.

## Layout

- **Via1 on the generators' strips.** The MOS generator draws 0.23 um metal 1 source and drain strips and 0.29 x 0.23 um gate pads, and a via1 on them fails the end enclosure (5664 errors in the first DRC run). Every via1 now carries its own 0.26 x 0.32 um pads of metal 1 and metal 2, oriented along the wire it lands on.
- **Pad notches.** Via pads wider than their bar left 0.05 um notches (met2.2, m3.2). Source bars and buses are drawn 0.4 um wide, so they cover the pads.
- **Wide-plate spacing.** Extending a 5.86 um metal 3 plate to 0.3 um from its neighbour broke met3.3d, which asks 0.4 um next to metal wider than 3 um. The extension is 0.84 um, which leaves a 0.4 um gap.
- **Trimmed MIM contact.** Erasing part of the MIM contact also erased the capm under it, which broke four capm rules. capm is repainted after the erase.
- **Unconnected wells.** The wells of PMOS devices whose source is not vdda were left unconnected (LVS), because the ring's metal 1 reached the source bar only through the source columns' via1. Every ring now has via1 at both ends of its bar.
- **vdda and vss shorted.** The switch's first vdda rail sat 0.2 um above the bank's first vss rail, which had been extended into the switch. The bank's first vss rail now continues as the switch's first vss rail, and the other rails meet at their own metal 2 straps.
- **Well estimates failed LVS.** The switch schematic still carried its two ideal well capacitors once the wells were drawn, and LVS refuses ideal elements. They were dropped, since extraction gives the well junctions.
- **The top plate first saw 25.8 fF to ground.** The first cut ran two metal 4 spines in the gaps beside the dummy columns, over substrate. Straps over the plates, a column strap over the left part of its units where no feed runs below, the switch under the array corner and a top contact cut to the middle of each unit brought it to 15.3 fF with the first switch and 16.4 fF with the switched-body one (top to vss, extracted).
- **The dummy's diffusions were counted twice.** With the dummy's source and drain on one net, Magic's ext2spice booked the whole top-plate diffusion once more on the dummy, 10 fF at ff_hot. The dummy's outer diffusions now reach the top plate through a metal 1 resistor of a fraction of an ohm, which keeps them a net of their own.
- **The extracted core simulated about seven times slower than the schematic.** Extraction gives one MOS per finger, 389 against about 160 in the schematic, most of the extra in the decoupling's fingers. The decoupling went from 160 fingers to 80, and then to three devices of seven fingers, 26 um wide and 5.9 um long. A finger may not be wider, because no n-diffusion may lie 15 um or more from a substrate tap (LU.2).

- **The bootstrapped switch's logic was too weak for its drawn wiring.** The first drawn bootstrap closed 3.61 ns after F6 at ss_cold, left 141 mV of residue at the opening and 0.39 V of forward bias on a switched body (switch_window at ss_cold, extracted). Its logic nets carry 30 to 110 fF of wiring (gate_n 109 fF, held_late 50 fF), which a 0.42 um held_late pull-down and 1 um gates could not drive. The held_late, gate_n, gate_p, late-copy, sense, release and lift gates were widened two to four times, which gave 1.57 ns, 1.2 mV and 0.27 V.
- **A stronger boost pull-down broke the body join.** To cut the sampling-instant spread on the extracted core, the pull-down went from 4 to 8 um with a 16 um cascode. boost then carried more capacitance, the gate rose later on closing, and the body join, timed by inverters from the logic-level gate, came while the top plate was still 0.59 V from vin (switch_window at ss_cold, extracted). Keying the join chain from the sensed gate instead lost the frame at ss_cold altogether (401 mV of residue), so both changes were taken back. aperture_spread stays open.
- **vin couples 6.3 fF into the top plate.** The switch schematic passes under 0.1 mV/V of input to the open switch's top plate, and the extracted core 2.8 to 3.4 mV/V. The drawn vin and top routes run side by side for 6.3 fF, which alone gives about 2.7 mV/V on the 2.3 pF top plate. hold_feedthrough stays open until the routes are drawn apart.

## Crossed corners

The table below is from the channel before the bootstrapped switch, the controller's reset hold and the new switch figures. `make crossed` has not been rerun for them yet. A run of the switch, switch_window, channel and trim benches at the five crossings was started and stopped when the switch's logic was resized for its drawn wiring, and its figures belong to a switch that is no longer built, so none is quoted. The rerun is listed in signoff/pending.

Beside the three sign-off corners we ran each block's own bench once at five crossings that the specification's ranges allow: tt devices at 1.62 V and -20 C (tt_low_cold), ff at 1.62 V and 85 C (ff_low_hot), ss at 1.98 V and 85 C (ss_high_hot), ss at 1.62 V and -20 C with low resistance and capacitance (ss_low_rc), and ff at 1.98 V and 85 C with high resistance and capacitance (ff_high_rc). Each figure comes from `make -j4 crossed`, that is `signoff sim benches/crossed.toml BENCH --corner C` on the extracted dac_core with the comparator's schematic, and the trim figures from the same command with `trim --samples 0` (nominal, no mismatch). The channel runs at trim code 1001. The controller's timing is picked by process and supply (slow timing for ss devices or a supply under 1.71 V, fast timing for ff devices above 1.89 V), so every crossing but ff_high_rc runs the slow controller.

| figure (limit) | tt_low_cold | ff_low_hot | ss_high_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| conversion, worst code error (1 LSB) | 0 | 0 | 0 | 1 | 0 |
| strobe_margin (at least 0 ns) | 0.48 | 0.20 | 0.17 | 0.54 | 1.43 |
| latch_margin (at least 0 ns) | 0.66 | 0.96 | 0.83 | 0.17 | 1.54 |
| power (mW) | 0.633 | 0.665 | 0.979 | 0.656 | 0.991 |
| switch tau, worst of five inputs (ns) | 0.64 | 0.50 | 0.32 | 0.83 | 0.32 |
| switch pedestal, five inputs (5 mV) | -2.35 | 3.29 | -2.08 | -2.55 | -2.07 |
| switch residue (7 mV) | 0.42 | 0.13 | 0.08 | 1.58 | 0.01 |
| junction forward bias (0.3 V) | 0.171 | 0.150 | 0.162 | 0.161 | 0.149 |
| open-switch leakage (200 nA) | 0.008 | 19.0 | 0.64 | 0.004 | 13.7 |
| msb_settle (1.5 ns) | 1.01 | 0.90 | 1.04 | 1.17 | 0.88 |
| held after cm4 (ns) | -0.52 | -0.66 | 0.03 | -0.41 | -0.07 |
| decision at 2 mV (2.3 ns) | 0.32 | 0.26 | 0.25 | 0.37 | 0.19 |
| preamplifier noise (1.5 mV rms) | 0.316 | 0.524 | 0.444 | 0.263 | 0.548 |
| non-switching capacitance (2.5 units) | 1.99 | 1.95 | 2.07 | 2.38 | 1.69 |
| nominal trim code, offset after (mV) | 1001, 0.35 | 1000, 1.25 | 1001, 0.15 | 1001, 1.25 | 1001, -1.25 |
| trim step 0111 to 1000 (mV) | 3.20 | 3.15 | 3.80 | 4.50 | 2.55 |
| offsets at 0000 and 1111 (mV) | 29.2, -19.4 | 26.6, -21.1 | 33.8, -22.8 | 37.2, -23.3 | 22.3, -17.0 |

Every block holds its rows at the five crossings. Two cases sit closest to their limits:

- **latch_margin is 0.17 ns at ss_low_rc.** Low capacitance makes the MIM units 15 % smaller (29.3 fF), so the non-switching capacitance reaches 2.38 units and the lower codes move by about half an LSB. The input of frame 5 (13.5 LSB) then leaves its last residue almost on the comparator's threshold, and the latch regenerates from near balance. With the first controller's Liberty delays dec rose 0.04 ns after the setup point of F6 here, and the code still read 13. The routed controller takes the decision through one gate, which leaves 0.17 ns. The case is the latch's metastability, met by one of the twelve inputs because of where the gain error puts it.
- **held trails cm4 by 0.03 ns at ss_high_hot**, where slow devices meet the fast control edges that dac_step's own sources take from the 1.98 V supply. dac_step times the step from the later of the two, and it settles in 1.04 ns.

The channel, trim and switch rows are from runs of the final benches and timing (`make -j5` of their crossed targets). The other rows are from the run before the controller and the switch bench changed. Their benches do not use the controller. The topcap deck has since dropped its copies without the comparator and runs at a 50 ps step, which moved nonswitching_units by 0.003 units at ff_hot (topcap bench at ff_hot, both decks).

## Real-number model

The model bench measures the model's parameters on the blocks at each corner and runs the model and its own transistor conversion side by side. The weights come from steps of each bottom-plate net in turn around the converging top plate (near 0.9 V) on the extracted core, with the comparator on the top plate. A probe unit stepped last and the charge of a lone unit give the total in fF, so no count of 63 switched units is assumed. The comparator offset is taken with the top plate driven directly, so the switch pedestal, which the model adds at the opening, is not counted twice.

The switch bench gives the sampling instant (aperture) at five inputs as the time after F0 at which a ramp input equals the held value. That instant already holds the tracking lag, so the model turns its switch off at F0 plus the aperture plus tau, both taken at the input level of F0. A ramp is then held at its value at F0 plus the aperture, while tau still sets the residue of a step and the loss of a fast input. The model adds the pedestal on its own, so an aperture read from a held value that still carries the pedestal would count it twice. With the aperture set to a fixed turn-off less tau, the model gives the SNDR against frequency that it gave before it had the term.

- **SNDR read 32.7 dB at ss_cold.** With tau and pedestal taken at 0, 0.45 and 0.9 V, the model interpolated tau linearly over the upper half of the range, which gave 0.70 ns at 0.675 V where the extracted core gives 0.38 ns. At ss_cold tau rises steeply only near 0.9 V (1.11 ns). With the 14.26 MHz input the overstated tracking lag became distortion. Model reruns with tau held at its mid-range value gave 36.8 dB, so the true figure lay between the two. The switch bench now has copies at 0.225 and 0.675 V as well, the rows take the worst of the five inputs, and the model interpolates between five points.

## Logic bench

- **A reset on a clock edge looked like a wrong state.** A reset asserted on the same simulation step as a clock edge makes a checker that samples after the edge see the reset state. The bench drops that edge's checks and checks the reset state on its own.
- **A reset test must assert reset before the first clock edge.** Otherwise a register that the reset leaves alone gets a known value from earlier clocks, and the missing reset goes unseen.

# Design notes

Each entry is a failure met while building the channel, with its cause and the fix.

## Sampling switch

- **No model for a short low-Vt PMOS.** pfet_01v8_lvt at L = 0.15 um has no model bin in the PDK, so ngspice found no valid model. The shortest binned length is 0.35 um, which the switch PMOS and the driver pull-ups now use.
- **held came 0.50 ns after F0 at ss_cold.** A weak high-threshold sense inverter fed a NOR3 with three series PMOS. We replaced it with a NAND3 whose last-arriving input sits next to the output, followed by an inverter, which gives 0.34 ns.
- **Closing took 0.68 ns from samp at ss_cold**, eating into the sampling period, because held_b was pulled up by a 1 um PMOS. That PMOS is now 3 um and the open_request NMOS 2.5 um, which gives 0.43 ns. Opening then slowed to 0.21 ns, so the series PMOS of open_request went from 6 to 8 um (0.19 ns).
- **Leakage read 23 nA at ss_cold in the switch testbench.** This was a testbench fault. The leakage copies shared vdda behind 0.5 ohm with the running copies, so junction displacement current entered the reading. They now have their own supply and the current is averaged over a quiet window, which reads a few pA.
- **Tracking misses its budget at ss_cold.** The switch is sized by its 20 fF share of the top-plate parasitic, and its tau at a 0.9 V input is 10.4 ns at ss_cold (1.04 ns at tt) against 0.8 ns. A transmission gate that tracks in 0.8 ns there (about 14 um NMOS and 80 um PMOS) would add about 190 fF, five units, to the top plate. Following the plan, the parasitic wins and the model must carry the tracking error. This is still open.

## Bottom-plate drivers

- **msb_settle was 1.70 ns at ss_cold** with 2 um of low-Vt pull-up a unit. The pull-up has little overdrive from 0.9 V, and the main-side NMOS let the plates bounce by 46 mV. Doubling the output stage to 4 um PMOS and 1 um NMOS a unit, with the tapers scaled to match, gives 1.16 ns.

## Comparator

These entries are taken from the comments that the comparator's files carry. The full list of failures met while sizing the comparator was not written down.

- **The set-reset latch loaded the StrongARM outputs unequally.** The set-reset gates loaded lat_p and lat_m according to the stored state, which gave the latch an offset above 10 mV. Equal buffers now give both nodes one fixed load.
- **The preamplifier recovered too slowly from overload at ss_cold.** Far from balance the loaded side fell to about 0.2 V. Cross-coupled diode clamps now hold the swing near 0.9 V.
- **A larger latch pair cost too much time.** An 8/0.3 um latch input pair cut the latch offset but moved strobe_margin at ss_cold to -1.5 ns, so the pair stays at 4/0.2 um.
- **The set-reset latch starts metastable.** At the operating point dec sits near 0.73 V until the first strobe, so idle current must be taken from a transient.
- **The trim in parallel with the loads turns the latch kick into offset.** The latch kicks the preamplifier outputs in common mode by 0.1 to 0.2 V at each strobe. With trim units in parallel with the loads the two outputs have unequal conductance, so the kick becomes a differential error that grows with the code. Measured through the latch at ff_hot, the outer steps are 4.6 to 5.3 mV against a DC step of 3.15 mV, which fits the worst trimmed offset of 2.53 mV at ff_hot in the sign-off run. A trim that feeds poly-set currents into the cascode sources was drawn up and passed the comparator and noise benches, but it was not run through the trim search, so it is not in the design yet. This is still open.
- **The preamplifier input is 15 fF, against 8 fF in the budget.** The pair is sized for about 5 mV of offset sigma (2.4 um2 of gate a side), and cascodes keep the Miller share off the top plate. See the top-plate parasitic below.

## Controller

- **The controller delay at ss_cold is 1.27 ns, not the 0.9 ns that the plan budgets.** The kit's Liberty (ss_n40C_1v60) gives 0.39 ns for the clock buffer and 0.88 ns from clock to output of dfxtp_1 into 10 fF. The DAC window at ss_cold shrinks from 1.7 ns to about 1.33 ns, so strobe_margin at ss_cold is at risk.
- **A missing co-simulation file hangs ngspice.** ngspice prints "Unable to open input file" and then waits with no CPU after the initial solution. The trim search checks that build/sar_ctrl exists before it starts.
- **Icarus returns 1 for $isunknown of a concatenation inside a task**, which gave 4572 false failures in the controller testbench. The testbench compares a reduction XOR with 1'bx instead.
- **The controller testbench hung for 10 minutes** on a broken copy that never raised dvalid. A cycle-count watchdog now ends such a run.
- **The testbench first missed a controller that used the live test pin** instead of the mode latched at F0. The input, mode and trial code are now moved to decoy values after the switch opens.

## Top-plate parasitic

The non-switching capacitance on the top plate sets the full scale, and the plan gives it one unit. Measured item by item at the worst case found:

| item | budget (fF) | measured (fF) | how |
|---|---|---|---|
| sampling switch, open | 20 | 20.9 (tt, top at 0.9 V) | .ac at 1 MHz on the open switch in its hold state, top at 0.45, 0.9 and 1.35 V |
| preamplifier input | 8 | 15.2 to 15.4 | .ac on the preamplifier at each corner |
| wiring | 6 | 6 (estimate) | labelled capacitor in split_array |
| total | 34 | about 42 | |

The total is 1.2 units at tt (34.4 fF a unit), 1.05 at ss_cold (40.2 fF) and 1.43 at ff_hot (29.3 fF). The main termination is therefore omitted, since the smallest MIM (7.5 fF) would only add to the excess. The preamplifier is over its budget because its pair is sized for offset (2.4 um2 of gate a side). The excess stays under the one extra unit that keeps the bottom code within 1 LSB, and the codes at n = 2 and n = 61 convert exactly at tt and ff_hot.

## Channel and trim testbenches

- **The trim steps simulated twice.** A test deck with a .control block that called run was run again by batch mode, and the second analysis found the co-simulation already used and ran with an unconnected controller. Some of these runs hung. The step deck now has no .control block, and every step log is checked for a second analysis, an error or a failed measure.
- **A sweep decision replaced a lone decision.** The trim sweep takes one frame for each code in one run, and within a fraction of a millivolt of the threshold its decision can depend on the frames before it. It overwrote the cached decision at the ideal input, so the check that repeats the final bracket in fresh runs failed at tt sample 9. The sweep no longer replaces a decision taken alone, and the repeat check compares lone runs only.
- **The latch kick read as a late preamplifier.** strobe_margin at ff_hot read -0.22 ns because the latch starts to kick the preamplifier output before the strobe crosses half the supply. The preamplifier output is now judged up to the point where the strobe leaves 10 % of the supply, which gives +1.05 ns at ff_hot and keeps the real shortfall at ss_cold (-0.80 ns).
- **A 10 ps print step doubled the channel run.** The print step also caps ngspice's time step. At 50 ps the channel figures agree with a 10 ps run within 2 ps of margin, and a run takes about 100 s instead of 230 s at tt.

# invar-split channel datasheet

The channel converts a 0 to 0.9 V single-ended input to six bits at 28.6 MS/s from a 200 MHz bit clock. It is one of six time-interleaved channels of the receiver's ADC. dac_core (sampling switch, split array and bottom-plate drivers) is drawn, and its extracted netlist is what the channel, switch, array and top-plate benches simulate. The preamplifier and latch are simulated from their schematics, and the controller is its RTL in co-simulation.

Figures marked as from the sign-off run come from `make test` on a clean clone of commit 0fd56bc, which runs `signoff run` on both configurations. Figures from a single bench name the `signoff sim` command that made them. The plots are generated files, drawn by doc/plots/plots.tcl (`make plots`, which needs gnuplot) from that run's folder in build/signoff, and the layout picture by doc/plots/core_layout.py (`make layout-plot`).

## Operating conditions

| parameter | value |
|---|---|
| supply vdda, vddd | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| reference vref | 0.9 V from the bench, behind 10 ohm and 1 nH |
| input range | 0 to 0.9 V, one LSB is 14.06 mV |
| clock | 200 MHz, seven cycles a conversion |
| trim | 4 bits, set once per part by the test-mode search; the figures below use 1001 |
| corners signed off | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C) |

The ports are listed in the README.

## Conversion

![Conversion at tt](plots/conversion_tt.png)

The plot shows frames 1 to 4 of the channel testbench at tt, from the sign-off run (inputs at codes 2, 61, 7 and 56). The top plate tracks the input, steps up by about 0.45 V at F0 and then converges on the 0.9 V reference in six decisions. The preamplifier output is shown scaled by one tenth around 0.9 V.

| figure, sign-off run | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst code error, twelve conversions (LSB) | 1 | 0 | 1 |
| power from vdda and vref (mW) | 0.815 | 0.590 | 1.121 |
| of which vref (mW) | 0.040 | 0.042 | 0.039 |
| strobe margin, DAC side (ns) | 1.34 | 0.98 | 1.70 |
| latch margin, decision side (ns) | 1.23 | 0.50 | 1.56 |
| preamplifier gain, from the replicas | 4.14 | 5.45 | 3.42 |

The inputs sit at code centres and alternate between the two ends of the range. At ss_cold every code is exact. At tt the code-2 input reads 1, and at ff_hot the inputs at codes 2, 7, 13, 18 and 23 read one low. The non-switching capacitance on the top plate raises the thresholds of the lower codes, and after the trim has centred mid-scale about half an LSB of that remains at the low end. Power is judged at tt only.

## Sampling switch

The switch is an NMOS-dominant transmission gate whose bodies follow the input while it tracks. The NMOS sits in an isolated p-well and the PMOS in an n-well of its own. Each body joins vin a short delay after the gate closes and returns to its rail after the gate opens, and held, which releases the bottom-plate drivers, rises only when both rails are back. The gate closes on the F6 edge and opens on F0, with no register in either path, so it tracks for nearly a whole clock period.

| figure, sign-off run (extracted core unless noted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| tau, worst input (ns) | 0.33 | 1.11 | 0.24 |
| residue at the opening after a full-range step (mV) | 0.08 | 4.64 | 0.01 |
| pedestal, largest (mV) | -2.27 | -2.10 | 2.91 |
| junction forward bias, largest (V) | 0.170 | 0.163 | 0.159 |
| leakage with up to 1.35 V across, switch schematic (nA) | 0.13 | 0.004 | 13.7 |
| top-plate capacitance of the open switch, switch schematic (fF) | 34.2 | 35.7 | 32.3 |
| gate open after F0 (ns) | 0.41 | 0.63 | 0.31 |
| held high after F0 (ns) | 0.42 | 0.67 | 0.31 |

tau misses the project's 0.8 ns at ss_cold, where the input near 0.9 V leaves the NMOS little gate drive. The residue at the opening, which is what reaches the codes, stays under 7 mV at every corner.

## Capacitor array and drivers

The array holds 63 units of 4 x 4 um cap_mim_m3_1 in an 8 x 8 common-centroid core inside a ring of dummy units, an MSB subarray of 32 units and a main subarray of 31. The main termination is omitted, because the non-switching capacitance already exceeds one unit. Each of the eleven bottom-plate nets has its own driver on vref_drv, gated by held.

| figure, sign-off run | tt | ss_cold | ff_hot |
|---|---|---|---|
| unit capacitance, lone unit (fF) | 34.4 | 40.2 | 29.3 |
| non-switching capacitance, all items (units) | 2.01 | 1.75 | 2.30 |
| of which dac_core, open switch and drawn wiring (fF) | 60.4 | 62.4 | 58.2 |
| of which preamplifier input (fF) | 12.1 | 12.0 | 12.2 |
| MSB-subarray step settled to 3.5 mV (ns) | | 1.297 | |

The topcap bench takes the capacitance from charge sharing of the MSB-subarray step at inputs 0, 0.45 and 0.9 V, the worst input giving the figure. The preamplifier's share there includes a peak of its input capacitance near 0.7 V, which the preamp_cin bench shows (9.4 fF at 0.9 V and 22.5 fF at its peak at tt, `signoff sim signoff/invar_split.toml preamp_cin --corner tt`). Magic's extraction models the MIM top plate on the metal 3 plane, so it sees the substrate and the feeds below, which the unit's own bottom plate shields in silicon. The wiring share is therefore on the high side. The dac_core configuration gives the drawn core 26 297 um2.

![The drawn dac_core](plots/dac_core_layout.png)

## Comparator and trim

The preamplifier is an nfet_01v8_lvt pair with cascodes and triode pfet loads, clamped by low-Vt diodes in their own wells. The trim feeds poly-set currents through low-Vt transmission gates into the cascode sources, so the loads stay equal at every code. The StrongARM latch is strobed by clk AND sen through a fixed delay, and drives dec directly with a weak keeper.

| figure, sign-off run | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision at 2 mV after an opposite full-scale decision (ns) | | 0.382 | |
| strobe delay (ns) | | 1.478 | |
| input-referred noise, poly resistors counted (mV rms) | 0.394 | 0.299 | 0.496 |
| of which poly resistors (mV rms) | 0.032 | 0.026 | 0.038 |
| trimmed offset, worst of 10 samples (mV) | 1.55 | 1.35 | 1.35 |
| untrimmed offset at 1000, worst of 10 samples (mV) | 15.75 | 12.25 | 17.45 |
| trim step 0111 less 1000, sample 1 (mV) | 3.15 | 3.55 | 3.00 |
| offsets at 0000 and 1111, sample 1 (mV) | 22.3, -26.2 | 21.3, -29.5 | 22.9, -24.0 |

The noise is an estimate from .noise, integrated over the preamplifier's output band. The kit's poly resistor model, as installed, gives its head and body their thermal noise, so the noise bench reads the poly share from .noise's own list.

![Offset before and after the trim search](plots/trim.png)

The trim search runs the channel in test mode at T = 32 on the schematic of dac_core, one frame a run, the first after reset, with its second strobe deciding. It finds the code at which the decision at the ideal threshold flips by bisection over the codes, bisects the offsets of the two codes around the flip to 0.1 mV, tries the code beyond each, and keeps the smallest. Every sample of every corner is shown, from the sign-off run. From 1000 the trim reaches at least 22 mV either way.

## Blocks

| block | main sizes |
|---|---|
| sample_switch | nfet_01v8_lvt 4 x 6 um in an isolated p-well, pfet_01v8_lvt 4 x 3.65 um (L 0.35) in its own n-well, one NMOS dummy of 2 x 4 um, body joins and rails of 2 to 4 um |
| split_array | 63 units of 4 x 4 um cap_mim_m3_1 and a ring of dummy units on vss |
| bp_drivers | pfet_01v8_lvt output stage of 5 um a unit on vref_drv (L 0.35), NMOS of 1 um a unit, three-stage taper starting with a NAND of the control and held |
| preamp | nfet_01v8_lvt pair 8/0.18 with cascodes 4/0.15, two 0.84/0.15 pfet loads a side, tail 9 x 4/0.5 from a poly bias, 3 pF on the tail-mirror gate |
| strongarm | 4/0.2 input pair, strobe from a NAND and five inverters with gate loads |
| sar_ctrl | synthesisable SystemVerilog, co-simulated with the kit's Liberty delays (clock buffer plus clock-to-output 1.27 ns at ss_cold) |

## Known limits

- tau is 1.11 ns at ss_cold against the project's 0.8 ns. Three wider gates reached 0.84 ns at best and put more on the top plate than its share, so the row is listed in signoff/pending with its records.
- The lower codes carry up to about half an LSB after the trim at tt and ff_hot, where conversion reads one code low at the low end. The 2.5-unit top-plate budget allows this by design.
- At the crossing of ss devices with low R and C at 1.62 V and -20 C (run outside CI with `make crossed`), one of the twelve inputs leaves its last residue almost on the comparator's threshold, and the decision is registered 0.04 ns inside the setup time of F6. The code still reads right. The design notes give the table of all five crossings.
- At the closing edge the bottom plates fall about 0.3 to 0.5 ns after the switch has closed, and the input pin dips by about 0.3 V for about a nanosecond behind a 50 ohm source. The design review lists this as L1. It does not reach this channel's codes, but a channel that shares the input must not sample in that nanosecond.
- The controller's delays come from Liberty by supply, not from a routed controller.

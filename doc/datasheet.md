# invar-split channel datasheet

The channel converts a 0 to 0.9 V single-ended input to six bits at 28.6 MS/s from a 200 MHz bit clock. It is one of six time-interleaved channels of the receiver's ADC. All figures here are from transistor-level simulation of the schematic with estimated wire loads. No block is drawn yet. Where a figure comes from the sign-off run, that is `signoff run signoff/invar_split.toml -j 8` on the commit that carries this page. Figures from a single bench name the `signoff sim` command that made them.

## Operating conditions

| parameter | value |
|---|---|
| supply vdda, vddd | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| reference vref | 0.9 V from the bench, behind 10 ohm and 1 nH |
| input range | 0 to 0.9 V, one LSB is 14.06 mV |
| clock | 200 MHz, seven cycles a conversion |
| corners simulated | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C) |

## Conversion

![Conversion at tt](plots/conversion_tt.png)

The plot shows frames 1 to 4 of the channel testbench at tt (inputs at codes 2, 61, 7 and 56). The top plate tracks the input for one period, steps up by 0.45 V at F0 and then converges on the 0.9 V reference in six decisions. The preamplifier output is shown scaled by one tenth around 0.9 V. It is taken from the sign-off run.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst code error, twelve conversions (LSB) | 0 | 8 | 0 |
| power from vdda and vref (mW) | 0.634 | 0.445 | 0.889 |
| of which vref (mW) | 0.028 | 0.031 | 0.026 |
| strobe margin (ns) | 0.66 | -0.80 | 1.05 |
| preamplifier gain | 4.52 | 7.62 | 3.53 |
| preamplifier input noise (mV rms) | 0.364 | 0.253 | 0.472 |
| switch tau, worst input (ns) | 1.05 | 10.5 | 0.52 |
| switch pedestal, largest (mV) | -0.35 | -0.24 | -0.49 |
| switch leakage, worst (nA) | 0.035 | 0.003 | 3.8 |
| trimmed offset, worst of 10 samples (mV) | 2.09 | 1.59 | 2.53 |

At ss_cold every input above mid-scale that follows a low one reads low: codes 61, 56, 50 and 45 read 53, 52, 48 and 44, because the switch does not finish tracking the step from the low end. The other eight codes are exact. The decision time for 2 mV is 0.514 ns at ss_cold with a strobe delay of 0.505 ns, and the MSB-subarray step settles in 1.18 ns there.

## Offset trim

![Offset before and after the trim search](plots/trim.png)

The trim search runs in test mode at T = 32. It finds the input-referred offset at the default code 1000 by bisection, sweeps the sixteen codes at the ideal threshold in one run, and keeps the code around the single decision flip whose offset is smallest. Every sample of every corner is shown, from the sign-off run.

Both plots are generated files, drawn by doc/plots/plots.tcl (`make plots`) from the folder that a sign-off run leaves in build/signoff.

## Blocks

| block | main sizes | figure |
|---|---|---|
| sample_switch | nfet_01v8_lvt 7/0.15 and pfet_01v8_lvt 4.5/0.35, two fingers each, half-size dummies | 20.9 fF on the top plate; opens 0.13 ns (tt) and 0.19 ns (ss_cold) after F0, held rises 0.11 ns (tt) and 0.15 ns (ss_cold) after that |
| split_array | 4 x 4 um cap_mim_m3_1 units, 64 in the array, no main termination | 34.4 fF a unit at tt |
| bp_drivers | 4 um pfet_01v8_lvt and 1 um nfet_01v8 a unit on the output stage, three-stage taper | 24.8 pF of MOS decoupling on vref_drv at ss_cold, 17 mV droop on the MSB step |
| preamp | nfet_01v8_lvt pair 12.6/0.19 with cascodes, pfet_01v8 triode loads, 250 uA tail at tt | gain 4.5 (tt), 7.6 (ss_cold), 3.5 (ff_hot), from the channel testbench replicas |
| strongarm | 4/0.2 input pair, strobe buffer of a NAND and three inverters | strobe delay 0.5 ns at ss_cold |
| sar_ctrl | 125 generic cells, 30 flip-flops after Yosys synthesis | clock buffer plus clock to output 0.59 ns (tt), 1.27 ns (ss_cold), 0.39 ns (ff_hot) from the kit's Liberty |

The switch timing comes from `signoff sim signoff/invar_split.toml switch` at each corner, the preamplifier gain from the replicas of the channel testbench in the sign-off run, the strobe delay from the comparator testbench and the cell count from `make synth`. The switch capacitance, unit capacitance and decoupling figures come from .ac runs made during design, whose decks are not kept in the repository.

## Known limits

- The sampling switch does not track inputs near 0.9 V at ss_cold (tau 10.4 ns), so the conversion row fails there. Sizing it to track would add about five units to the top plate.
- At ss_cold the controller's Liberty delay of 1.27 ns makes the DAC step late, and the preamplifier output has not settled at the strobe (strobe margin -0.80 ns). The conversion there is still limited by tracking first.
- The preamplifier input adds 15 fF to the top plate against an 8 fF budget, so the non-switching capacitance is about 1.2 units at tt.

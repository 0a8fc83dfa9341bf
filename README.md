# invar-split

invar-split is one channel of a six-way time-interleaved 6-bit SAR ADC on SKY130, made for a pulse-based UWB receiver. It samples a 0 to 0.9 V single-ended input on the top plate of a split capacitor array and resolves six bits against the 0.9 V bench reference, one bit per cycle of a 200 MHz clock. A conversion takes seven cycles (28.6 MS/s) and one LSB is 14.06 mV. A production test mode holds the array at a trial code from pins and streams one comparator decision per clock, so a tester can set the 4-bit comparator offset trim.

```
            clk                                       trim[3:0]
             |                                           |
 vin --[ sample_switch ]--+-- top --------------[ preamp ]--[ strongarm ]-- dec
             |  held      |                        |  vref_cmp     |
             |            |                      vref     strobe = clk & sen, delayed
        [ bp_drivers ]--[ split_array ]                            |
         11 plates        MSB 16 8 4 2 1 1t                        |
         on vref_drv      main 16 8 4 2 1                          |
             ^                                                     v
             +--- samp arm cm[4:0] cmt cn[4:0] sen ---[ sar_ctrl ]<-+-- dout[5:0] dvalid cmp_q
                                                          ^
                                         rst_n test tcode[5:0]
```

The MSB capacitor of a binary array is split into an identical copy of the rest of the array. All bottom plates are grounded while the input is sampled. At F0 the switch opens on the clock edge and the MSB subarray (32 units) steps to the reference, so the top plate starts between 0.45 and 1.35 V and converges on 0.9 V, where the comparator's reference input sits. Each decision then moves exactly one capacitor: a 1 drops the MSB-subarray capacitor of that weight to ground, a 0 raises the main-subarray capacitor of that weight to the reference.

## Results

All figures below come from transistor-level simulation of the schematic with estimated wire loads. No block is drawn yet, so nothing is extracted. The model and the logic flow are not built yet. Each figure names the run that made it. The run is `make test` (`signoff run signoff/invar_split.toml -j 8`) on a clean clone of this commit, on 8 cores, which leaves its table in build/signoff/invar_split/spec/table.md.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| conversion_tt: worst code error over twelve conversions | 1 LSB | 0 | | | transistors, controller acting |
| conversion: the same at every corner | 1 LSB | 0 | 8 (unmet) | 0 | transistors, controller acting |
| power: vdda and vref while converting | 1.1 mW | 0.634 | (0.445) | (0.889) | transistors |
| offset_trimmed: worst of 10 mismatch samples | 3 mV | 2.09 | 1.59 | 2.53 | schematic, trim search in test mode |
| offset_untrimmed (stretch): worst of the same samples | none | 13.1 | 12.9 | 12.8 | schematic |
| decision: 2 mV after a full-scale decision of the opposite sign | 2.3 ns | | 0.514 | | schematic |
| preamp_noise: input-referred estimate from .noise | 1.5 mV rms | 0.364 | 0.253 | 0.472 | schematic |
| msb_settle: MSB-subarray step to 3.5 mV | 1.5 ns | | 1.18 | | schematic (layout not drawn yet) |
| strobe_margin (project row) | at least 0 ns | 0.66 | -0.80 (unmet) | 1.05 | transistors |
| switch_tracking (project row): tau, worst input | 0.8 ns | (1.05) | 10.5 (unmet) | (0.52) | schematic |
| switch_pedestal (project row): largest magnitude | 5 mV | -0.35 | -0.24 | -0.49 | schematic |
| switch_leakage (project row), up to 1.35 V across | 200 nA | 0.035 | 0.003 | 3.8 | schematic |
| model rows (agreement, DNL, SNDR, reference energy, INL) | | | | | model not built yet |
| logic bench, reset test and flow rows | | | | | not built yet |

Figures in parentheses are printed at a corner where the row does not apply. The planted fault (two MSB-subarray plates swapped at the drivers) is caught by conversion_tt in the same run.

Rows not met yet, and the parts not built yet, are listed with their figures and reasons in signoff/pending, which CI prints.

## Ports

| port | direction | description |
|---|---|---|
| vin | in | analog input, 0 to 0.9 V |
| vref | in | 0.9 V reference |
| clk | in | 200 MHz bit clock |
| rst_n | in | asynchronous reset of the controller, low active; the first frame after release starts with sampling |
| trim[3:0] | in | comparator offset trim, offset binary; 1000 is the default |
| test | in | test mode |
| tcode[5:0] | in | trial code T, 1 to 63; the array is held at the pattern whose threshold is T LSB (0 acts as 32) |
| dout[5:0] | out | conversion result, updated at F6; in test mode the frame's six decisions, first strobe in bit 5 |
| dvalid | out | high for one cycle after each result |
| cmp_q | out | the decision registered at each falling edge, in both modes |
| vdda, vddd, vss | supply | analog and logic supplies (both at the corner's vdd), one ground |

In test mode the channel still resamples the input every seven-cycle frame. The trial pattern is applied at F0 and the latch is strobed at R1 to R6 only, so cmp_q repeats the last decision at F0 and the six decisions of a frame compare the same sample against a threshold of exactly T LSB.

## Use

A conversion at typical, printing the twelve codes of the stepped input (about two minutes):

```
make convert
```

The tests, which .ci/run calls: the controller and measurement tests, then the whole sign-off.

```
make test
```

The tools needed are ngspice 45 with XSPICE and its Icarus shim, Icarus Verilog 13, Tcl 8.6, Yosys and `signoff`, the sign-off command installed on the design machines. Only the last line of `signoff run`, SIGNOFF PASS, is signed off. While rows stay open it ends SIGNOFF OPEN.

The whole of `make test` took 1032 s (17 minutes) of wall time on 8 cores in the run above, most of it the 30 trim searches of about 33 short transients each.

## Documents

- doc/design_review.rst: the design review findings, with the test or run that covers each.
- doc/design_notes.md: design failures met so far, with cause and fix.
- doc/datasheet.md: figures and curves of the channel.

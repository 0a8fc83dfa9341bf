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

Every figure below is from the clean-clone run of `make test` on commit 900fc73 (8 cores), which runs `signoff run` on signoff/invar_split.toml and signoff/dac_core.toml side by side. The run of e34e785 before it, whose circuits and benches 900fc73 carries unchanged, gave identical figures. The run leaves its tables in build/signoff/invar_split/spec/table.md and build/signoff/dac_core/spec/table.md. dac_core (sampling switch, split array, bottom-plate drivers) is drawn, and every channel, switch, array, top-plate and model bench simulates its extracted netlist, with the comparator as schematic and the controller as co-simulated RTL whose delays come from its routed layout. The trim search runs on the schematic of dac_core, as offset_trimmed is judged. The model rows come from the real-number model with parameters that the model bench measures on the blocks at the same corner.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| conversion_tt: worst code error over twelve conversions | 1 LSB | 1 | | | transistors |
| conversion: the same at every corner | 1 LSB | 1 | 0 | 1 | transistors |
| power: vdda and vref while converting | 1.1 mW | 0.815 | (0.590) | (1.121) | transistors |
| offset_trimmed: worst of 10 mismatch samples | 3 mV | 1.55 | 1.45 | 1.35 | schematic, trim search in test mode |
| offset_untrimmed (stretch): worst of the same samples | none | 15.75 | 12.25 | 17.45 | schematic |
| decision: 2 mV after a full-scale decision of the opposite sign | 2.3 ns | | 0.382 | | schematic |
| preamp_noise: input-referred, poly resistors counted | 1.5 mV rms | 0.394 | 0.299 | 0.496 | schematic, .noise estimate |
| msb_settle: MSB-subarray step to 3.5 mV | 1.5 ns | | 1.297 | | extracted |
| model_agreement: worst model against transistor code, twelve conversions | 1 LSB | 0 | 1 | 0 | model and transistors |
| dnl: worst magnitude | 0.5 LSB | 0.111 | 0.085 | 0.087 | model |
| sndr: -1 dBFS at 14.26 MHz | at least 34 dB | 37.05 | 34.72 | 37.21 | model |
| reference_energy (stretch): split over conventional | 0.75 | 0.621 | 0.619 | 0.622 | model |
| inl (stretch): worst magnitude | 0.3 LSB | 0.159 | 0.178 | 0.153 | model |
| logic_bench: failed checks | 0 | 0 | | | logic |
| logic_reset: unknown outputs after reset | 0 | 0 | | | logic |
| flow_setup: slow and fast Liberty, 5 % derate | at least 0 ns | 0.024 | | | routed controller |
| flow_hold | at least 0 ns | 0.140 | | | routed controller |
| flow_violations: detailed-route DRC | 0 | 0 | | | routed controller |
| strobe_margin (project row) | at least 0 ns | 1.08 | 0.45 | 1.54 | transistors |
| latch_margin (project row) | at least 0 ns | 1.17 | 0.35 | 1.54 | transistors |
| top_plate_parasitic (project row) | 2.5 units | 2.01 | 1.75 | 2.30 | extracted dac_core, schematic preamplifier |
| switch_tracking (project row): tau, worst of five inputs | 0.8 ns | (0.33) | 1.11 (unmet) | (0.24) | extracted dac_core |
| switch_residue (project row) | 7 mV | 0.08 | 4.64 | 0.01 | extracted dac_core |
| switch_pedestal (project row): largest magnitude of five inputs | 5 mV | -2.26 | -2.10 | 2.93 | extracted dac_core |
| switch_forward_bias (project row) | 0.3 V | 0.170 | 0.163 | 0.159 | extracted dac_core |
| switch_leakage (project row), up to 1.35 V across | 200 nA | 0.13 | 0.004 | 13.7 | switch schematic |

Figures in parentheses are printed at a corner where the row does not apply, and the logic and flow rows are corner-free. The channel converts at trim code 1001, which the trim search picks on the nominal channel at all three corners. At tt the code-2 input reads 1, and at ff_hot the five lowest inputs read one low, because the non-switching capacitance makes the lower codes' thresholds high by up to about half an LSB once the trim has centred mid-scale. The model's own transistor conversion runs at the default trim 1000, and at ss_cold it reads codes 2 and 7 exactly where the model reads them one low. The dac_core configuration ends SIGNOFF PASS with zero DRC errors in KLayout and Magic, an LVS match and msb_settle 1.297 ns extracted at ss_cold, and the drawn core takes 26 297 um2. At tt the Walden figure of merit is 491 fJ a conversion step, from the analog power of 0.815 mW and the model's SNDR of 37.05 dB.

The trim bench prints the step and both ends of the range on the first sample of each corner. Offsets are input-referred in test mode at T = 32, so they carry the switch pedestal.

| corner | step, 0111 less 1000 | offset at 0000 | offset at 1111 | offset at 1000 |
|---|---|---|---|---|
| tt | 3.15 mV | 22.25 mV | -26.15 mV | -3.05 mV |
| ss_cold | 3.55 mV | 21.35 mV | -29.45 mV | -5.55 mV |
| ff_hot | 3.20 mV | 23.05 mV | -24.15 mV | -2.05 mV |

From code 1000 the trim reaches at least 21 mV either way, against untrimmed offsets from -6.2 to +17.5 mV over the 30 samples.

All four planted faults are caught in the run. Two crossed MSB-subarray controls at the core's ports fail conversion_tt. A unit of the main subarray's 4-unit capacitor drawn onto the 2-unit capacitor's plate moves the model's weights and fails dnl (1.03 to 1.05 LSB). A slip in the controller's trial mask fails logic_bench. A unit wired to its neighbour's bottom plate in the layout script fails LVS in the dac_core configuration.

switch_tracking is the one row not met. It is listed in signoff/pending with its best figure and three recorded attempts, together with a find in two read-only documents and the input disturbance at the closing edge (design review L1). The crossed corners were run outside CI with `make crossed`, and the design notes hold their table.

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

In test mode the channel still resamples the input every seven-cycle frame. The trial pattern is applied at F0 and the latch is strobed at R1 to R6 only, so cmp_q repeats the last decision at F0 and the six decisions of a frame compare the same sample against a threshold of exactly T LSB.

## Use

A conversion at typical on the extracted core, printing the twelve codes of the stepped input (about seven minutes):

```
make convert
```

The tests, which .ci/run calls: the controller, model and measurement tests, then the whole sign-off.

```
make test
```

The drawn core is built from its Magic script into build/ with `make layout`, and `make layout-plot` redraws its picture in doc/plots. `make ctrl-timing` runs the controller through the stock OpenROAD flow and rewrites the co-simulation's delays in sim/sar_ctrl_timing.spice, a generated file. `make plots` redraws the datasheet's curves from a finished sign-off run, and installs gnuplot when it is missing. `make sweep` runs the model at seven input frequencies from 1.03 to 85.69 MHz at tt, ss_cold and ff_hot with the parameters that the model bench left in that run, prints the SNDR and the frequency at which it has fallen 3 dB from its 1.03 MHz value, and draws doc/plots/sndr_frequency.png. `make sine-hf` converts 64 samples of a -1 dBFS sine at 70.98 MHz at ss_cold on transistors, runs the model on the same samples with the run's ss_cold parameters, and passes when the two error powers lie within 0.5 dB. It takes tens of minutes and stays outside CI. Each block's own bench at the five crossed corners runs outside CI with `make -j4 crossed` (about half an hour of one core a crossing).

The tools needed are ngspice 45 with XSPICE and its Icarus shim, Icarus Verilog 13, Tcl 8.6, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Magic, Netgen, KLayout and `signoff`, the sign-off command installed on the design machines. Only the last line of `signoff run`, SIGNOFF PASS, is signed off. While a row stays open it ends SIGNOFF OPEN.

The whole of `make test` took 1480 s (25 minutes) of wall time on 8 cores in the run above. The channel configuration's rows took 1124 s of it, most of that in the 30 trim searches of 24 to 46 short transients each and in the three model benches, each of which runs its own transistor conversion of the channel beside its block simulations. Its three planted faults took 329 s, led by the model fault, which reruns the model bench at every corner. The dac_core configuration ran beside it on one job in about 400 s. signoff shares its jobs out evenly among the faults, so `make test` gives it nine jobs, and the model fault's three corners run together. The same benches took 1922 s in the clean-clone run of e34e785 on the same machine, so the time moves with the machine's load and is close to the 30 minutes aimed at.

## Documents

- doc/design_review.rst: the design review findings, with the test or run that covers each.
- doc/design_notes.md: design failures met so far, with cause and fix.
- doc/datasheet.md: figures and curves of the channel, with the model's linearity and spectrum.
- doc/attempts: the three recorded attempts behind switch_tracking, which is listed as out of reach.

# invar-split

invar-split is one channel of a six-way time-interleaved 6-bit SAR ADC on SKY130, made for a pulse-based UWB receiver. It samples a 0 to 0.9 V single-ended input on the top plate of a split capacitor array and resolves six bits against the 0.9 V bench reference, one bit per cycle of a 200 MHz clock. A conversion takes seven cycles (28.6 MS/s) and one LSB is 14.06 mV. A production test mode holds the array at a trial code from pins and streams one comparator decision per clock, so a tester can set the 4-bit comparator offset trim.

```
            clk                                       trim[3:0]
             |                                           |
 vin --[ sample_switch ]--+-- top --------------[ preamp ]--[ strongarm ]-- dec
        bootstrapped gate |                        |  vref_cmp     |
             |  held      |                        |               |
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

The channel is made to sample the interleaved ADC's shared input up to its composite Nyquist frequency of 85.7 MHz. The switch's NMOS gate is bootstrapped from a capacitor charged to vdda while the switch is open, so its gate drive, its tracking time constant and its turn-off instant hardly move with the input. The switch closes only after every bottom plate is on vss, and it is held open in reset so that the capacitor charges before the first frame.

## Results

The figures below come from a clean-clone run of `.ci/run` on commit 4b93add (8 cores), which runs `signoff run` on signoff/invar_split.toml and signoff/dac_core.toml side by side. That run was stopped after about 50 minutes, in its planted faults. By then every row bench had finished except the three model benches, which had run past their 15-minute limit while the machine was loaded, so the model rows come from `signoff sim signoff/invar_split.toml model --corner C` on the same commit with a 30-minute limit, which signoff/invar_split.toml now gives. dac_core (sampling switch, split array, bottom-plate drivers) is drawn, and every channel, switch, array, top-plate and model bench simulates its extracted netlist, with the comparator as schematic and the controller as co-simulated RTL whose delays come from its routed layout. The trim search runs on the schematic of dac_core, as offset_trimmed is judged.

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

Figures in parentheses are printed at a corner where the row does not apply, and the logic and flow rows are corner-free. offset_trimmed holds with a trim code found by the test-mode search at the temperature and supply of use. A code found at 27 C and 1.8 V and held fails the 3 mV offset at -20 C and 1.62 V and at 85 C and 1.98 V (a transistor run of 10 mismatch samples of tt devices, outside the sign-off). The channel converts at trim code 1001, and every one of the twelve codes is exact at all three corners. In the model SNDR stays within 0.5 dB of its 1 MHz value up to 85.69 MHz at every corner (`make sweep` on the model runs above), where before the bootstrapped switch it fell from 36.8 to 24.9 dB at ss_cold. At tt the Walden figure of merit is 564 fJ a conversion step, from the analog power of 0.911 mW and the model's SNDR of 36.81 dB. The dac_core configuration ends SIGNOFF PASS with zero DRC errors in KLayout and Magic, an LVS match and msb_settle 1.312 ns extracted at ss_cold, and the drawn core takes 28 691 um2.

Three project rows of the new switch are not met, and signoff/pending lists each with its figures and cause, so `signoff run` on the channel should end SIGNOFF OPEN. No complete run of this head has been made to show it. aperture_spread meets 10 ps on the schematic (7 to 8 ps) but not on the extracted core at tt and ss_cold. hold_feedthrough is set by 6.3 fF of drawn coupling from vin to the top plate. device_stress misses by a few mV, because the bootstrap capacitor holds exactly vdda in hold and a few mV of coupling set the figure's sign. switch_tracking now holds at 0.5 ns at every corner, and its out-of-reach records are gone.

The trim bench prints the step and both ends of the range on the first sample of each corner. Offsets are input-referred in test mode at T = 32, so they carry the switch pedestal.

| corner | step, 0111 less 1000 | offset at 0000 | offset at 1111 | offset at 1000 |
|---|---|---|---|---|
| tt | 3.05 mV | 27.25 mV | -20.95 mV | 1.95 mV |
| ss_cold | 3.70 mV | 26.55 mV | -23.95 mV | -0.15 mV |
| ff_hot | 3.10 mV | 28.75 mV | -18.35 mV | 3.85 mV |

From code 1000 the trim reaches at least 18 mV either way, against untrimmed offsets from -16.0 to +10.5 mV over the 30 samples.

The planted faults were not all reached in the stopped run, so this release quotes no fault result from it. The dac_core configuration's layout fault (a unit wired to its neighbour's bottom plate) fails LVS, from the same clean-clone run.

The crossed corners were not rerun for the bootstrapped switch, and signoff/pending lists that rerun.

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

The wall time of `make test` on 8 cores is not known for this release. The clean-clone run of 4b93add was stopped after about 50 minutes, while it was still in the planted faults, so it is past the 35 minutes aimed at. The 30 trim searches alone took about 24 minutes of it, because each search simulates the schematic of dac_core, whose switch now has about twice as many devices (110) as before. The three model benches then ran for over 15 minutes each beside the other benches, each with its own transistor conversion of the channel, and timed out. The model bench now has 30 minutes. signoff shares its jobs out evenly among the faults, so `make test` gives it nine jobs, and the model fault's three corners run together.

## Documents

- doc/design_review.rst: the design review findings, with the test or run that covers each.
- doc/design_notes.md: design failures met so far, with cause and fix.
- doc/datasheet.md: figures and curves of the channel, with the model's linearity and spectrum.

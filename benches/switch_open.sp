Sampling switch schematic: open-switch leakage and top-plate capacitance

* The switch alone, from its own schematic, because the configurations list the drawn
* dac_core as the leaf and supply no sample_switch.
.include $ROOT/circuits/sample_switch.spice

vlow low 0 0

* OPEN SWITCHES FOR LEAKAGE
* Switches held open by the controller levels, each top plate forced to one end of its
* range (0.45 or 1.35 V) with the input at 0, 0.45 or 0.9 V. They have a supply of their
* own, so the displacement current of the ramped copy stays out of the reading.
vdda_lk vdda_lk_src 0 {vdd}
rdda_lk vdda_lk_src vdda_lk 0.5
vlk_in000 lk_in000 0 0
vlk_in045 lk_in045 0 0.45
vlk_in090 lk_in090 0 0.9
vlk000_lo lk000_lo 0 0.45
vlk000_hi lk000_hi 0 1.35
vlk045_lo lk045_lo 0 0.45
vlk045_hi lk045_hi 0 1.35
vlk090_lo lk090_lo 0 0.45
vlk090_hi lk090_hi 0 1.35
xlk000_lo lk_in000 lk000_lo low low low low lkheld000_lo vdda_lk 0 sample_switch
xlk000_hi lk_in000 lk000_hi low low low low lkheld000_hi vdda_lk 0 sample_switch
xlk045_lo lk_in045 lk045_lo low low low low lkheld045_lo vdda_lk 0 sample_switch
xlk045_hi lk_in045 lk045_hi low low low low lkheld045_hi vdda_lk 0 sample_switch
xlk090_lo lk_in090 lk090_lo low low low low lkheld090_lo vdda_lk 0 sample_switch
xlk090_hi lk_in090 lk090_hi low low low low lkheld090_hi vdda_lk 0 sample_switch

* OPEN-SWITCH CAPACITANCE
* An open switch in its hold state, input at 0.45 V, with its top plate ramped at
* 20 mV/ns from 0.3 to 1.5 V. The current over the slope is the capacitance that the
* switch puts on the top plate.
vdda_cap vdda_cap_src 0 {vdd}
rdda_cap vdda_cap_src vdda_cap 0.5
vcap_in cap_in 0 0.45
vcap_top cap_top 0 pwl(0 0.3 10n 0.3 70n 1.5)
xcap cap_in cap_top low low low low cap_held vdda_cap 0 sample_switch

.tran 50p 72n 0 200p
.save i(vlk000_lo) i(vlk000_hi) i(vlk045_lo) i(vlk045_hi) i(vlk090_lo) i(vlk090_hi) i(vcap_top) v(cap_top)

* LEAKAGE
.meas tran i000_lo avg i(vlk000_lo) from=40n to=50n
.meas tran i000_hi avg i(vlk000_hi) from=40n to=50n
.meas tran i045_lo avg i(vlk045_lo) from=40n to=50n
.meas tran i045_hi avg i(vlk045_hi) from=40n to=50n
.meas tran i090_lo avg i(vlk090_lo) from=40n to=50n
.meas tran i090_hi avg i(vlk090_hi) from=40n to=50n
.meas tran leak_na_in000 param='max(abs(i000_lo), abs(i000_hi)) * 1e9'
.meas tran leak_na_in045 param='max(abs(i045_lo), abs(i045_hi)) * 1e9'
.meas tran leak_na_in090 param='max(abs(i090_lo), abs(i090_hi)) * 1e9'
.meas tran leak_na param='max(max(leak_na_in000, leak_na_in045), leak_na_in090)'

* OPEN-SWITCH CAPACITANCE
* The ramp draws C times 2e7 V/s, so 1 uA is 50 fF.
.meas tran i_cap045 find i(vcap_top) when v(cap_top)=0.45 rise=1
.meas tran i_cap090 find i(vcap_top) when v(cap_top)=0.9 rise=1
.meas tran i_cap135 find i(vcap_top) when v(cap_top)=1.35 rise=1
.meas tran ctop_ff_top045 param='-i_cap045 / 2e7 * 1e15'
.meas tran ctop_ff_top090 param='-i_cap090 / 2e7 * 1e15'
.meas tran ctop_ff_top135 param='-i_cap135 / 2e7 * 1e15'
.meas tran ctop_ff param='max(max(ctop_ff_top045, ctop_ff_top090), ctop_ff_top135)'

.end

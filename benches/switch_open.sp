Sampling switch: open-switch leakage, top-plate capacitance and hold feedthrough

* Leakage and capacitance use the switch alone, from its own schematic, because the
* configurations list the drawn dac_core as the leaf and supply no sample_switch. The
* feedthrough uses dac_core as the configuration gives it.
.include $ROOT/circuits/sample_switch.spice
.include $ROOT/circuits/dac_core.spice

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

* HOLD FEEDTHROUGH
* Two cores sample one end of the range after a hold (closing on F at 5.025 ns, opening on
* F0 at 15.025 ns) and keep every plate on vss. 2 ns after F0 the input steps across the
* whole range, up on one core and down on the other, while the switch is open. The top
* plate's move per volt of input is the feedthrough.
.param tdel = '(vdd < 1.7) ? 1.0n : ((vdd < 1.9) ? 0.45n : 0.3n)'
.param tedge = 0.15n
vclk clk_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk clk_src clk 50
vsamp samp_src 0 pwl(0 0 {5.025n+tdel} 0 {5.025n+tdel+tedge} {vdd} {15.025n+tdel} {vdd} {15.025n+tdel+tedge} 0)
rsamp samp_src samp 500
varm_open arm_open_src 0 pwl(0 0 {12.525n+tdel} 0 {12.525n+tdel+tedge} {vdd} {17.525n+tdel} {vdd} {17.525n+tdel+tedge} 0)
rarm_open arm_open_src arm_open 500
varm_close arm_close_src 0 pwl(0 0 {2.525n+tdel} 0 {2.525n+tdel+tedge} {vdd} {7.525n+tdel} {vdd} {7.525n+tdel+tedge} 0)
rarm_close arm_close_src arm_close 500
vtrim_high trim_high 0 {vdd}
vdda_ft vdda_ft_src 0 {vdd}
rdda_ft vdda_ft_src vdda_ft 0.5

vft_up ft_up_src 0 pwl(0 0 17n 0 18n 0.9)
rft_up ft_up_src ft_up 50
vref_up ref_up_src 0 {vref}
rref_up ref_up_src ref_up_pad 10
lref_up ref_up_pad ref_up 1n
xdac_up ft_up top_up clk samp arm_open arm_close held_up low low low low low low low low low low low
+ ref_up vdda_ft 0 dac_core
xpre_up top_up ref_up outp_up outm_up trim_high low low low vdda_ft 0 preamp ; next stage at trim 1000

vft_down ft_down_src 0 pwl(0 0.9 17n 0.9 18n 0)
rft_down ft_down_src ft_down 50
vref_down ref_down_src 0 {vref}
rref_down ref_down_src ref_down_pad 10
lref_down ref_down_pad ref_down 1n
xdac_down ft_down top_down clk samp arm_open arm_close held_down low low low low low low low low low low low
+ ref_down vdda_ft 0 dac_core
xpre_down top_down ref_down outp_down outm_down trim_high low low low vdda_ft 0 preamp ; next stage at trim 1000

.tran 50p 72n 0 200p
.save v(top_up) v(top_down) v(ft_up) v(ft_down) i(vlk000_lo) i(vlk000_hi) i(vlk045_lo) i(vlk045_hi) i(vlk090_lo) i(vlk090_hi) i(vcap_top) v(cap_top)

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

* HOLD FEEDTHROUGH
.meas tran top_up_before find v(top_up) at=16.9n
.meas tran top_up_after find v(top_up) at=21n
.meas tran top_down_before find v(top_down) at=16.9n
.meas tran top_down_after find v(top_down) at=21n
.meas tran feedthrough_up param='(top_up_after - top_up_before) / 0.9 * 1e3'
.meas tran feedthrough_down param='(top_down_after - top_down_before) / -0.9 * 1e3'
.meas tran feedthrough_mv_per_v param='max(abs(feedthrough_up), abs(feedthrough_down))'

.end

Sampling switch in the drawn core: tracking, pedestal, sampling instant and opening against input

.include $ROOT/circuits/dac_core.spice

* Controller delay after a clock edge, chosen by the corner's supply
.param tdel = '(vdd < 1.7) ? 1.0n : ((vdd < 1.9) ? 0.45n : 0.3n)'
.param tedge = 0.15n

* Threshold of the switch NMOS in its own well, for the body-return figure
.param vt = 0.45

* Ramp slope for the sampling instant, about half the steepest slope of a -1 dBFS sine at
* 85.7 MHz, and the instant after F0 at which each ramp passes its level
.param slope = 0.1e9
.param t_level = 0.5n

* CLOCK
* Rising edges at 2.525 + 5k ns, falling edges at 5.025 + 5k ns
vclk clk_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk clk_src clk 50

* PREAMPLIFIER TRIM AT 1000 AND LOW LEVEL
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
vlow low 0 0

* CONTROLLER LEVELS
* As after reset: open while cboot charges, closed on F at 5.025 ns, tracking for three
* periods and open on F0 at 20.025 ns. 500 ohm stands for a register output. Every bottom
* plate stays on vss.
.param f0 = 20.025n
vsamp samp_src 0 pwl(0 0 {5.025n+tdel} 0 {5.025n+tdel+tedge} {vdd} {f0+tdel} {vdd} {f0+tdel+tedge} 0)
rsamp samp_src samp 500
varm_open arm_open_src 0 pwl(0 0 {f0-2.5n+tdel} 0 {f0-2.5n+tdel+tedge} {vdd} {f0+2.5n+tdel} {vdd} {f0+2.5n+tdel+tedge} 0)
rarm_open arm_open_src arm_open 500
varm_close arm_close_src 0 pwl(0 0 {2.525n+tdel} 0 {2.525n+tdel+tedge} {vdd} {7.525n+tdel} {vdd} {7.525n+tdel+tedge} 0)
rarm_close arm_close_src arm_close 500
rcm4 low cm4 500
rcm3 low cm3 500
rcm2 low cm2 500
rcm1 low cm1 500
rcm0 low cm0 500
rcmt low cmt 500
rcn4 low cn4 500
rcn3 low cn3 500
rcn2 low cn2 500
rcn1 low cn1 500
rcn0 low cn0 500

* TRACKING COPIES
* The input steps by 50 mV onto its final value at 12 ns, once cboot has lifted the gate,
* from above for 0 V and from below otherwise.
vin000 in000_src 0 pwl(0 0.05 11n 0.05 12n 0)
rin000 in000_src in000 50
vref000 ref000_src 0 {vref}
rref000 ref000_src ref000_pad 10
lref000 ref000_pad ref000 1n
xdac000 in000 top000 clk samp arm_open arm_close held000 cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0
+ ref000 vdda 0 dac_core
xpre000 top000 ref000 outp000 outm000 trim_high trim_low trim_low trim_low vdda 0 preamp ; next stage at trim 1000

vin022 in022_src 0 pwl(0 0.175 11n 0.175 12n 0.225)
rin022 in022_src in022 50
vref022 ref022_src 0 {vref}
rref022 ref022_src ref022_pad 10
lref022 ref022_pad ref022 1n
xdac022 in022 top022 clk samp arm_open arm_close held022 cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0
+ ref022 vdda 0 dac_core
xpre022 top022 ref022 outp022 outm022 trim_high trim_low trim_low trim_low vdda 0 preamp ; next stage at trim 1000

vin045 in045_src 0 pwl(0 0.4 11n 0.4 12n 0.45)
rin045 in045_src in045 50
vref045 ref045_src 0 {vref}
rref045 ref045_src ref045_pad 10
lref045 ref045_pad ref045 1n
xdac045 in045 top045 clk samp arm_open arm_close held045 cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0
+ ref045 vdda 0 dac_core
xpre045 top045 ref045 outp045 outm045 trim_high trim_low trim_low trim_low vdda 0 preamp ; next stage at trim 1000

vin068 in068_src 0 pwl(0 0.625 11n 0.625 12n 0.675)
rin068 in068_src in068 50
vref068 ref068_src 0 {vref}
rref068 ref068_src ref068_pad 10
lref068 ref068_pad ref068 1n
xdac068 in068 top068 clk samp arm_open arm_close held068 cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0
+ ref068 vdda 0 dac_core
xpre068 top068 ref068 outp068 outm068 trim_high trim_low trim_low trim_low vdda 0 preamp ; next stage at trim 1000

vin090 in090_src 0 pwl(0 0.85 11n 0.85 12n 0.9)
rin090 in090_src in090 50
vref090 ref090_src 0 {vref}
rref090 ref090_src ref090_pad 10
lref090 ref090_pad ref090 1n
xdac090 in090 top090 clk samp arm_open arm_close held090 cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0
+ ref090 vdda 0 dac_core
xpre090 top090 ref090 outp090 outm090 trim_high trim_low trim_low trim_low vdda 0 preamp ; next stage at trim 1000

* RAMP COPIES
* Each input falls through its level t_level after F0, from F0 - 1.5 ns to F0 + 1 ns, so
* that the lowest goes no further than 50 mV below vss.
.param ramp000_start = {0 + slope*(1.5n + t_level)}
.param ramp000_end = {0 - slope*(1n - t_level)}
vramp000 ramp000_src 0 pwl(0 {ramp000_start} {f0-1.5n} {ramp000_start} {f0+1n} {ramp000_end})
rramp000 ramp000_src ramp000 50
vrref000 rref000_src 0 {vref}
rrref000 rref000_src rref000_pad 10
lrref000 rref000_pad rref000 1n
xrdac000 ramp000 rtop000 clk samp arm_open arm_close rheld000 cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0
+ rref000 vdda 0 dac_core
xrpre000 rtop000 rref000 routp000 routm000 trim_high trim_low trim_low trim_low vdda 0 preamp ; next stage at trim 1000

.param ramp022_start = {0.225 + slope*(1.5n + t_level)}
.param ramp022_end = {0.225 - slope*(1n - t_level)}
vramp022 ramp022_src 0 pwl(0 {ramp022_start} {f0-1.5n} {ramp022_start} {f0+1n} {ramp022_end})
rramp022 ramp022_src ramp022 50
vrref022 rref022_src 0 {vref}
rrref022 rref022_src rref022_pad 10
lrref022 rref022_pad rref022 1n
xrdac022 ramp022 rtop022 clk samp arm_open arm_close rheld022 cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0
+ rref022 vdda 0 dac_core
xrpre022 rtop022 rref022 routp022 routm022 trim_high trim_low trim_low trim_low vdda 0 preamp ; next stage at trim 1000

.param ramp045_start = {0.45 + slope*(1.5n + t_level)}
.param ramp045_end = {0.45 - slope*(1n - t_level)}
vramp045 ramp045_src 0 pwl(0 {ramp045_start} {f0-1.5n} {ramp045_start} {f0+1n} {ramp045_end})
rramp045 ramp045_src ramp045 50
vrref045 rref045_src 0 {vref}
rrref045 rref045_src rref045_pad 10
lrref045 rref045_pad rref045 1n
xrdac045 ramp045 rtop045 clk samp arm_open arm_close rheld045 cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0
+ rref045 vdda 0 dac_core
xrpre045 rtop045 rref045 routp045 routm045 trim_high trim_low trim_low trim_low vdda 0 preamp ; next stage at trim 1000

.param ramp068_start = {0.675 + slope*(1.5n + t_level)}
.param ramp068_end = {0.675 - slope*(1n - t_level)}
vramp068 ramp068_src 0 pwl(0 {ramp068_start} {f0-1.5n} {ramp068_start} {f0+1n} {ramp068_end})
rramp068 ramp068_src ramp068 50
vrref068 rref068_src 0 {vref}
rrref068 rref068_src rref068_pad 10
lrref068 rref068_pad rref068 1n
xrdac068 ramp068 rtop068 clk samp arm_open arm_close rheld068 cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0
+ rref068 vdda 0 dac_core
xrpre068 rtop068 rref068 routp068 routm068 trim_high trim_low trim_low trim_low vdda 0 preamp ; next stage at trim 1000

.param ramp090_start = {0.9 + slope*(1.5n + t_level)}
.param ramp090_end = {0.9 - slope*(1n - t_level)}
vramp090 ramp090_src 0 pwl(0 {ramp090_start} {f0-1.5n} {ramp090_start} {f0+1n} {ramp090_end})
rramp090 ramp090_src ramp090 50
vrref090 rref090_src 0 {vref}
rrref090 rref090_src rref090_pad 10
lrref090 rref090_pad rref090 1n
xrdac090 ramp090 rtop090 clk samp arm_open arm_close rheld090 cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0
+ rref090 vdda 0 dac_core
xrpre090 rtop090 rref090 routp090 routm090 trim_high trim_low trim_low trim_low vdda 0 preamp ; next stage at trim 1000

vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5

.tran 5p 24n 0 20p
* Internal nodes carry the flat names of the extracted core (xswitch_boost).
.save v(clk) v(held045)
.save v(top000) v(in000) v(rtop000) v(xdac000.xswitch_boost) v(xdac000.xswitch_body_n) v(xdac000.xswitch_rail)
.save v(top022) v(in022) v(rtop022) v(xdac022.xswitch_boost) v(xdac022.xswitch_body_n) v(xdac022.xswitch_rail)
.save v(top045) v(in045) v(rtop045) v(xdac045.xswitch_boost) v(xdac045.xswitch_body_n) v(xdac045.xswitch_rail)
.save v(top068) v(in068) v(rtop068) v(xdac068.xswitch_boost) v(xdac068.xswitch_body_n) v(xdac068.xswitch_rail)
.save v(top090) v(in090) v(rtop090) v(xdac090.xswitch_boost) v(xdac090.xswitch_body_n) v(xdac090.xswitch_rail)

* TRACKING TIME CONSTANT
* After the 50 mV input step the error decays as exp(-t/tau), so tau is the time between
* the crossings at 20% and 5% of the step divided by ln 4. Both crossings lie after the
* 1 ns input edge at every corner.
.meas tran t20_in000 when v(top000)=0.01 cross=1 td=11n
.meas tran t05_in000 when v(top000)=0.0025 cross=1 td=11n
.meas tran tau_ns_in000 param='(t05_in000 - t20_in000) / log(4) * 1e9'
.meas tran t20_in022 when v(top022)=0.215 cross=1 td=11n
.meas tran t05_in022 when v(top022)=0.2225 cross=1 td=11n
.meas tran tau_ns_in022 param='(t05_in022 - t20_in022) / log(4) * 1e9'
.meas tran t20_in045 when v(top045)=0.44 cross=1 td=11n
.meas tran t05_in045 when v(top045)=0.4475 cross=1 td=11n
.meas tran tau_ns_in045 param='(t05_in045 - t20_in045) / log(4) * 1e9'
.meas tran t20_in068 when v(top068)=0.665 cross=1 td=11n
.meas tran t05_in068 when v(top068)=0.6725 cross=1 td=11n
.meas tran tau_ns_in068 param='(t05_in068 - t20_in068) / log(4) * 1e9'
.meas tran t20_in090 when v(top090)=0.89 cross=1 td=11n
.meas tran t05_in090 when v(top090)=0.8975 cross=1 td=11n
.meas tran tau_ns_in090 param='(t05_in090 - t20_in090) / log(4) * 1e9'
.meas tran tau_ns param='max(max(max(tau_ns_in000, tau_ns_in022), max(tau_ns_in045, tau_ns_in068)), tau_ns_in090)'
.meas tran tau_least param='min(min(min(tau_ns_in000, tau_ns_in022), min(tau_ns_in045, tau_ns_in068)), tau_ns_in090)'
.meas tran tau_spread_ns param='tau_ns - tau_least'

* PEDESTAL
* Top plate 2 ns after F0 against its value 0.1 ns before, signed
.meas tran t_f0 when v(clk)='vdd/2' fall=1 td=19n
.meas tran before_in000 find v(top000) at=19.925n
.meas tran after_in000 find v(top000) at=22.025n
.meas tran pedestal_mv_in000 param='(after_in000 - before_in000) * 1e3'
.meas tran before_in022 find v(top022) at=19.925n
.meas tran after_in022 find v(top022) at=22.025n
.meas tran pedestal_mv_in022 param='(after_in022 - before_in022) * 1e3'
.meas tran before_in045 find v(top045) at=19.925n
.meas tran after_in045 find v(top045) at=22.025n
.meas tran pedestal_mv_in045 param='(after_in045 - before_in045) * 1e3'
.meas tran before_in068 find v(top068) at=19.925n
.meas tran after_in068 find v(top068) at=22.025n
.meas tran pedestal_mv_in068 param='(after_in068 - before_in068) * 1e3'
.meas tran before_in090 find v(top090) at=19.925n
.meas tran after_in090 find v(top090) at=22.025n
.meas tran pedestal_mv_in090 param='(after_in090 - before_in090) * 1e3'
* Signed value of the largest magnitude
.meas tran pedestal_high param='max(max(max(pedestal_mv_in000, pedestal_mv_in022), max(pedestal_mv_in045, pedestal_mv_in068)), pedestal_mv_in090)'
.meas tran pedestal_low param='min(min(min(pedestal_mv_in000, pedestal_mv_in022), min(pedestal_mv_in045, pedestal_mv_in068)), pedestal_mv_in090)'
.meas tran pedestal_mv param='(pedestal_high + pedestal_low >= 0) ? pedestal_high : pedestal_low'

* SAMPLING INSTANT
* The held value of a ramp, less the pedestal of the constant copy at the same level, is
* the ramp's value at the effective sampling instant. The instant is counted from the F0
* clock edge, with the ramp's own crossing of its level at F0 + t_level.
.meas tran held_in000 find v(rtop000) at=22.025n
.meas tran aperture_ps_in000 param='((held_in000 - (after_in000 - before_in000) - 0) / (-slope) + 20.025n + t_level - t_f0) * 1e12'
.meas tran held_in022 find v(rtop022) at=22.025n
.meas tran aperture_ps_in022 param='((held_in022 - (after_in022 - before_in022) - 0.225) / (-slope) + 20.025n + t_level - t_f0) * 1e12'
.meas tran held_in045 find v(rtop045) at=22.025n
.meas tran aperture_ps_in045 param='((held_in045 - (after_in045 - before_in045) - 0.45) / (-slope) + 20.025n + t_level - t_f0) * 1e12'
.meas tran held_in068 find v(rtop068) at=22.025n
.meas tran aperture_ps_in068 param='((held_in068 - (after_in068 - before_in068) - 0.675) / (-slope) + 20.025n + t_level - t_f0) * 1e12'
.meas tran held_in090 find v(rtop090) at=22.025n
.meas tran aperture_ps_in090 param='((held_in090 - (after_in090 - before_in090) - 0.9) / (-slope) + 20.025n + t_level - t_f0) * 1e12'
.meas tran aperture_late param='max(max(max(aperture_ps_in000, aperture_ps_in022), max(aperture_ps_in045, aperture_ps_in068)), aperture_ps_in090)'
.meas tran aperture_early param='min(min(min(aperture_ps_in000, aperture_ps_in022), min(aperture_ps_in045, aperture_ps_in068)), aperture_ps_in090)'
.meas tran aperture_spread_ps param='aperture_late - aperture_early'

* BODY RETURN
* From the boosted gate falling through vin + vt to the rail device's gate crossing vdd/2,
* which starts body_n on its way to vss. Until then body_n is held on vin by its join
* device, and only coupling moves it.
.meas tran t_off_in000 when par('v(xdac000.xswitch_boost) - v(in000)')=vt fall=1 td=19n
.meas tran t_body_in000 when v(xdac000.xswitch_rail)='vdd/2' rise=1 td=19n
.meas tran body_return_ns_in000 param='(t_body_in000 - t_off_in000) * 1e9'
.meas tran t_off_in022 when par('v(xdac022.xswitch_boost) - v(in022)')=vt fall=1 td=19n
.meas tran t_body_in022 when v(xdac022.xswitch_rail)='vdd/2' rise=1 td=19n
.meas tran body_return_ns_in022 param='(t_body_in022 - t_off_in022) * 1e9'
.meas tran t_off_in045 when par('v(xdac045.xswitch_boost) - v(in045)')=vt fall=1 td=19n
.meas tran t_body_in045 when v(xdac045.xswitch_rail)='vdd/2' rise=1 td=19n
.meas tran body_return_ns_in045 param='(t_body_in045 - t_off_in045) * 1e9'
.meas tran t_off_in068 when par('v(xdac068.xswitch_boost) - v(in068)')=vt fall=1 td=19n
.meas tran t_body_in068 when v(xdac068.xswitch_rail)='vdd/2' rise=1 td=19n
.meas tran body_return_ns_in068 param='(t_body_in068 - t_off_in068) * 1e9'
.meas tran t_off_in090 when par('v(xdac090.xswitch_boost) - v(in090)')=vt fall=1 td=19n
.meas tran t_body_in090 when v(xdac090.xswitch_rail)='vdd/2' rise=1 td=19n
.meas tran body_return_ns_in090 param='(t_body_in090 - t_off_in090) * 1e9'
.meas tran body_return_ns param='min(min(min(body_return_ns_in000, body_return_ns_in022), min(body_return_ns_in045, body_return_ns_in068)), body_return_ns_in090)'

* OPENING AND HELD
* Measured on the 0.45 V copy from F0: the boosted gate through vin + vt, and held
.meas tran t_held when v(held045)='vdd/2' rise=1 td=19n
.meas tran open_ns param='(t_off_in045 - t_f0) * 1e9'
.meas tran held_ns param='(t_held - t_f0) * 1e9'

.end

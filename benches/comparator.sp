comparator decision after a full-scale decision of the opposite sign

.include $ROOT/circuits/comparator.spice

* The array that loads the top plate comes from its own schematic, because the
* configurations list the drawn dac_core as the leaf and supply no split_array.
.include $ROOT/circuits/split_array.spice

* CORNER TIMING
* Controller delay after a falling edge, chosen by the corner supply. The bottom
* plates move a pre-driver and driver delay later.
.param tctl = {vdd < 1.7 ? 1n : (vdd > 1.9 ? 0.3n : 0.45n)}
.param tdac = {tctl + 0.4n}
.param half = {vdd/2}

* SUPPLIES AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdda 0.5
vrefsrc ref_src 0 {vref}
rrefsrc ref_src ref_pad 10
lref ref_pad vref 1n

* CLOCK AND STROBE ENABLE
* Rising edges R0, R1 and R2 at 5, 10 and 15 ns, falling edges F0 and F1 at 7.5 and 12.5 ns
vclock clk_src 0 pulse(0 {vdd} 4.975n 50p 50p 2.45n 5n)
rclock clk_src clk 50
vsen sen_src 0 pwl(0 0 {7.5n+tctl} 0 {7.65n+tctl} {vdd})
rsen sen_src sen 500

* TRIM AT 1000
vtrim_high trim_high 0 {vdd}
rtrim3 trim_high trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* BOTTOM-PLATE SOURCES
* Each plate is fed over a resistor scaled to its weight, about 60 ps for every plate.
* The MSB subarray moves the top plate by 0.45 V at F0 + tdac and back at F1 + tdac.
vplate_up plate_up 0 pwl(0 {vref} {7.5n+tdac} {vref} {7.7n+tdac} 0 {12.5n+tdac} 0 {12.7n+tdac} {vref})
vplate_dn plate_dn 0 pwl(0 0 {7.5n+tdac} 0 {7.7n+tdac} {vref} {12.5n+tdac} {vref} {12.7n+tdac} 0)

* RISING CASE
* top starts at vref + 2 mV, falls to 0.45 V for the first decision and returns
xarray_up top_up bm4_up bm3_up bm2_up bm1_up bm0_up bmt_up bn4_up bn3_up bn2_up bn1_up bn0_up 0 split_array
rm4_up plate_up bm4_up 100
rm3_up plate_up bm3_up 200
rm2_up plate_up bm2_up 400
rm1_up plate_up bm1_up 800
rm0_up plate_up bm0_up 1.6k
rmt_up plate_up bmt_up 1.6k
rn4_up 0 bn4_up 100
rn3_up 0 bn3_up 200
rn2_up 0 bn2_up 400
rn1_up 0 bn1_up 800
rn0_up 0 bn0_up 1.6k
xcomp_up top_up vref clk sen trim3 trim2 trim1 trim0 dec_up vdda 0 comparator

* FALLING CASE
* top starts at vref - 2 mV, rises to 1.35 V for the first decision and returns
xarray_dn top_dn bm4_dn bm3_dn bm2_dn bm1_dn bm0_dn bmt_dn bn4_dn bn3_dn bn2_dn bn1_dn bn0_dn 0 split_array
rm4_dn plate_dn bm4_dn 100
rm3_dn plate_dn bm3_dn 200
rm2_dn plate_dn bm2_dn 400
rm1_dn plate_dn bm1_dn 800
rm0_dn plate_dn bm0_dn 1.6k
rmt_dn plate_dn bmt_dn 1.6k
rn4_dn 0 bn4_dn 100
rn3_dn 0 bn3_dn 200
rn2_dn 0 bn2_dn 400
rn1_dn 0 bn1_dn 800
rn0_dn 0 bn0_dn 1.6k
xcomp_dn top_dn vref clk sen trim3 trim2 trim1 trim0 dec_dn vdda 0 comparator

* TOP-PLATE START
* A minimum transmission gate of kit devices holds each top plate at its start value
* through the operating point and opens at 1 ns. Its charge moves 2.2 pF by well
* under 0.1 mV, and overdrive_mv reports what is left at the strobe.
vstart_up start_up 0 {vref + 2m}
vstart_dn start_dn 0 {vref - 2m}
vgate gate_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rgate gate_src gate 100
vgate_n gate_n_src 0 pwl(0 0 1n 0 1.1n {vdd})
rgate_n gate_n_src gate_n 100
xsn_up top_up gate start_up 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp_up top_up gate_n start_up vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn_dn top_dn gate start_dn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp_dn top_dn gate_n start_dn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* THRESHOLD REPLICA
* At code 1000 the threshold sits half a trim step from vref, which is more than
* 2 mV at some corners. A preamplifier on its own supply, with its top input on a
* DC source, finds that threshold, and both start values are set 2 mV either side.
vthreshold_supply threshold_supply 0 {vdd}
vprobe probe 0 {vref}
xthreshold probe vref outp_threshold outm_threshold trim_high 0 0 0 threshold_supply 0 preamp
.csparam vref_value = {vref}
.csparam half_value = {half}

* MEASUREMENTS
* The measured strobe is the second, after R2.
.control
let low = vref_value - 0.02
let high = vref_value + 0.02
dc vprobe $&low $&high 1m
meas dc threshold when v(outp_threshold)=v(outm_threshold)
set threshold_volts = "$&threshold"
set vref_volts = "$&vref_value"
let start_high = threshold + 2m
let start_low = threshold - 2m
alter vstart_up dc = $&start_high
alter vstart_dn dc = $&start_low
tran 5p 21n
let half = half_value
meas tran clk_edge when v(clk)=$&half rise=3
meas tran strobe_up when v(xcomp_up.xlatch.strobe)=$&half rise=2
meas tran strobe_dn when v(xcomp_dn.xlatch.strobe)=$&half rise=2
meas tran first_up find v(dec_up) at=$&strobe_up
meas tran first_dn find v(dec_dn) at=$&strobe_dn
meas tran dec_rise when v(dec_up)=$&half rise=1 td=$&strobe_up
meas tran dec_fall when v(dec_dn)=$&half fall=1 td=$&strobe_dn
meas tran top_up find v(top_up) at=$&strobe_up
meas tran top_dn find v(top_dn) at=$&strobe_dn
let kick_up_wave = abs(v(xcomp_up.xpreamp.vref_cmp) - v(vref))
let kick_dn_wave = abs(v(xcomp_dn.xpreamp.vref_cmp) - v(vref))
meas tran kick_up max kick_up_wave from=2n to=21n
meas tran kick_dn max kick_dn_wave from=2n to=21n
let decision_rise_ns = (dec_rise - strobe_up)*1e9
let decision_fall_ns = (dec_fall - strobe_dn)*1e9
let decision_ns = max(decision_rise_ns, decision_fall_ns)
let t_sd_ns = (strobe_up - clk_edge)*1e9
let threshold_mv = ($threshold_volts - $vref_volts)*1e3
let overdrive_mv = min(top_up - $threshold_volts, $threshold_volts - top_dn)*1e3
let kickback_mv = max(kick_up, kick_dn)*1e3
print decision_rise_ns decision_fall_ns decision_ns t_sd_ns threshold_mv overdrive_mv kickback_mv
.endc

.end

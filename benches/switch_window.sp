Sampling switch in the drawn core: full-range steps through the controller's window

.include $ROOT/circuits/dac_core.spice

* Controller delay after a clock edge, chosen by the corner's supply
.param tdel = '(vdd < 1.7) ? 1.0n : ((vdd < 1.9) ? 0.45n : 0.3n)'
.param tedge = 0.15n

* CLOCK
* Rising edges at 2.525 + 5k ns, falling edges at 5.025 + 5k ns
vclk clk_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk clk_src clk 50

* PREAMPLIFIER TRIM AT 1000 AND LOW LEVEL
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
vlow low 0 0

* FULL-RANGE COPIES
* Two conversions in a row with the controller's window, after a hold as the controller
* gives it on leaving reset: the switch is open while cboot charges, closes on F at
* 5.025 ns, and frame A samples one end of the range and converts it (F0A at 10.025 ns).
* The input then steps to the other end while the switch is open, and frame B samples it
* between F6 (40.025 ns) and F0B (45.025 ns) and starts its own conversion with the MSB
* step. Every plate is on vss from the closing edge, so the top plate starts frame B at
* the previous input.
.param f6a = 5.025n
.param f0a = 10.025n
.param f6 = 40.025n
.param f0b = 45.025n
vsamp_frame samp_frame_src 0 pwl(0 0 {f6a+tdel} 0 {f6a+tdel+tedge} {vdd} {f0a+tdel} {vdd} {f0a+tdel+tedge} 0
+ {f6+tdel} 0 {f6+tdel+tedge} {vdd} {f0b+tdel} {vdd} {f0b+tdel+tedge} 0)
rsamp_frame samp_frame_src samp_frame 500
varm_open_frame arm_open_frame_src 0 pwl(0 0 {f0a-2.5n+tdel} 0 {f0a-2.5n+tdel+tedge} {vdd} {f0a+2.5n+tdel} {vdd}
+ {f0a+2.5n+tdel+tedge} 0 {f0b-2.5n+tdel} 0 {f0b-2.5n+tdel+tedge} {vdd} {f0b+2.5n+tdel} {vdd} {f0b+2.5n+tdel+tedge} 0)
rarm_open_frame arm_open_frame_src arm_open_frame 500
varm_close_frame arm_close_frame_src 0 pwl(0 0 {f6a-2.5n+tdel} 0 {f6a-2.5n+tdel+tedge} {vdd} {f0a-2.5n+tdel} {vdd}
+ {f0a-2.5n+tdel+tedge} 0 {f6-2.5n+tdel} 0 {f6-2.5n+tdel+tedge} {vdd} {f0b-2.5n+tdel} {vdd} {f0b-2.5n+tdel+tedge} 0)
rarm_close_frame arm_close_frame_src arm_close_frame 500
vcmt_frame cmt_frame_src 0 pwl(0 0 {f0a+tdel} 0 {f0a+tdel+tedge} {vdd} {f6+tdel} {vdd} {f6+tdel+tedge} 0
+ {f0b+tdel} 0 {f0b+tdel+tedge} {vdd})
rcmt_frame cmt_frame_src cmt_frame 500

* Up: frame A decides all zeros, frame B all ones
vup_cm4 up_cm4_src 0 pwl(0 0 {f0a+tdel} 0 {f0a+tdel+tedge} {vdd} {f6+tdel} {vdd} {f6+tdel+tedge} 0 {f0b+tdel} 0 {f0b+tdel+tedge} {vdd} {f0b+5n+tdel} {vdd} {f0b+5n+tdel+tedge} 0)
rup_cm4 up_cm4_src up_cm4 500
vup_cn4 up_cn4_src 0 pwl(0 0 {f0a+5n+tdel} 0 {f0a+5n+tdel+tedge} {vdd} {f6+tdel} {vdd} {f6+tdel+tedge} 0)
rup_cn4 up_cn4_src up_cn4 500
vup_cm3 up_cm3_src 0 pwl(0 0 {f0a+tdel} 0 {f0a+tdel+tedge} {vdd} {f6+tdel} {vdd} {f6+tdel+tedge} 0 {f0b+tdel} 0 {f0b+tdel+tedge} {vdd} {f0b+10n+tdel} {vdd} {f0b+10n+tdel+tedge} 0)
rup_cm3 up_cm3_src up_cm3 500
vup_cn3 up_cn3_src 0 pwl(0 0 {f0a+10n+tdel} 0 {f0a+10n+tdel+tedge} {vdd} {f6+tdel} {vdd} {f6+tdel+tedge} 0)
rup_cn3 up_cn3_src up_cn3 500
vup_cm2 up_cm2_src 0 pwl(0 0 {f0a+tdel} 0 {f0a+tdel+tedge} {vdd} {f6+tdel} {vdd} {f6+tdel+tedge} 0 {f0b+tdel} 0 {f0b+tdel+tedge} {vdd} {f0b+15n+tdel} {vdd} {f0b+15n+tdel+tedge} 0)
rup_cm2 up_cm2_src up_cm2 500
vup_cn2 up_cn2_src 0 pwl(0 0 {f0a+15n+tdel} 0 {f0a+15n+tdel+tedge} {vdd} {f6+tdel} {vdd} {f6+tdel+tedge} 0)
rup_cn2 up_cn2_src up_cn2 500
vup_cm1 up_cm1_src 0 pwl(0 0 {f0a+tdel} 0 {f0a+tdel+tedge} {vdd} {f6+tdel} {vdd} {f6+tdel+tedge} 0 {f0b+tdel} 0 {f0b+tdel+tedge} {vdd} {f0b+20n+tdel} {vdd} {f0b+20n+tdel+tedge} 0)
rup_cm1 up_cm1_src up_cm1 500
vup_cn1 up_cn1_src 0 pwl(0 0 {f0a+20n+tdel} 0 {f0a+20n+tdel+tedge} {vdd} {f6+tdel} {vdd} {f6+tdel+tedge} 0)
rup_cn1 up_cn1_src up_cn1 500
vup_cm0 up_cm0_src 0 pwl(0 0 {f0a+tdel} 0 {f0a+tdel+tedge} {vdd} {f6+tdel} {vdd} {f6+tdel+tedge} 0 {f0b+tdel} 0 {f0b+tdel+tedge} {vdd} {f0b+25n+tdel} {vdd} {f0b+25n+tdel+tedge} 0)
rup_cm0 up_cm0_src up_cm0 500
vup_cn0 up_cn0_src 0 pwl(0 0 {f0a+25n+tdel} 0 {f0a+25n+tdel+tedge} {vdd} {f6+tdel} {vdd} {f6+tdel+tedge} 0)
rup_cn0 up_cn0_src up_cn0 500

* Down: frame A decides all ones, frame B all zeros
vdown_cm4 down_cm4_src 0 pwl(0 0 {f0a+tdel} 0 {f0a+tdel+tedge} {vdd} {f0a+5n+tdel} {vdd} {f0a+5n+tdel+tedge} 0 {f0b+tdel} 0 {f0b+tdel+tedge} {vdd})
rdown_cm4 down_cm4_src down_cm4 500
vdown_cn4 down_cn4_src 0 pwl(0 0 {f0b+5n+tdel} 0 {f0b+5n+tdel+tedge} {vdd})
rdown_cn4 down_cn4_src down_cn4 500
vdown_cm3 down_cm3_src 0 pwl(0 0 {f0a+tdel} 0 {f0a+tdel+tedge} {vdd} {f0a+10n+tdel} {vdd} {f0a+10n+tdel+tedge} 0 {f0b+tdel} 0 {f0b+tdel+tedge} {vdd})
rdown_cm3 down_cm3_src down_cm3 500
vdown_cn3 down_cn3_src 0 pwl(0 0 {f0b+10n+tdel} 0 {f0b+10n+tdel+tedge} {vdd})
rdown_cn3 down_cn3_src down_cn3 500
vdown_cm2 down_cm2_src 0 pwl(0 0 {f0a+tdel} 0 {f0a+tdel+tedge} {vdd} {f0a+15n+tdel} {vdd} {f0a+15n+tdel+tedge} 0 {f0b+tdel} 0 {f0b+tdel+tedge} {vdd})
rdown_cm2 down_cm2_src down_cm2 500
vdown_cn2 down_cn2_src 0 pwl(0 0 {f0b+15n+tdel} 0 {f0b+15n+tdel+tedge} {vdd})
rdown_cn2 down_cn2_src down_cn2 500
vdown_cm1 down_cm1_src 0 pwl(0 0 {f0a+tdel} 0 {f0a+tdel+tedge} {vdd} {f0a+20n+tdel} {vdd} {f0a+20n+tdel+tedge} 0 {f0b+tdel} 0 {f0b+tdel+tedge} {vdd})
rdown_cm1 down_cm1_src down_cm1 500
vdown_cn1 down_cn1_src 0 pwl(0 0 {f0b+20n+tdel} 0 {f0b+20n+tdel+tedge} {vdd})
rdown_cn1 down_cn1_src down_cn1 500
vdown_cm0 down_cm0_src 0 pwl(0 0 {f0a+tdel} 0 {f0a+tdel+tedge} {vdd} {f0a+25n+tdel} {vdd} {f0a+25n+tdel+tedge} 0 {f0b+tdel} 0 {f0b+tdel+tedge} {vdd})
rdown_cm0 down_cm0_src down_cm0 500
vdown_cn0 down_cn0_src 0 pwl(0 0 {f0b+25n+tdel} 0 {f0b+25n+tdel+tedge} {vdd})
rdown_cn0 down_cn0_src down_cn0 500

vin_up in_up_src 0 pwl(0 0 20n 0 21n 0.9)
rin_up in_up_src in_up 50
vref_up ref_up_src 0 {vref}
rref_up ref_up_src ref_up_pad 10
lref_up ref_up_pad ref_up 1n
vdda_up vdda_up_src 0 {vdd}
rdda_up vdda_up_src vdda_up 0.5
xdac_up in_up top_up clk samp_frame arm_open_frame arm_close_frame held_up
+ up_cm4 up_cm3 up_cm2 up_cm1 up_cm0 cmt_frame up_cn4 up_cn3 up_cn2 up_cn1 up_cn0 ref_up vdda_up 0 dac_core
xpre_up top_up ref_up outp_up outm_up trim_high trim_low trim_low trim_low vdda_up 0 preamp ; next stage at trim 1000

vin_down in_down_src 0 pwl(0 0.9 20n 0.9 21n 0)
rin_down in_down_src in_down 50
vref_down ref_down_src 0 {vref}
rref_down ref_down_src ref_down_pad 10
lref_down ref_down_pad ref_down 1n
vdda_down vdda_down_src 0 {vdd}
rdda_down vdda_down_src vdda_down 0.5
xdac_down in_down top_down clk samp_frame arm_open_frame arm_close_frame held_down
+ down_cm4 down_cm3 down_cm2 down_cm1 down_cm0 cmt_frame down_cn4 down_cn3 down_cn2 down_cn1 down_cn0
+ ref_down vdda_down 0 dac_core
xpre_down top_down ref_down outp_down outm_down trim_high trim_low trim_low trim_low vdda_down 0 preamp ; next stage at trim 1000

.tran 5p 74n 0 20p
* Internal nodes carry the flat names of the extracted core (xswitch_boost).
.save v(clk)
+ v(top_up) v(in_up) v(in_up_src) v(vdda_up) v(xdac_up.xswitch_boost) v(xdac_up.xswitch_cap_top) v(xdac_up.xswitch_cap_bottom) v(xdac_up.xswitch_pass_gate) v(xdac_up.xswitch_pass_mid) v(xdac_up.xswitch_pull_mid) v(xdac_up.xswitch_gate_p) v(xdac_up.xswitch_body_n) v(xdac_up.xswitch_body_p)
+ v(top_down) v(in_down) v(in_down_src) v(vdda_down) v(xdac_down.xswitch_boost) v(xdac_down.xswitch_cap_top) v(xdac_down.xswitch_cap_bottom) v(xdac_down.xswitch_pass_gate) v(xdac_down.xswitch_pass_mid) v(xdac_down.xswitch_pull_mid) v(xdac_down.xswitch_gate_p) v(xdac_down.xswitch_body_n) v(xdac_down.xswitch_body_p)

* CLOSING AFTER OPENING
* The boosted gate through vin + vt: its rise after F6 and its falls after F0A and F0B, each
* from its own clock edge. In the interleaved ring a channel closes on the edge on which
* its neighbour opens, so the latest opening is set against the earliest closing.
.param vt = 0.45
.meas tran t_f0a when v(clk)='vdd/2' fall=1 td=9n
.meas tran t_f6 when v(clk)='vdd/2' fall=1 td=39n
.meas tran t_f0b when v(clk)='vdd/2' fall=1 td=44n
.meas tran t_on_up when par('v(xdac_up.xswitch_boost) - v(in_up)')=vt rise=1 td=39n
.meas tran t_offa_up when par('v(xdac_up.xswitch_boost) - v(in_up)')=vt fall=1 td=9n
.meas tran t_offb_up when par('v(xdac_up.xswitch_boost) - v(in_up)')=vt fall=1 td=44n
.meas tran t_on_down when par('v(xdac_down.xswitch_boost) - v(in_down)')=vt rise=1 td=39n
.meas tran t_offa_down when par('v(xdac_down.xswitch_boost) - v(in_down)')=vt fall=1 td=9n
.meas tran t_offb_down when par('v(xdac_down.xswitch_boost) - v(in_down)')=vt fall=1 td=44n
.meas tran close_ns param='(min(t_on_up, t_on_down) - t_f6) * 1e9'
.meas tran open_a_ns param='(max(t_offa_up, t_offa_down) - t_f0a) * 1e9'
.meas tran open_b_ns param='(max(t_offb_up, t_offb_down) - t_f0b) * 1e9'
.meas tran close_after_open_ns param='close_ns - max(open_a_ns, open_b_ns)'

* TRACKING RESIDUE
* Top plate against the generator at the F0 clock edge after the full-range step
.meas tran residue_mv_up find par('(v(top_up) - v(in_up_src)) * 1e3') when v(clk)='vdd/2' fall=1 td=44n
.meas tran residue_mv_down find par('(v(top_down) - v(in_down_src)) * 1e3') when v(clk)='vdd/2' fall=1 td=44n
.meas tran residue_mv param='max(abs(residue_mv_up), abs(residue_mv_down))'

* FORWARD BIAS OF THE SWITCHED-BODY JUNCTIONS
* Anode less cathode over both conversions. p-well body_n: top and vin n+ diffusions,
* the n+ of the body_p join, the deep n-well on vdda, and the n+ of its rail device in
* the substrate. n-well body_p: top and vin p+ diffusions, the substrate, and the p+ of
* its rail device in the vdda n-well.
.meas tran fb_up_nt max par('v(xdac_up.xswitch_body_n) - v(top_up)') from=1n to=74n
.meas tran fb_up_ni max par('v(xdac_up.xswitch_body_n) - v(in_up)') from=1n to=74n
.meas tran fb_up_nw max par('v(xdac_up.xswitch_body_n) - v(xdac_up.xswitch_body_p)') from=1n to=74n
.meas tran fb_up_nd max par('v(xdac_up.xswitch_body_n) - v(vdda_up)') from=1n to=74n
.meas tran fb_up_ns max par('-v(xdac_up.xswitch_body_n)') from=1n to=74n
.meas tran fb_up_pt max par('v(top_up) - v(xdac_up.xswitch_body_p)') from=1n to=74n
.meas tran fb_up_pi max par('v(in_up) - v(xdac_up.xswitch_body_p)') from=1n to=74n
.meas tran fb_up_ps max par('-v(xdac_up.xswitch_body_p)') from=1n to=74n
.meas tran fb_up_pd max par('v(xdac_up.xswitch_body_p) - v(vdda_up)') from=1n to=74n
.meas tran fb_down_nt max par('v(xdac_down.xswitch_body_n) - v(top_down)') from=1n to=74n
.meas tran fb_down_ni max par('v(xdac_down.xswitch_body_n) - v(in_down)') from=1n to=74n
.meas tran fb_down_nw max par('v(xdac_down.xswitch_body_n) - v(xdac_down.xswitch_body_p)') from=1n to=74n
.meas tran fb_down_nd max par('v(xdac_down.xswitch_body_n) - v(vdda_down)') from=1n to=74n
.meas tran fb_down_ns max par('-v(xdac_down.xswitch_body_n)') from=1n to=74n
.meas tran fb_down_pt max par('v(top_down) - v(xdac_down.xswitch_body_p)') from=1n to=74n
.meas tran fb_down_pi max par('v(in_down) - v(xdac_down.xswitch_body_p)') from=1n to=74n
.meas tran fb_down_ps max par('-v(xdac_down.xswitch_body_p)') from=1n to=74n
.meas tran fb_down_pd max par('v(xdac_down.xswitch_body_p) - v(vdda_down)') from=1n to=74n
.meas tran forward_v_up param='max(max(max(fb_up_nt, fb_up_ni), max(fb_up_nw, fb_up_nd)), max(max(fb_up_ns, fb_up_pt), max(max(fb_up_pi, fb_up_ps), fb_up_pd)))'
.meas tran forward_v_down param='max(max(max(fb_down_nt, fb_down_ni), max(fb_down_nw, fb_down_nd)), max(max(fb_down_ns, fb_down_pt), max(max(fb_down_pi, fb_down_ps), fb_down_pd)))'
.meas tran forward_v param='max(forward_v_up, forward_v_down)'

* DEVICE VOLTAGES
* Largest voltage across any two terminals of every device with a terminal on boost (the
* switch NMOS, xcharge, xpass, xpass_off, xpull_cas and xclamp) and across cboot, over
* both conversions
.meas tran across_up_boost_top max par('abs(v(xdac_up.xswitch_boost) - v(top_up))') from=1n to=74n
.meas tran across_up_boost_in max par('abs(v(xdac_up.xswitch_boost) - v(in_up))') from=1n to=74n
.meas tran across_up_boost_body_n max par('abs(v(xdac_up.xswitch_boost) - v(xdac_up.xswitch_body_n))') from=1n to=74n
.meas tran across_up_top_in max par('abs(v(top_up) - v(in_up))') from=1n to=74n
.meas tran across_up_top_body_n max par('abs(v(top_up) - v(xdac_up.xswitch_body_n))') from=1n to=74n
.meas tran across_up_in_body_n max par('abs(v(in_up) - v(xdac_up.xswitch_body_n))') from=1n to=74n
.meas tran across_up_cap_top_boost max par('abs(v(xdac_up.xswitch_cap_top) - v(xdac_up.xswitch_boost))') from=1n to=74n
.meas tran across_up_cap_top_vdda max par('abs(v(xdac_up.xswitch_cap_top) - v(vdda_up))') from=1n to=74n
.meas tran across_up_boost_vdda max par('abs(v(xdac_up.xswitch_boost) - v(vdda_up))') from=1n to=74n
.meas tran across_up_boost_pass_gate max par('abs(v(xdac_up.xswitch_boost) - v(xdac_up.xswitch_pass_gate))') from=1n to=74n
.meas tran across_up_pass_gate_cap_top max par('abs(v(xdac_up.xswitch_pass_gate) - v(xdac_up.xswitch_cap_top))') from=1n to=74n
.meas tran across_up_boost_pull_mid max par('abs(v(xdac_up.xswitch_boost) - v(xdac_up.xswitch_pull_mid))') from=1n to=74n
.meas tran across_up_vdda_pull_mid max par('abs(v(vdda_up) - v(xdac_up.xswitch_pull_mid))') from=1n to=74n
.meas tran across_up_boost_cap_bottom max par('abs(v(xdac_up.xswitch_boost) - v(xdac_up.xswitch_cap_bottom))') from=1n to=74n
.meas tran across_up_pass_gate_cap_bottom max par('abs(v(xdac_up.xswitch_pass_gate) - v(xdac_up.xswitch_cap_bottom))') from=1n to=74n
.meas tran across_up_cap_top_cap_bottom max par('abs(v(xdac_up.xswitch_cap_top) - v(xdac_up.xswitch_cap_bottom))') from=1n to=74n
.meas tran across_down_boost_top max par('abs(v(xdac_down.xswitch_boost) - v(top_down))') from=1n to=74n
.meas tran across_down_boost_in max par('abs(v(xdac_down.xswitch_boost) - v(in_down))') from=1n to=74n
.meas tran across_down_boost_body_n max par('abs(v(xdac_down.xswitch_boost) - v(xdac_down.xswitch_body_n))') from=1n to=74n
.meas tran across_down_top_in max par('abs(v(top_down) - v(in_down))') from=1n to=74n
.meas tran across_down_top_body_n max par('abs(v(top_down) - v(xdac_down.xswitch_body_n))') from=1n to=74n
.meas tran across_down_in_body_n max par('abs(v(in_down) - v(xdac_down.xswitch_body_n))') from=1n to=74n
.meas tran across_down_cap_top_boost max par('abs(v(xdac_down.xswitch_cap_top) - v(xdac_down.xswitch_boost))') from=1n to=74n
.meas tran across_down_cap_top_vdda max par('abs(v(xdac_down.xswitch_cap_top) - v(vdda_down))') from=1n to=74n
.meas tran across_down_boost_vdda max par('abs(v(xdac_down.xswitch_boost) - v(vdda_down))') from=1n to=74n
.meas tran across_down_boost_pass_gate max par('abs(v(xdac_down.xswitch_boost) - v(xdac_down.xswitch_pass_gate))') from=1n to=74n
.meas tran across_down_pass_gate_cap_top max par('abs(v(xdac_down.xswitch_pass_gate) - v(xdac_down.xswitch_cap_top))') from=1n to=74n
.meas tran across_down_boost_pull_mid max par('abs(v(xdac_down.xswitch_boost) - v(xdac_down.xswitch_pull_mid))') from=1n to=74n
.meas tran across_down_vdda_pull_mid max par('abs(v(vdda_down) - v(xdac_down.xswitch_pull_mid))') from=1n to=74n
.meas tran across_down_boost_cap_bottom max par('abs(v(xdac_down.xswitch_boost) - v(xdac_down.xswitch_cap_bottom))') from=1n to=74n
.meas tran across_down_pass_gate_cap_bottom max par('abs(v(xdac_down.xswitch_pass_gate) - v(xdac_down.xswitch_cap_bottom))') from=1n to=74n
.meas tran across_down_cap_top_cap_bottom max par('abs(v(xdac_down.xswitch_cap_top) - v(xdac_down.xswitch_cap_bottom))') from=1n to=74n
.meas tran across_0 param='max(max(max(across_up_boost_top, across_up_boost_in), max(across_up_boost_body_n, across_up_top_in)), max(max(across_up_top_body_n, across_up_in_body_n), max(across_up_cap_top_boost, across_up_cap_top_vdda)))'
.meas tran across_1 param='max(max(max(across_up_boost_vdda, across_up_boost_pass_gate), max(across_up_pass_gate_cap_top, across_up_boost_pull_mid)), max(max(across_up_vdda_pull_mid, across_up_boost_cap_bottom), max(across_up_pass_gate_cap_bottom, across_up_cap_top_cap_bottom)))'
.meas tran across_2 param='max(max(max(across_down_boost_top, across_down_boost_in), max(across_down_boost_body_n, across_down_top_in)), max(max(across_down_top_body_n, across_down_in_body_n), max(across_down_cap_top_boost, across_down_cap_top_vdda)))'
.meas tran across_3 param='max(max(max(across_down_boost_vdda, across_down_boost_pass_gate), max(across_down_pass_gate_cap_top, across_down_boost_pull_mid)), max(max(across_down_vdda_pull_mid, across_down_boost_cap_bottom), max(across_down_pass_gate_cap_bottom, across_down_cap_top_cap_bottom)))'
.meas tran across_v param='max(max(across_0, across_1), max(across_2, across_3))'
.meas tran stress_margin_v param='vdd - across_v'

.end

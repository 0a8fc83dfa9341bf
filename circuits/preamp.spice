.subckt preamp top vref outp outm trim3 trim2 trim1 trim0 vdda vss

* INPUT PAIR
* 1.44 um2 of gate each, about 6 mV offset sigma, which the trim covers. The
* smaller pair takes the input capacitance from 15 to about 9.5 fF at 0.9 V.
xm_top drain_m top tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_ref drain_p vref_cmp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CASCODES
* Gates on vdda hold the pair drains still. This keeps the Miller share of the
* input capacitance off the top plate and gives the trim a quiet node to feed.
xc_top outm vdda drain_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_ref outp vdda drain_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOADS
* Two minimum-length devices a side, about 2.5 kohm for a gain near 4.1 at tt
xlp0 outp vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlp1 outp vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlm0 outm vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlm1 outm vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT CLAMP
* Far from balance the loaded side would fall toward ground and recover too slowly.
* Each diode sits in its own n-well tied to its source, so no body effect raises it
* and the swing stays near 0.5 V. nfet diodes over a grounded p-well held it only
* near 0.85 V, and the output took most of a bit cycle to come back from there.
xclamp_p outm outm outp outp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_m outp outp outm outm sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* n-well to substrate of each clamp well, an estimate until the layout exists
cwell_p outp vss 2f
cwell_m outm vss 2f

* TAIL MIRROR
* 30 uA at tt through about 31 kohm from vdda, mirrored 9:1 into the tail
xr_bias vdda bias vss sky130_fd_pr__res_high_po w=0.35 l=33
xn_bias bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_tail tail bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9
* The tail swings by 0.3 V when the input is far above vref and kicks the mirror
* gate through the tail overlap. About 3 pF holds that kick near 1 mV, so the tail
* current, and with it the trim step, stays within 2 % at the next strobe.
xbiascap0 vss bias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbiascap1 vss bias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbiascap2 vss bias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbiascap3 vss bias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbiascap4 vss bias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* REFERENCE INPUT
* About 11 kohm and 11 pF. The decoupling holds the kick of the pair under 0.6 mV.
xr_ref vref vref_cmp vss sky130_fd_pr__res_high_po w=0.35 l=10
xdecap0 vss vref_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecap1 vss vref_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecap2 vss vref_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecap3 vss vref_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecap4 vss vref_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecap5 vss vref_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecap6 vss vref_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecap7 vss vref_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecap8 vss vref_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecap9 vss vref_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecap10 vss vref_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecap11 vss vref_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecap12 vss vref_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecap13 vss vref_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdecap14 vss vref_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TRIM INVERTERS
* sel_lK is low when bit K is 1 and feeds the outp side, sel_rK is its complement
xinv_l0p sel_l0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_l0n sel_l0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_r0p sel_r0 sel_l0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_r0n sel_r0 sel_l0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_l1p sel_l1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_l1n sel_l1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_r1p sel_r1 sel_l1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_r1n sel_r1 sel_l1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_l2p sel_l2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_l2n sel_l2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_r2p sel_r2 sel_l2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_r2n sel_r2 sel_l2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_l3p sel_l3 trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_l3n sel_l3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_r3p sel_r3 sel_l3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_r3n sel_r3 sel_l3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRIM CURRENTS
* Each bit feeds current from vdda into one cascode source, through a poly resistor
* and a switch, so every code injects 15 units in all and moves the imbalance by two.
* The units sit behind the cascodes on purpose. On the outputs they made the output
* conductance unequal, which turned the latch's common-mode kick into a code-dependent
* offset and stretched the outer steps to 5 mV at ff_hot.
* Bit 0 is about 295 kohm and each higher bit halves it, with the poly length corrected
* for the contact heads. The poly sets the current, which rises with the corner less
* than the pair gm does, so the step measured through the latch stays between about
* 3.0 mV at ff_hot and 3.8 mV at ss_cold.
* The switches are low-threshold transmission gates at the cascode source, near 0.8 V,
* where a regular device is barely on at ss_cold. Disconnecting that end keeps an
* unused resistor from charging and discharging with the node after an overload.
* Gate widths follow the bit weight from bit 1 up. Wider gates would load the node
* and slow its recovery after an overload, and narrower ones drop too much at ss_cold.
xru_l0 vdda unit_l0 vss sky130_fd_pr__res_high_po w=0.35 l=315.37
xswp_l0 drain_p sel_l0 unit_l0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswn_l0 drain_p sel_r0 unit_l0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xru_r0 vdda unit_r0 vss sky130_fd_pr__res_high_po w=0.35 l=315.37
xswp_r0 drain_m sel_r0 unit_r0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswn_r0 drain_m sel_l0 unit_r0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xru_l1 vdda unit_l1 vss sky130_fd_pr__res_high_po w=0.35 l=157.19
xswp_l1 drain_p sel_l1 unit_l1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswn_l1 drain_p sel_r1 unit_l1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xru_r1 vdda unit_r1 vss sky130_fd_pr__res_high_po w=0.35 l=157.19
xswp_r1 drain_m sel_r1 unit_r1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswn_r1 drain_m sel_l1 unit_r1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xru_l2 vdda unit_l2 vss sky130_fd_pr__res_high_po w=0.35 l=78.11
xswp_l2 drain_p sel_l2 unit_l2 vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xswn_l2 drain_p sel_r2 unit_l2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xru_r2 vdda unit_r2 vss sky130_fd_pr__res_high_po w=0.35 l=78.11
xswp_r2 drain_m sel_r2 unit_r2 vdda sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xswn_r2 drain_m sel_l2 unit_r2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xru_l3 vdda unit_l3 vss sky130_fd_pr__res_high_po w=0.35 l=38.56
xswp_l3 drain_p sel_l3 unit_l3 vdda sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xswn_l3 drain_p sel_r3 unit_l3 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xru_r3 vdda unit_r3 vss sky130_fd_pr__res_high_po w=0.35 l=38.56
xswp_r3 drain_m sel_r3 unit_r3 vdda sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xswn_r3 drain_m sel_l3 unit_r3 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

.ends preamp

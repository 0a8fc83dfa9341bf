.subckt preamp top vref outp outm trim3 trim2 trim1 trim0 vdda vss

* INPUT PAIR
* 2.4 um2 of gate each for about 5 mV offset sigma, short and wide to sit near weak inversion
xm_top drain_m top tail vss sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.19 ad=3.654 as=3.654 pd=25.78 ps=25.78
xm_ref drain_p vref_cmp tail vss sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.19 ad=3.654 as=3.654 pd=25.78 ps=25.78

* CASCODES
* Gates on vdda hold the pair drains still. This keeps the Miller share of the
* input capacitance off the top plate and the latch kick off both inputs.
xc_top outm vdda drain_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_ref outp vdda drain_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOADS
* Four short narrow devices a side, about 2.5 kohm for a gain of 4.5 at tt. Their high
* threshold makes the load follow the corner more steeply than the trim units do,
* which holds the trim step near 3 mV from ss_cold to ff_hot.
xlp0 outp vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlp1 outp vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlp2 outp vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlp3 outp vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlm0 outm vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlm1 outm vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlm2 outm vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xlm3 outm vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.55 l=0.2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* OUTPUT CLAMP
* Far from balance the loaded side would fall to about 0.2 V at ss_cold and recover
* too slowly. The diodes hold the swing near 0.9 V.
xclamp_p outp outp outm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_m outm outm outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL MIRROR
* 28 uA at tt through about 30 kohm from vdda, mirrored 9:1 into a 250 uA tail
xr_bias vdda bias vss sky130_fd_pr__res_high_po w=0.35 l=33
xn_bias bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_tail tail bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9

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
* sel_lK is low when bit K is 1 and turns on the outp unit, sel_rK is its complement.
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

* TRIM UNITS
* Bit K has 2^K units a side, each a pfet switch and a 70 kohm poly segment, so every
* code loads both outputs with 15 units and moves the imbalance by two units.
* The poly carries most of the unit resistance and follows the corner less than
* the loads, which is what keeps the step in input terms nearly constant.
* bit 0
xsw_l0_0 outp sel_l0 unit_l0_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_l0_0 vdda unit_l0_0 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_r0_0 outm sel_r0 unit_r0_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_r0_0 vdda unit_r0_0 vss sky130_fd_pr__res_high_po w=0.35 l=72
* bit 1
xsw_l1_0 outp sel_l1 unit_l1_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_l1_0 vdda unit_l1_0 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_r1_0 outm sel_r1 unit_r1_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_r1_0 vdda unit_r1_0 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_l1_1 outp sel_l1 unit_l1_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_l1_1 vdda unit_l1_1 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_r1_1 outm sel_r1 unit_r1_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_r1_1 vdda unit_r1_1 vss sky130_fd_pr__res_high_po w=0.35 l=72
* bit 2
xsw_l2_0 outp sel_l2 unit_l2_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_l2_0 vdda unit_l2_0 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_r2_0 outm sel_r2 unit_r2_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_r2_0 vdda unit_r2_0 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_l2_1 outp sel_l2 unit_l2_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_l2_1 vdda unit_l2_1 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_r2_1 outm sel_r2 unit_r2_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_r2_1 vdda unit_r2_1 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_l2_2 outp sel_l2 unit_l2_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_l2_2 vdda unit_l2_2 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_r2_2 outm sel_r2 unit_r2_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_r2_2 vdda unit_r2_2 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_l2_3 outp sel_l2 unit_l2_3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_l2_3 vdda unit_l2_3 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_r2_3 outm sel_r2 unit_r2_3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_r2_3 vdda unit_r2_3 vss sky130_fd_pr__res_high_po w=0.35 l=72
* bit 3
xsw_l3_0 outp sel_l3 unit_l3_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_l3_0 vdda unit_l3_0 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_r3_0 outm sel_r3 unit_r3_0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_r3_0 vdda unit_r3_0 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_l3_1 outp sel_l3 unit_l3_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_l3_1 vdda unit_l3_1 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_r3_1 outm sel_r3 unit_r3_1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_r3_1 vdda unit_r3_1 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_l3_2 outp sel_l3 unit_l3_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_l3_2 vdda unit_l3_2 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_r3_2 outm sel_r3 unit_r3_2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_r3_2 vdda unit_r3_2 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_l3_3 outp sel_l3 unit_l3_3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_l3_3 vdda unit_l3_3 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_r3_3 outm sel_r3 unit_r3_3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_r3_3 vdda unit_r3_3 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_l3_4 outp sel_l3 unit_l3_4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_l3_4 vdda unit_l3_4 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_r3_4 outm sel_r3 unit_r3_4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_r3_4 vdda unit_r3_4 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_l3_5 outp sel_l3 unit_l3_5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_l3_5 vdda unit_l3_5 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_r3_5 outm sel_r3 unit_r3_5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_r3_5 vdda unit_r3_5 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_l3_6 outp sel_l3 unit_l3_6 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_l3_6 vdda unit_l3_6 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_r3_6 outm sel_r3 unit_r3_6 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_r3_6 vdda unit_r3_6 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_l3_7 outp sel_l3 unit_l3_7 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_l3_7 vdda unit_l3_7 vss sky130_fd_pr__res_high_po w=0.35 l=72
xsw_r3_7 outm sel_r3 unit_r3_7 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xru_r3_7 vdda unit_r3_7 vss sky130_fd_pr__res_high_po w=0.35 l=72

.ends preamp

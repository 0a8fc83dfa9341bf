.subckt sample_switch vin top clk samp arm_open arm_close held vdda vss

* TRANSMISSION GATE
* NMOS-dominant, for tau near 1.2 ns at ss_cold with both bodies on vin. The NMOS sits in
* an isolated p-well (body_n, deep n-well on vdda), the PMOS in an n-well of its own
* (body_p), and the top plate is on the inner diffusions of both. The widths are set by
* the non-switching top-plate budget at ff_hot, and the PMOS is wide for its share
* because it carries the tracking near 0.9 V, where the NMOS has 0.7 V of gate drive.
xswitch_n top gate_n vin body_n sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; 4 x 6 um
xswitch_p top gate_p vin body_p sky130_fd_pr__pfet_01v8_lvt w=14.6 l=0.35 nf=4 ad=2.117 as=3.1755 pd=15.76 ps=23.64 ; 4 x 3.65 um, shortest binned low-Vt PMOS

* CHARGE-INJECTION DUMMY
* A third of the NMOS, in the plain substrate, on in hold. In the switched p-well its
* charge followed the body return and moved the pedestal by -5 mV at a 0.9 V input. The
* PMOS charge covers the rest of the NMOS charge from mid-range up, and a larger dummy
* would cost top-plate capacitance for no gain in the pedestal. There is no PMOS dummy.
* The outer diffusions reach the top plate through a metal 1 resistor of a fraction of
* an ohm. Without it the dummy's source and drain would share a net, and Magic's
* ext2spice then books the whole top-plate diffusion once more on the dummy (10 fF at
* ff_hot in the extracted core).
xdummy_n top gate_p top_dummy vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
rdummy top top_dummy sky130_fd_pr__res_generic_m1 w=0.3 l=0.3

* BODY SWITCHES
* Each body joins vin only once the top has come within 0.3 V of vin, so that no
* top-side junction is forward biased, and is back on its rail after the gate opens and
* before held lets the DAC move. The NMOS joins sit in the isolated p-well, with no body
* effect, and the PMOS join in the switch n-well takes body_p down for high inputs. The
* rail devices sit in the substrate and a vdda n-well.
xjoin_n body_n join vin body_n sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjoin_p body_p join vin body_n sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low inputs
xjoin_pp body_p join_b vin body_p sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; high inputs
xrail_n body_n rail vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds body_n when the plates fall
xrail_p body_p rail_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOSE DECODE
* open_request = NOT(arm_close AND NOT clk OR samp AND (NOT arm_open OR clk)), so the
* switch closes on F6 and opens on F0 with no register in either path. The opening edge
* is the sampling instant, so clk drives it directly through the PMOS next to the output,
* and the closing edge takes the extra inverter.
xclk_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclk_p clk_b clk vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xarm_n arm_b arm_open vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarm_p arm_b arm_open vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdecode_nc open_request clk_b decode_n1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdecode_na decode_n1 arm_close vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdecode_ns open_request samp decode_n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdecode_nb decode_n2 arm_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdecode_nk decode_n2 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdecode_pa decode_p1 arm_close vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xdecode_pc decode_p1 clk_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdecode_ps open_request samp decode_p1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdecode_pb decode_p2 arm_b decode_p1 vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xdecode_pk open_request clk decode_p2 vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; opening edge

* HELD
* held = NOR(open_request_b, rail_b). It falls first on closing, and on opening it rises
* as the PMOS rail takes body_p back to vdda, four gates after open_request, so that it
* leads the plate controls at every corner. The rail_b PMOS sits next to the output
* because rail_b arrives last. held drives the eleven held gates of the bottom-plate
* drivers (about 24 um of gate) and their route.
xorb_n open_request_b open_request vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xorb_p open_request_b open_request vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xheld_no held open_request_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; closing edge
xheld_nr held rail_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xheld_po held_p1 open_request_b vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xheld_pr held rail_b held_p1 vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; opening edge

* GATE DRIVE
* gate_n = NOR(open_request, held), so the switch closes only after held has fallen.
xgate_n_no gate_n open_request vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; opening edge into 60 fF
xgate_n_nh gate_n held vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_n_po gate_n_p1 open_request vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xgate_n_ph gate_n held gate_n_p1 vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

xgate_p_n gate_p gate_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgate_p_p gate_p gate_n vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; PMOS gate and NMOS dummy, 45 fF

* BODY SEQUENCE
* The chain holds ready_b high until the gate has been on long enough for the top to come
* within 0.3 V of vin after a full-range step at ss_cold. ready_b rises again as soon as
* open_request does. The rails and the joins never overlap: join waits for rail to fall,
* and rail_b waits for join_b to rise. The gates on the opening path (join, join_b,
* rail_b) are sized for their drawn wiring, and in each stack the input that arrives
* last sits next to the output.
xdelay1_n delay1 gate_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdelay1_p delay1 gate_n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdelay2_n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdelay2_p delay2 delay1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdelay3_n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdelay3_p delay3 delay2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdelay4_n delayed delay3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdelay4_p delayed delay3 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ready_b = NAND(open_request_b, delayed)
xready_nd ready_b delayed ready_n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xready_no ready_n1 open_request_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xready_po ready_b open_request_b vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xready_pd ready_b delayed vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* join = NOR(open_request, rail)
xjoin_no join open_request vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xjoin_nr join rail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjoin_po join_p1 open_request vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xjoin_pr join rail join_p1 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xjoin_inv_n join_b join vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xjoin_inv_p join_b join vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* rail_b = NAND(ready_b, join_b), rail = NOT rail_b
xrail_b_nj rail_b join_b rail_b_n1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xrail_b_nr rail_b_n1 ready_b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xrail_b_pj rail_b join_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrail_b_pr rail_b ready_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrail_inv_n rail rail_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrail_inv_p rail rail_b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

.ends sample_switch

.subckt sample_switch vin top clk samp arm_open arm_close held vdda vss

* TRANSMISSION GATE
* Sized by the 20 fF top-plate budget, not by tracking. A gate that tracks in 0.8 ns over
* 0 to 0.9 V at ss_cold (about 14 and 80 um) puts about 190 fF on the top plate.
* Two fingers each, so the top plate sits on the shared inner diffusion.
xswitch_n top gate_n vin vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.02 as=2.03 pd=7.58 ps=15.2 ; low Vt leaks 4 nA at ff_hot, 1.35 V across
xswitch_p top gate_p vin vdda sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 nf=2 ad=0.65 as=1.31 pd=5.08 ps=10.2 ; shortest low-Vt PMOS, carries inputs near 0.9 V

* CHARGE-INJECTION DUMMIES
* Half width, source and drain on top, gates driven a stage after the main gates so that
* they take back the charge released once the top plate is already isolated.
xdummy_n top gate_p top vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 ; half of xswitch_n
xdummy_p top dummy_gate_p top vdda sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 ad=0.65 as=0.65 pd=5.08 ps=5.08 ; half of xswitch_p

* OPEN REQUEST
* open_request = NOT(samp AND (NOT arm OR clk)), so an armed switch opens on the falling
* clock edge itself. clk sits next to the output in the PMOS stack because it arrives last.
xarm_n arm_b arm_open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xarm_p arm_b arm_open vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

xopen_ns open_request samp open_n1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xopen_na open_n1 arm_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xopen_nc open_n1 clk vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xopen_ps open_request samp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xopen_pa open_p1 arm_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; series pair, rises in 80 ps at ss_cold
xopen_pc open_request clk open_p1 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* GATE DRIVE
* gate_n = NOR(open_request, held). The switch can close only after held has fallen, which
* makes held a true break-before-make signal in both directions.
xgate_n_no gate_n open_request vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; opening edge into 25 fF
xgate_n_nh gate_n held vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgate_n_ph gate_n_p1 held vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; closing edge, not critical
xgate_n_po gate_n open_request gate_n_p1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xgate_p_n gate_p gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_p_p gate_p gate_n vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; PMOS gate and NMOS dummy, 30 fF

xdummy_gate_n dummy_gate_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_gate_p dummy_gate_p gate_p vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HELD
* held = open_request AND gate_p AND NOT gate_n. The last input to arrive on opening
* (gate_n_b) is placed next to the output.
xsense_n gate_n_b gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_p gate_n_b gate_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xheld_n1 held_b gate_n_b held_n1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three
xheld_n2 held_n1 gate_p held_n2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xheld_n3 held_n2 open_request vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xheld_p1 held_b gate_n_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xheld_p2 held_b gate_p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xheld_p3 held_b open_request vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; closing edge starts here

xheld_out_n held held_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xheld_out_p held held_b vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; six driver gates and gate_n, 35 fF

.ends sample_switch

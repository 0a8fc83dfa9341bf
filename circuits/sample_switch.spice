.subckt sample_switch vin top clk samp arm_open arm_close held vdda vss

* TRANSMISSION GATE
* The NMOS carries the whole range on its boosted gate, so its on-resistance hardly moves
* with the input, and the PMOS is kept small because its conductance does. The NMOS sits
* in an isolated p-well (body_n, deep n-well on vdda), the PMOS in an n-well of its own
* (body_p), and the top plate is on the inner diffusions of both.
xswitch_n top boost vin body_n sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; 4 x 6 um, tau near 0.3 ns at ss_cold
xswitch_p top gate_p_late vin body_p sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; small, so that tau hardly moves with the input

* CHARGE-INJECTION DUMMY
* A MIM capacitor from gate_p_late to the top plate puts back a fixed charge as the
* switch opens. The boosted NMOS leaves a charge that hardly moves with the input, so a
* capacitor matches it over the range where an NMOS dummy, whose own charge falls as the
* input rises, left a 7 mV spread. gate_p_late is gate_p through two inverters, so that
* the PMOS and the capacitor act as boost falls through vin plus a threshold, and not
* while the NMOS still conducts and vin would refill the top plate.
xcompensate top gate_p_late sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; 14 fF, the NMOS charge at mid-range
xlate_b_n gate_p_late_b gate_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlate_b_p gate_p_late_b gate_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_n gate_p_late gate_p_late_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlate_p gate_p_late gate_p_late_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* BODY SWITCHES
* Each body joins vin only once the top has come within 0.3 V of vin, so that no
* top-side junction is forward biased, and is back on its rail after the gate opens and
* before held lets the DAC move. The NMOS joins sit in the isolated p-well, with no body
* effect, and the PMOS join in the switch n-well takes body_p down for high inputs. The
* rail devices sit in the substrate and a vdda n-well.
xjoin_n body_n join vin body_n sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; holds body_n on vin as boost falls
xjoin_p body_p join vin body_n sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low inputs
xjoin_pp body_p join_b vin body_p sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; high inputs
xrail_n body_n rail vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; a slow return, which couples little into boost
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
* gate_n is the logic-level copy of the switch gate, for the PMOS, the dummy, the body
* chain and the bootstrap. gate_n = NOR(open_request, held_late), where held_late trails
* held by the plate drivers' four stages, so that the switch closes only once every plate
* is on vss and the plates' fall does not reach the input.
xplate1_n plate1 held vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplate1_p plate1 held vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplate2_n held_late plate1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xplate2_p held_late plate1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xgate_n_no gate_n open_request vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; opening edge
xgate_n_nh gate_n held_late vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgate_n_po gate_n_p1 open_request vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xgate_n_ph gate_n held_late gate_n_p1 vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

xgate_p_n gate_p gate_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xgate_p_p gate_p gate_n vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; pull, lift and the late copy

* BOOTSTRAP
* cboot is charged to vdda while the switch is open. On closing, gate_n takes pass_gate to
* cap_bottom, still on vss, and xpass shares cboot with boost, so the switch closes at
* about the logic level. Once the bodies have joined vin, lift takes cap_bottom to vin and
* boost rides to vin plus the stored charge. On opening, kick lifts pass_gate through
* ckick, which shuts xpass before boost moves, and pull drains boost alone through the
* cascode. The kick also turns xclamp on, which keeps boost from falling below cap_bottom
* until ground has taken cboot back to vss, so that no two terminals of a device on boost
* see much more than vdda. The cascode has a p-well of its own, which keeps its drain
* within vdda of its body.
xcboot cap_top cap_bottom sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.55 pF, about six times the boost node with its wiring
xckick pass_gate kick sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; 27 fF, two and a half times pass_gate
xcompensate_boost boost gate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; lifts boost as pass_gate falls on closing
xcharge cap_top boost vdda cap_top sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpass boost pass_gate cap_top cap_top sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; boost up within 0.1 ns
xpass_off pass_gate boost cap_top cap_top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass_cas pass_gate vdda pass_mid cap_bottom sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; boost up within 0.3 ns at ss_cold
xpass_on pass_mid gate_n cap_bottom cap_bottom sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xclamp cap_bottom pass_gate boost cap_bottom sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; holds boost within 0.1 V of cap_bottom against pull
xlift vin lift cap_bottom cap_bottom sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; lifts within 1 ns at a 0.9 V input at ss_cold
xground cap_bottom ground vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; holds cboot on vss while pass_gate discharges into it
xpull_cas boost vdda pull_mid pull_mid sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; low Vt and twice pull, so that pull_mid stays high while boost falls
xpull pull_mid pull vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; boost through vin + Vt within about 10 ps over the range on the schematic
xpull_hold pull_mid gate_p_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps boost on vss in hold, and against pass_gate falling on closing

* pull = NOR(gate_n, held_late) drains boost hard from the opening edge until after the
* bodies are back on their rails, which couple into boost as they fall, and xpull_hold
* takes over
xpull_ng pull gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slow falls, so that pull_mid never goes below vss
xpull_nr pull held_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpull_pr pull_p1 held_late vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xpull_pg pull gate_n pull_p1 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; opening edge

* kick = NAND(gate_n, join) rises as gate_n falls on opening, and falls slowly once the
* bodies have joined, while xpass_on holds pass_gate on cap_bottom, so that no edge of it
* meets pass_gate floating in hold or at the closing edge.
xkick_ng kick gate_n kick_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; slow fall
xkick_nj kick_n1 join vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_pg kick gate_n vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; opening edge into ckick
xkick_pj kick join vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; holds kick against the closing edge

* lift = NOR(join_b, gate_p), so lift waits for the bodies on closing and drops on the
* opening edge. ground = NOR(lift, join AND gate_n, on_sense AND gate_p) holds cap_bottom
* on vss until the bodies have joined, and on opening takes it back only once the switch
* is seen off, so that cboot floats at vin while xclamp helps boost down and the opening
* instant does not follow the input. lift and ground never overlap.
xlift_nj lift join_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlift_ng lift gate_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlift_pj lift_p1 join_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlift_pg lift gate_p lift_p1 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xground_nl ground lift vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xground_nj ground join ground_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xground_ng ground_n1 gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xground_ns ground on_sense ground_n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xground_np ground_n2 gate_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xground_pl ground_p1 lift vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xground_pj ground_p2 join ground_p1 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xground_pg ground_p2 gate_n ground_p1 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xground_ps ground on_sense ground_p2 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xground_pp ground gate_p ground_p2 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* SWITCH SENSE
* pull_mid follows boost once boost is below the cascode's gate less a threshold, so a
* low-threshold inverter on it sees boost fall under about 0.4 V, which is below vin plus
* the switch threshold at every input. The bodies and held wait for it.
xsense_n off pull_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, for a low threshold
xsense_p off pull_mid vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon_n on_sense off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon_p on_sense off vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* release = NOR(open_request_b, on_sense): the opening has begun and the switch is off
xrelease_no release open_request_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrelease_ns release on_sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrelease_po release_p1 open_request_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrelease_ps release on_sense release_p1 vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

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

* join = NOR(release, rail), so the bodies stay on vin until the switch is seen off
xjoin_no join release vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xjoin_nr join rail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjoin_po join_p1 release vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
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

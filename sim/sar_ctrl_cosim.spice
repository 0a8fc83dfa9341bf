* TIMING PER CORNER
* Values come from the kit's sky130_fd_sc_hd Liberty and are picked by {vdd}:
* tt_025C_1v80 at 1.8 V, ss_n40C_1v60 at 1.62 V, ff_100C_1v95 at 1.98 V.
* - clock: clkbuf_8 cell_rise and cell_fall at 0.1 ns input slew into 70 fF
*   (31 dfxtp_1 clock pins and an estimated 14 fF of wire)
* - register: dfxtp_1 CLK to Q cell_rise and cell_fall into 10 fF, at the clkbuf_8 rise_transition
* - output edges: dfxtp_1 rise_transition and fall_transition (20 to 80 %) stretched to full swing
* - data inputs: dfxtp_1 setup_rising rise_constraint and fall_constraint at 0.1 ns data slew
* The co-simulation delay is clock-to-Q less half the output ramp, the later of rise and fall,
* so outputs cross vdd/2 one clock buffer plus one clock-to-Q after the clock edge. Data inputs
* are held back by the setup time, so a decision that misses setup in silicon misses it here.
.param sar_ctrl_clock_rise  = {vdd < 1.71 ? 0.388n : vdd < 1.89 ? 0.214n : 0.154n}
.param sar_ctrl_clock_fall  = {vdd < 1.71 ? 0.388n : vdd < 1.89 ? 0.216n : 0.155n}
.param sar_ctrl_delay       = {vdd < 1.71 ? 0.700n : vdd < 1.89 ? 0.304n : 0.195n}
.param sar_ctrl_output_rise = {vdd < 1.71 ? 0.361n : vdd < 1.89 ? 0.176n : 0.124n}
.param sar_ctrl_output_fall = {vdd < 1.71 ? 0.143n : vdd < 1.89 ? 0.096n : 0.081n}
.param sar_ctrl_setup_rise  = {vdd < 1.71 ? 0.086n : vdd < 1.89 ? 0.054n : 0.036n}
.param sar_ctrl_setup_fall  = {vdd < 1.71 ? 0.307n : vdd < 1.89 ? 0.114n : 0.070n}

.subckt sar_ctrl clk rst_n cmp test tcode5 tcode4 tcode3 tcode2 tcode1 tcode0
+ samp arm_open arm_close sen cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0
+ dout5 dout4 dout3 dout2 dout1 dout0 dvalid cmp_q

* INPUT BRIDGES
aclock [clk] [clk_d] clock_bridge
ainputs [rst_n cmp test tcode5 tcode4 tcode3 tcode2 tcode1 tcode0]
+ [rst_n_d cmp_d test_d tcode5_d tcode4_d tcode3_d tcode2_d tcode1_d tcode0_d] input_bridge

* CONTROLLER
* The including deck defines the d_cosim model sar_ctrl_vvp with the path of build/sar_ctrl.
* signoff rewrites $ROOT only in decks that it runs itself, not in decks that a script writes,
* so the path is kept out of this file.
acore [rst_n_d clk_d cmp_d test_d tcode5_d tcode4_d tcode3_d tcode2_d tcode1_d tcode0_d]
+ [samp_d arm_open_d arm_close_d sen_d cm4_d cm3_d cm2_d cm1_d cm0_d cmt_d cn4_d cn3_d cn2_d cn1_d cn0_d
+ dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d cmp_q_d] sar_ctrl_vvp

* OUTPUT BRIDGES
aoutputs [samp_d arm_open_d arm_close_d sen_d cm4_d cm3_d cm2_d cm1_d cm0_d cmt_d cn4_d cn3_d cn2_d cn1_d cn0_d
+ dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d cmp_q_d]
+ [samp arm_open arm_close sen cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0
+ dout5 dout4 dout3 dout2 dout1 dout0 dvalid cmp_q] output_bridge

.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={sar_ctrl_clock_rise} fall_delay={sar_ctrl_clock_fall})
.model input_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={sar_ctrl_setup_rise} fall_delay={sar_ctrl_setup_fall})
.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={sar_ctrl_output_rise} t_fall={sar_ctrl_output_fall})

.ends

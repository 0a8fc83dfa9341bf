* channel conversion of a stepped input with the controller acting
.include $ROOT/circuits/dac_core.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/sim/sar_ctrl_cosim.spice
.model sar_ctrl_vvp d_cosim simulation="ivlng" delay={sar_ctrl_delay} sim_args=["$ROOT/build/sar_ctrl"]
.include $ROOT/benches/channel_fixture.spice

* Reset is released before the first rising edge, so the switch closes at 5 ns
* and the first F0 is at 10 ns.
.param reset_release = 1n
.param supply_ramp = 0

* TESTER PINS
* Normal mode, trimmed. 1001 is the code that the trim bench's search picks on
* the nominal channel at tt, ss_cold and ff_hot alike, one step from the
* default 1000. Another code can be set with the parameter trim_code.
vtest test_pin 0 0
rtest test_pin test 1k
vtcode tcode_pin 0 0
rtcode5 tcode_pin tcode5 1k
rtcode4 tcode_pin tcode4 1k
rtcode3 tcode_pin tcode3 1k
rtcode2 tcode_pin tcode2 1k
rtcode1 tcode_pin tcode1 1k
rtcode0 tcode_pin tcode0 1k
.param trim_code = 9
.param trim_bit3 = {floor(trim_code / 8)}
.param trim_bit2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param trim_bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_bit0 = {trim_code - 2 * floor(trim_code / 2)}
vtrim3 trim3_pin 0 {trim_bit3 * vdd}
vtrim2 trim2_pin 0 {trim_bit2 * vdd}
vtrim1 trim1_pin 0 {trim_bit1 * vdd}
vtrim0 trim0_pin 0 {trim_bit0 * vdd}
rtrim3 trim3_pin trim3 1k
rtrim2 trim2_pin trim2 1k
rtrim1 trim1_pin trim1 1k
rtrim0 trim0_pin trim0 1k

* INPUT
* Code centres (n + 0.5) LSB for n = 2, 61, 7, 56, 13, 50, 18, 45, 23, 40,
* 29, 34, alternately from the low and high ends so that a tracking lag shows
* as a code error. Each step is made 2 ns after F0, while the switch is open,
* and holds through the next sampling period. The first level is frame 0's,
* which is discarded.
vstep vin_source 0 pwl(0 {32.5*vref/64} 12n {32.5*vref/64} 13n {2.5*vref/64} 47n {2.5*vref/64}
+ 48n {61.5*vref/64} 82n {61.5*vref/64} 83n {7.5*vref/64} 117n {7.5*vref/64}
+ 118n {56.5*vref/64} 152n {56.5*vref/64} 153n {13.5*vref/64} 187n {13.5*vref/64}
+ 188n {50.5*vref/64} 222n {50.5*vref/64} 223n {18.5*vref/64} 257n {18.5*vref/64}
+ 258n {45.5*vref/64} 292n {45.5*vref/64} 293n {23.5*vref/64} 327n {23.5*vref/64}
+ 328n {40.5*vref/64} 362n {40.5*vref/64} 363n {29.5*vref/64} 397n {29.5*vref/64}
+ 398n {34.5*vref/64})
rsource vin_source vin 50

* PREAMPLIFIER GAIN REPLICAS
* Two copies of the preamplifier at +-1 mV and the same trim code give its
* gain at this corner, which scales the settling band at its output. They
* have their own supply, so they are not in the channel power.
vreplica_supply vdd_replica 0 {vdd}
vreplica_ref vref_replica 0 {vref}
vreplica_high top_high 0 {vref + 1m}
vreplica_low top_low 0 {vref - 1m}
xreplica_high top_high vref_replica outp_high outm_high trim3_pin trim2_pin trim1_pin trim0_pin
+ vdd_replica 0 preamp
xreplica_low top_low vref_replica outp_low outm_low trim3_pin trim2_pin trim1_pin trim0_pin
+ vdd_replica 0 preamp

* SETUP TIME OF THE DECISION REGISTER
* Written into the table for the latch-side margin. The bridge's figure counts from the
* clock tree's output, so the tree's latency is taken off to count from the clk pin.
.csparam setup_rise = {sar_ctrl_setup_rise - sar_ctrl_clock_fall}
.csparam setup_fall = {sar_ctrl_setup_fall - sar_ctrl_clock_fall}

* The print step also caps ngspice's time step. At 50 ps the figures agree with
* a 10 ps run to 2 ps of margin, in half the time. The last frame's code is
* read at the F0 after it, 2.5 ns before the end.
.tran 50p 470n
.save v(xchan.top) v(xchan.xcmp.outp) v(xchan.xcmp.outm) v(xchan.xcmp.xlatch.strobe)
+ v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dvalid)
+ i(vsupply) i(vreference) v(outp_high) v(outm_high) v(outp_low) v(outm_low)
+ v(vin) v(vin_source) v(clk) v(dec) v(xchan.xdac.held)

.control
run
set wr_singlescale
set wr_vecnames
let top = v(xchan.top)
let pre = v(xchan.xcmp.outp) - v(xchan.xcmp.outm)
let strobe = v(xchan.xcmp.xlatch.strobe)
let d5 = v(dout5)
let d4 = v(dout4)
let d3 = v(dout3)
let d2 = v(dout2)
let d1 = v(dout1)
let d0 = v(dout0)
let i_vdda = -i(vsupply)
let i_vref = -i(vreference)
let gain_p = v(outp_high) - v(outm_high)
let gain_m = v(outp_low) - v(outm_low)
let clock = v(clk)
let decision = v(dec)
let setup_r = 0 * time + setup_rise
let setup_f = 0 * time + setup_fall
let input = v(vin)
let source = v(vin_source)
wrdata channel.dat top pre strobe d5 d4 d3 d2 d1 d0 dvalid i_vdda i_vref gain_p gain_m
+ clock decision setup_r setup_f input source
.endc
.end

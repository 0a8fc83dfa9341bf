* trim search step: test mode at T = 32, fixed input and trim code, schematic of dac_core
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/sample_switch.spice
.include @ROOT@/circuits/split_array.spice
.include @ROOT@/circuits/bp_drivers.spice
.include @ROOT@/circuits/dac_core.spice
.include @ROOT@/circuits/comparator.spice
.include @ROOT@/circuits/channel.spice
.include @ROOT@/sim/sar_ctrl_cosim.spice
.model sar_ctrl_vvp d_cosim simulation="ivlng" delay={sar_ctrl_delay} sim_args=["@ROOT@/build/sar_ctrl"]
.include @ROOT@/benches/channel_fixture.spice

* Reset is released before the first rising edge. The switch, held open in
* reset, closes at 5 ns, so the judged frame follows a hold and its F0 is at
* 10 ns.
.param reset_release = 1n
.param supply_ramp = 0

* TESTER PINS
vtest test_pin 0 {vdd}
rtest test_pin test 1k
vtcode_high tcode_high 0 {vdd}
vtcode_low tcode_low 0 0
rtcode5 tcode_high tcode5 1k
rtcode4 tcode_low tcode4 1k
rtcode3 tcode_low tcode3 1k
rtcode2 tcode_low tcode2 1k
rtcode1 tcode_low tcode1 1k
rtcode0 tcode_low tcode0 1k
vtrim3 trim3_pin 0 @TRIM3@
vtrim2 trim2_pin 0 @TRIM2@
vtrim1 trim1_pin 0 @TRIM1@
vtrim0 trim0_pin 0 @TRIM0@
rtrim3 trim3_pin trim3 1k
rtrim2 trim2_pin trim2 1k
rtrim1 trim1_pin trim1 1k
rtrim0 trim0_pin trim0 1k

* INPUT
vlevel vin_source 0 @VIN@
rsource vin_source vin 50

* Only registered decisions are read, so a coarse print step serves.
.tran 100p @STOP@
.save v(cmp_q)
@MEASURES@
.end

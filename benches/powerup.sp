* channel power-up: vdda ramped with reset low, first conversion after release
.include $ROOT/circuits/dac_core.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/sim/sar_ctrl_cosim.spice
.model sar_ctrl_vvp d_cosim simulation="ivlng" delay={sar_ctrl_delay} sim_args=["$ROOT/build/sar_ctrl"]
.include $ROOT/benches/channel_fixture.spice

* SUPPLY AND RESET
* vdda rises from 0 V over 100 ns while the clock runs and reset holds the
* switch open. The tester pins and the controller's outputs are at vdd
* throughout.
* Reset is held for 500 ns after the ramp, because the comparator's reference
* filter charges from vref through its poly resistor with a time constant of
* about 120 ns once the MOS decoupling has inverted, and the first code needs
* vref_cmp within a few millivolts. Reset is released 1 ns after the falling
* edge at 600 ns, the switch closes at 605 ns and the first F0 is at 610 ns.
* That frame's code is registered at the next F0, 645 ns.
.param supply_ramp = 100n
.param reset_release = 601n

* TESTER PINS
* Normal mode at trim code 1001, as the channel bench
vtest test_pin 0 0
rtest test_pin test 1k
vtcode tcode_pin 0 0
rtcode5 tcode_pin tcode5 1k
rtcode4 tcode_pin tcode4 1k
rtcode3 tcode_pin tcode3 1k
rtcode2 tcode_pin tcode2 1k
rtcode1 tcode_pin tcode1 1k
rtcode0 tcode_pin tcode0 1k
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim3 trim_high trim3 1k
rtrim2 trim_low trim2 1k
rtrim1 trim_low trim1 1k
rtrim0 trim_high trim0 1k

* INPUT
* 0.3 V is 21.33 LSB, so the ideal code is 21.
vlevel vin_source 0 0.3
rsource vin_source vin 50

* Every capacitor starts empty.
.tran 50p 650n uic
.save v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dvalid)

.control
run
set wr_singlescale
set wr_vecnames
let d5 = v(dout5)
let d4 = v(dout4)
let d3 = v(dout3)
let d2 = v(dout2)
let d1 = v(dout1)
let d0 = v(dout0)
wrdata powerup.dat d5 d4 d3 d2 d1 d0 dvalid
.endc
.end

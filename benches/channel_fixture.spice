* SUPPLIES AND REFERENCE
* vref comes through the pad and bond wire; vddd is only the controller's
* output level, which its bridges set, so the supply feeds vdda alone.
* The including deck sets supply_ramp, the rise time of vdda from 0 V, or 0
* for a supply that is on from the start.
vsupply vdd_source 0 pwl(0 {supply_ramp > 0 ? 0 : vdd} {max(supply_ramp, 1p)} {vdd})
rsupply vdd_source vdda 0.5
vreference vref_source 0 {vref}
rreference vref_source vref_pad 10
lbond vref_pad vref 1n

* CLOCK
* Rising edges cross vdd/2 at 2.5 ns + k 5 ns, falling edges at 5 ns + k 5 ns.
vclock clk_source 0 pulse(0 {vdd} 2.475n 50p 50p 2.45n 5n)
rclock clk_source clk 50

* RESET
* The including deck sets reset_release. Reset holds the switch open. Released
* before a rising edge, it lets that edge set arm_close, the switch closes on
* the falling edge after it, and F0 follows one period later.
vreset rst_source 0 pwl(0 0 {reset_release} 0 {reset_release + 50p} {vdd})
rreset rst_source rst_n 1k

* CONTROLLER
xctrl clk rst_n dec test tcode5 tcode4 tcode3 tcode2 tcode1 tcode0
+ samp arm_open arm_close sen cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0
+ dout5 dout4 dout3 dout2 dout1 dout0 dvalid cmp_q sar_ctrl

* CHANNEL
xchan vin vref clk samp arm_open arm_close sen cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0
+ trim3 trim2 trim1 trim0 dec vdda 0 channel

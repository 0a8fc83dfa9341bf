.subckt channel vin vref clk samp arm_open arm_close sen cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0
+ trim3 trim2 trim1 trim0 dec vdda vss
xdac vin top clk samp arm_open arm_close held cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0 vref vdda vss dac_core
xcmp top vref clk sen trim3 trim2 trim1 trim0 dec vdda vss comparator
.ends channel

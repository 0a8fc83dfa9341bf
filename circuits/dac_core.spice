.subckt dac_core vin top clk samp arm_open arm_close held cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0 vref vdda vss

xswitch vin top clk samp arm_open arm_close held vdda vss sample_switch

xarray top bm4 bm3 bm2 bm1 bm0 bmt bn4 bn3 bn2 bn1 bn0 vss split_array

xdrivers cm4 cm3 cm2 cm1 cm0 cmt cn4 cn3 cn2 cn1 cn0 held
+ bm4 bm3 bm2 bm1 bm0 bmt bn4 bn3 bn2 bn1 bn0 vref vdda vss bp_drivers

.ends dac_core

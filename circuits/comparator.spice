.subckt comparator top vref clk sen trim3 trim2 trim1 trim0 dec vdda vss

xpreamp top vref outp outm trim3 trim2 trim1 trim0 vdda vss preamp
xlatch outp outm clk sen dec vdda vss strongarm

* WIRE LOAD ESTIMATES
* preamplifier outputs to the latch inputs, side by side
cwire_outp outp vss 2f
cwire_outm outm vss 2f

.ends comparator

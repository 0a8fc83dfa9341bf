# switch_tracking, attempt 1: the study's design point

The gate of the design point in the design review's D1 and S3: nfet_01v8_lvt 4 x 6.45 um in the isolated p-well and pfet_01v8_lvt 2 x 3.25 um in its own n-well, both half-size dummies in fixed-body wells.

- tau 1.18 ns at ss_cold against 0.8 ns, with 51.9 fF on the top plate at ff_hot and a pedestal of -2.5 to -0.7 mV.
- It misses because at a 0.9 V input and ss_cold the NMOS has only 0.72 V of gate drive against a low-Vt threshold near 0.5 V, and the PMOS needs L = 0.35 um, the shortest binned low-Vt length.

Run: study copies of the switch bench (ss_cold) and the switch_open bench (ff_hot) with this gate in the switch schematic. The copies were not kept.

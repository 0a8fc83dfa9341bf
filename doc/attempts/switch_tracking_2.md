# switch_tracking, attempt 2: a wider NMOS

The NMOS widened to 6 x 6.45 um with its half-size dummy, the PMOS as in attempt 1.

- tau 0.88 ns at ss_cold, still above 0.8 ns, with 68.2 fF on the top plate at ff_hot against the switch's share of about 52 fF of the 2.5-unit budget.
- The 50 ohm source alone sets about 0.11 ns of tau, so each further step of width buys less tau for the same capacitance.

Run: study copies of the switch bench (ss_cold) and the switch_open bench (ff_hot) with this gate in the switch schematic. The copies were not kept.

# switch_tracking, attempt 3: wider devices without a PMOS dummy

NMOS 6 x 6.45 um and PMOS 3 x 3.25 um, with the NMOS half-size dummy and no PMOS dummy, which is on in hold and alone costs about 10 fF at ff_hot.

- tau 0.84 ns at ss_cold, still above 0.8 ns, with 60.7 fF on the top plate at ff_hot.
- Reaching 0.8 ns needs about 1.3 times the width of the gate that was kept, about 63 fF at ff_hot, beyond the switch's share of the budget. The drawn core later made the budget tighter, and the kept gate went down to NMOS 4 x 6 um with a third-size dummy (tau 1.11 ns at ss_cold on the extracted core), because the residue at the opening, which reaches the codes, holds with margin.

Run: study copies of the switch bench (ss_cold) and the switch_open bench (ff_hot) with this gate in the switch schematic. The copies were not kept.

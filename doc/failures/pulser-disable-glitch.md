# pulser: pulse with SS_EN low after the pull-up reorder

When RB was moved next to PULSE in the pull-up stack, the bench showed 20 ps of PULSE area (the integral of PULSE over VDDA) in the cycle with SS_EN low, against 2.8 ps before. ENB still held the top PMOS off, but the nodes under it kept the charge from the last enabled cycle, and when RB fell at the sampling edge that charge reached PULSE before the 1 um ENB pull-down could hold it. gm_cp would have put about 2 % of a nominal pulse onto VTUNE in every cycle of FLL-only mode.

We now make RB a NAND of REF_A and SS_EN, so with SS_EN low RB stays high, the ramp stays reset and the RB pull-up never opens. The ENB inverter, its PMOS in the stack and its pull-down on PULSE were removed. The area with SS_EN low is now below 0.02 ps at every corner.

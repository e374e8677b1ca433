# pll_ctrl: outputs missing at time zero in d_cosim

With reset and the SYNC hold set by variable initialisers in the loop wrapper, the d_cosim outputs stayed at 0 V until the first REF_D edge, and SYNC never rose at all. The analog side would have seen FLL_EN, SS_EN and DZ_EN low and the dividers running free during the register load.

The Icarus shim passes on output changes only. A value set at time zero raises no event in Icarus, so the asynchronous reset in pll_ctrl did not fire and a signal that was already high at time zero (the SYNC hold) was never reported.

The wrapper now asserts reset and the SYNC hold 1 ps after time zero from an initial block. Every output then changes once near 0.13 ns and is defined from there on. The cocotb reset test still checks that pll_ctrl itself drives no unknown output during or after reset.

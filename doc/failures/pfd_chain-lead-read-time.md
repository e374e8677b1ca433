# pfd_chain: LEAD read from the wrong pair

The first chain bench read WIDE and LEAD 0.4 ns before the next REF edge, as pll_ctrl samples them. Because the bench alternates the sign of the error every cycle, LEAD read 0 for every REF-leading pair above 1 ns.

When FB leads, the DN_RAW edge that clocks the LEAD flip-flop comes before REF, while the output latch is still open, so LEAD already shows the next pair at the REF edge. The bench now reads both outputs 1.5 ns and 2.2 ns after the REF falling edge, when the latches have opened and before the next pair starts. In the loop the error keeps its sign from cycle to cycle, so this does not change what pll_ctrl sees.

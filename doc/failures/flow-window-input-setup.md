# pll_ctrl: WIDE and LEAD missed setup in the first flow run

The first run of the stock flow gave a setup slack of −2.16 ns at slow after detailed placement. Timing repair did not close it, and the run was stopped at −1.67 ns during the repair after global routing. The worst path ran from the `wide` port into `tally[4]` of the band search, 2.84 ns of logic at slow with the 5 % derate.

The SDC gave WIDE and LEAD an input delay of 9 ns, because the lead_setup row only held a LEAD change at least 1 ns before the next REF edge. The window_comp output latch passes its slave only while REF is low, so in practice both outputs change just after REF falls. The window_timing bench of the clean-clone CI run at bda14d1 read LEAD 4.68, 4.75 and 4.82 ns and WIDE 4.69, 4.76 and 4.83 ns ahead of the next edge (slow, tt, fast).

We raised lead_setup to at least 4 ns, added wide_setup with the same bound, and gave both ports an input delay of 6 ns. The RTL is unchanged. With the 6 ns delay the worst path from `wide` keeps 0.95 ns of slack at slow in the routed design, behind 3.2 ns of logic and a clock tree latency of 0.52 ns.

Both rows are measured with errors of up to 1 ns. By the latch timing that the failure note "window_comp: LEAD changed just before the REF edge" describes, a REF lead of more than about half a period lets DN_RAW rise after REF has fallen, and the outputs then change later in the cycle than the rows and the SDC assume. No bench covers that case. Such errors occur only far from lock, during the band search and early acquisition.

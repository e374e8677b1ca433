# model: the FLD held FLL_EN high where the dead zone at the pump exceeds the εL window

In the model bench's cold starts with the first loop filter, every divider phase at k = 9 and tt, and at k = 8 and slow, brought the ring onto the channel but kept FLL_EN high for the whole 25 us, so lock_time read as not locked. With the resized filter the tt case locks, and slow k = 8 still does not.

The fit of the frequency loop (pfd, level_up, fll_cp and window_comp together) puts the dead zone at the pump at 1.40 ns at tt and 1.75 ns at slow, while the WIN = 4 window (the εL code) is 1.30 ns and 1.62 ns. The pfd's own dead zone is 1.09 and 1.40 ns, and level_up drops the shortest UP and DN pulses, which widens it at the pump. The FLL stops pumping anywhere inside its dead zone, so the FB edge can come to rest between the window and the dead zone, where WIDE is set in every cycle and the FLD never counts a quiet cycle. Where the core loop's lock leaves the FB edge depends on the channel and the corner, so single channels fail.

With the sequencer of the logic part (band search, acquisition timer) in place of the band override, the same cause showed at slow and k = 9: the FLL and the core loop pulled against each other in band 3 until the 3 us timer stepped to band 2, and lock took 22.9 us.

This is the stall of the design review's finding R2. The bound it needs, a dead zone at the pump of at most 0.9 of the εL window at every corner, belongs to the pfd chain and its chain bench. The model bench shows the fix once every channel locks at every corner.

On the blocks of the band law the stall came back with WIN_L = 4: every start at k = 8 and 9 at tt, and at k = 8 at slow, stayed unlocked for 25 us, where the dead zone at the pump (1.30 ns at tt) equals the WIN = 4 window. With the chain bench's WIN_L = 7 (1.63 ns at tt with FB first) every channel locks at every corner and no start shows a loss-of-lock event.

# model: the FLD never handed off at k = 9 (tt) and k = 8 (slow)

In the model bench's cold starts every one of the eight divider phases at k = 9 and tt, and at k = 8 and slow, locked the ring on the channel but kept FLL_EN high for the whole 25 us, so lock_time read as not locked. No other channel missed.

The fit of the frequency loop (pfd, level_up, fll_cp and window_comp together) puts the dead zone at the pump at 1.40 ns at tt and 1.75 ns at slow, while the WIN = 4 window (the εL code) is 1.30 ns and 1.63 ns. The pfd's own dead zone is 1.09 and 1.40 ns; level_up drops the shortest UP and DN pulses, which widens it at the pump. The FLL stops pumping anywhere inside its dead zone, so the FB edge can rest between the window and the dead zone. WIDE is then set in every cycle and the FLD never counts a quiet cycle. Where the core loop's lock leaves the FB edge depends on the channel and the corner, which is why single channels fail.

This is the stall of the design review's finding R2. The bound it needs, a dead zone at the pump of at most 0.9 of the εL window at every corner, belongs to the pfd chain and its chain bench. The model bench will show the fix by locking at every channel once the chain meets that bound.

# div2: bench operating point lost with the master preset

The div2 bench stopped before its first time step at tt and at fast with "Transient op failed, timestep too small", after gmin and source stepping had failed on nodes of the prescaler load and of the divider (xpre.lst_n, xdut.tm, xpre.xq15.t at tt). The slow corner still ran. The bench presets the divider's master latch 20 mV off balance with an `.ic`, and its load is the real prescaler, whose clock followers have been unequal since the prescaler was given one operating point at every corner. We did not trace which node the preset fought. The core_gain bench had met the same failure with the same preset and dropped it.

The bench no longer presets the master. The sine inputs start at their peak, and the 5 ps step cap keeps the first flip from losing the time step. `signoff sim signoff/pll.toml div2` then ran at tt, slow and fast, and the divider divides up to the 8 GHz top of the sweep at every corner.

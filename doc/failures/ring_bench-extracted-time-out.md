# ring bench: time-out on the extracted ring

Once ring_core had its layout key in pll.toml, the ring bench at slow (`signoff sim signoff/pll.toml ring --corner slow`) was stopped by its 15-minute limit after 56 of its 70 runs, so it gave no figure at all. The flat extraction adds about 900 coupling capacitors to the ring, and each time step of the ring now takes about three times as long as on the schematic. The bench needed about 17 minutes a corner with three corners running side by side on this machine.

The ring bench's limit in pll.toml is now 30 minutes. The number of runs and the steps a period are unchanged, so the bench measures the same settings as before. Its CPU time in CI grows by about 35 core-minutes over the three corners, which the CPU budget (the architecture, CPU budget) does not yet hold.

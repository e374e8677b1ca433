# ring bench: time-out on the extracted ring

Once ring_core had its layout key in pll.toml, the ring bench at slow (`signoff sim signoff/pll.toml ring --corner slow`) was stopped by its 15-minute limit after 56 of its 70 runs, so it gave no figure at all. The flat extraction adds about 900 coupling capacitors to the ring, and each time step of the ring now takes about three times as long as on the schematic. The bench needed about 17 minutes a corner with three corners running side by side on this machine.

The ring bench's limit in pll.toml is now 30 minutes. The number of runs and the steps a period are unchanged, so the bench measures the same settings as before. Its CPU time in CI grows by about 35 core-minutes over the three corners, which the CPU budget (the architecture, CPU budget) does not yet hold.

The coupling capacitors were not the main cost. Magic writes every finger of a multi-finger MOS as its own instance, so the ring's MOS came out as 345 PSP instances, which merge into 49. A 8 ns free run at tt took 36.7 s on Magic's netlist and 20.3 s with each group of parallel fingers merged into one instance with m, with the same period to 1 part in 10^5. The benches now read that merged netlist (layout/merge_parallel.py, see the datasheet, Drawn ring), and the ring bench at tt took about 11.5 minutes instead of 17 to 18. Merging the parallel HBTs as well brought the free run to 13.5 s, but the kit draws an HBT's area mismatch once an instance whatever its m, so a merged pair would double the spread in the spacing bench, and the HBTs stay apart.

# loop: transistor run lost its time step with the band-law ring

With the band-law ring_core and vco_tune in the transistor deck at tt (band 11, VTUNE 1.17 V), the free run stopped with "timestep too small" at 0.51 ns, while the same deck with the previous ring had run 140 ns at the same 6.67 ps step limit (50 steps a ring cycle). ngspice named the bias core HBT, as it names the first HBT of the deck whatever fails, and the bias nodes were flat up to the failure.

The divide-by-2 and prescaler latches start from their balanced operating point and flip within about 10 ps once the ring runs, which is the failure of the div2 bench's note on its time step. A source whose breakpoints held the step to 2 ps for the first 2 ns moved the failure to 2.9 ns, and 5 ps breakpoints up to 8 ns moved it to 9.3 ns. A 5 ps limit for the whole run, with the 2 ps start kept, ran through 40 ns.

The breakpoints cost far more than they seemed to. ngspice cuts its step after every breakpoint, so with one every 2 ps the deck took 4,828 time points for its first 4 ns (230 s), against 826 points (71 s) with the 5 ps limit alone, which also ran through the start. The transistor run now steps at 5 ps at most (67 steps a ring cycle) with no breakpoint source, a third more time points than the 6.67 ps step.

A later attempt at 6.67 ps with KLU ran the first slice through at slow and fast but lost the time step at tt at 1.5 ns, and with Gear integration at tt at 18.8 ns, both named at the bias core HBT. Gear at 6.67 ps ran a whole transistor run through at slow but ran the ring about 0.5 % slower than the trapezoidal rule at 5 ps, so the 5 ps step stays.

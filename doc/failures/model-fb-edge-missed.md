# model: a cold start pumped VTUNE to the rail at k = 11

In one of the first model-bench cold starts at tt (k = 11, divider phase 0.854), VTUNE ran from 1.4 V to 2.26 V within five reference cycles and stayed there for the rest of the 25 us, with FLL_EN high and the ring 13 % fast.

The edge model placed the FB edge at a divide-by-2 phase that included the divider's delay, converted to phase at the ring frequency of each integration step. When the FLL pulled the frequency down between two steps, that target phase moved back below the phase already reached, so the counted edge was never found again. DN never rose, and UP pumped until the compliance limit.

The model now finds the counted divide-by-2 edge by its phase alone and schedules the FB edge one divider delay later in time. A test pulls the ring in from 10 % slow and 10 % fast with the FLL alone and checks the mean frequency over the last 100 cycles.

# Operating points lost at the crossings

Five runs of the crossing set found no operating point or lost the time step, all in decks that hold HBT cells:

| bench | crossing | where it stopped |
|---|---|---|
| core_gain | ss_bcs | transient operating point, initial time point at the bias core HBT (xbias.xq2a) |
| core_gain | ff_wcs | the same |
| gm_cp | ff_wcs | first DC sweep (static gm), operating point at xbias.xq2a; every later analysis of the run converged |
| prescaler_count | fast_hot_low | transient operating point at every input frequency, at the prescaler's clock follower (xdut.xq1) |
| bias_start | ss_bcs | the 0.3 µs supply ramp, time step lost at 258 ns at the Vbe multiplier (xq3), after the first ramp had settled in 0.42 µs |

Each run printed the "temperature limiting function received NaN" message first. The bias note on that message finds it harmless where every cell has a well-posed operating point, because ngspice goes on with gmin stepping. The bias bench itself converged at all four crossings, and the same benches converged at the other crossings. The bias_start run uses uic, so it has no gmin stepping to fall back on.

A copy of the prescaler_count deck at fast_hot_low cut down to one operating point at 2 GHz failed the same way in about 20 s. The inputs were not balanced there (0.37 V apart at time zero), so this is not the balanced-clock case of the prescaler note, and when the DC solution failed every node, the IB source fed from the rppd included, was left at NaN.

We did not find out here whether these are cells without a well-posed operating point at these crossings (as the prescaler was with a balanced clock) or the solver alone. The crossings put slow transistors against fast passives or the reverse, which moves the ΔVbe/R currents of bias against the HBT junctions and the prescaler's offset against its tail currents. No fix was made, and the runs are listed as pending.

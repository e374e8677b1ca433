# prescaler: bench operating point did not converge

The first prescaler bench drove the cell from a real div2 and loaded CLKO with a toggling kit flip-flop. The transient operating point failed with "timestep too small" in several cases: whenever the div2 master was preset with .ic, at the slow corner with MC held high, and at tt with gmin raised to 1e-10 S. Every time, ngspice named the div2 clock follower. With the clock at rest, the div2 latches, the four prescaler latches and the flip-flop all have balanced DC solutions, and Newton could not settle all of them at once. Starting from zero with ramped supplies (uic) avoided the failure, but 20 uA then needed more than 10 ns to charge the mirror gates.

The bench now drives the prescaler from pulse sources at the div2 output levels (VDDA and VDDA-0.37 V, 40 ps edges) through 530 ohm, the div2 load resistance, with the sspd capacitance on each side. The flip-flop is held in reset for the first nanosecond. The div2 bench still runs the real prescaler as its load.

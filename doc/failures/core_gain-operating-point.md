# core_gain: transient operating point failed

The bench first preset the div2 master latch with `.ic`, as the div2 bench does, so the divider would not start at its balanced point. With the whole chain in one deck (bias, ref_buffer, div2, prescaler, sspd, pulser, gm_cp) the transient operating point then failed at tt -40 C, slow and fast. The plain `op` converged at the same corners, so the preset was what the solver could not meet.

We removed the preset. The sine input resolves the balanced divider within the two warm-up cycles, and the 5 ps step cap keeps the start from losing the time step. Without the preset, the tt 27 C point still failed once KLU was selected, because the bias cell needs several hundred Newton steps from the all-zero start and ngspice then fell back to gmin and source stepping. With `.option itl1=1000` the operating point converges directly at all seven points, with KLU and with the default solver.

# div2: transient lost its time step at low input frequency

The divider bench stopped with "timestep too small" at 1.2 GHz input (tt, slow, and fast at 125 C), always naming the clock follower Q1, while every higher frequency ran. At 1.2 GHz the bench step was 16.7 ps, longer than the 10 ps in which a latch regenerates. When the master flipped inside one step, Newton did not converge and trap halved the step down to 1e-23 s. Starting from the balanced DC point of the latches made it more likely, because the first flip happens within the first cycle.

The bench now caps the step at 5 ps for every run, starts the input sines at their peak and presets the master 20 mV off balance. No setting of reltol, abstol or gear fixed it alone.

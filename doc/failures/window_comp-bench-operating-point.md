# window_comp: no operating point at slow and -40 C

The window_comp bench stopped at slow, -40 C before its first transient: gmin stepping and source stepping both failed, and only the second run of the deck (WIN 10) went on. The same decks had converged at tt, slow and fast, though at tt only after source stepping.

The bench holds two dfrbp_1, two dllrq_1 and the two pfd flip-flops, all of which have more than one stable state with the supply on, and at -40 C the solver could not pick one from the all-zero start.

The pfd, window_comp and swallow_counter benches now ramp VDDD up from 0 V over 2 ns, so the operating point is the trivial one with every node at ground, and SYNC or the first pair sets the state. The supply level that the measures use is read at 10 ns.

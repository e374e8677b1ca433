# sweep: settling run at k = 8 and fast never locked

In the settling sweep the run at k = 8 and the fast corner (band 0, PW 3, VTUNE preset 1.408 V) did not lock. The divide-by-2 phase turned by about 24° a reference cycle from the sixth live cycle to the end, so drift_ps read 571 ps, the spur −44 dBc and model_error_pct 209 %. Its step_deg of −151° is measured against a settled phase that the run never reached.

WIDE stayed high at every REF edge from reset to 205 ns, while the stand-in sat exactly on the channel with the sampler 20° from its zero. In the runs at tt and slow at k = 8 and at tt at k = 15, WIDE fell within eight cycles of the first REF edge, and every other run of the sweep handed off at 145 to 155 ns, before the core loop started at 185 ns. Here the detector counted no quiet cycle, so FLL_EN was still high when the core loop started. In the first live cycle VTUNE fell by 33 mV (2.5 mV at tt, same channel), which put the ring about 0.9 % below the channel, beyond what the core loop pulls in. WIDE fell at 215 ns and FLL_EN at 285 ns, but VTUNE then hovered near 1.38 V with the sampler's held difference swinging between its peaks.

So at fast and k = 8 the FB edge of a ring on the channel lies outside the εL window. The PFD's dead zone at the pump is 0.94 ns at fast, just above the 0.83 ns that half a divide-by-2 period at k = 8 plus the divider's spread needs (architecture, Frequency loop, FLD and handoff), and εL is about 1.2 ns there (dead_zone_ratio 0.81). The settling run's prescaler and counter are the stand-in's event-driven logic, so its FB edge does not carry the transistor dividers' delay, and the run does not tell whether the circuit has the same offset. The model's cold starts at k = 8 and fast lock within 5.84 µs with pll_ctrl's reset FLD_M of 160.

Not fixed yet. The next run is the settling deck at k = 8 and fast with the FB edge saved against REF_D, to find how far outside the window it sits, and the same point on the pfd_chain and transistor dividers. If the circuit has the offset, the εL code or the dead zone has to be set from k = 8 at fast as well as from k = 15 at slow.

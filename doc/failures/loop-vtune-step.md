# loop: VTUNE step at the end of the free run did not hold

The transistor run first stepped VTUNE at the end of its free run, from the fitted preset to the level that its own first slice asked for, and then opened the preset switch. At tt the step was from 1.394 to 1.338 V one nanosecond before the switch opened. Within 20 ns of the opening VTUNE was back at 1.385 V, and the ring ran at 3.026 GHz through the ten live cycles, 0.85 % fast, so the sampled error slipped through the whole S-curve.

The preset switch holds the VTUNE node, which carries C2. C1 sits behind R1 (2.6 kΩ and 40 pF, 104 ns) and still held the old level when the switch opened, so the two capacitors shared their charge and VTUNE moved most of the way back.

The transistor run now runs its deck twice. The first run stops at the end of the free run and gives the frequency that the fitted VTUNE yields there. The second run starts again from its operating point with the corrected VTUNE, so C1 starts at that level too, and it goes on through the ten live cycles after the bench has set the REF delay from its own free run.

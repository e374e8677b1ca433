# jitter: kick shifts read against a drifting free run

The ISF is read from one transient with 20 charge kicks and no reference run. Each kick's shift is the step it leaves in the edge times against the free-running ring. The ring's period is not steady over such a run. At slow, band 13, it fell from 333.5 to 332.6 ps over 34 ns on the extracted ring and from 332.7 to 330.9 ps over 40 ns on the schematic ring, a drift several times the largest kick shift. On the schematic ring, with a run of 24 kicks and a reference run without them, shifts read against a quadratic drift missed the reference by up to 1.3 ps. With a fifth-degree polynomial in time fitted together with the steps they agreed within 0.015 ps rms, and the bench now fits that.

Two more faults showed while the fit was built:

- The kick times were first computed from 1/(3 GHz) while the deck spaced its kicks from a period parameter of 333 ps. The phases assigned to the kicks drifted by 1.2 ps a kick, and kicks at the same nominal phase gave shifts up to 0.5 ps apart. The kick times are now computed from the same period string that the deck receives.
- Each edge's cycle number was first found by rounding its time over the period. Falling edges sit half a period from the rising ones, so the drift moved some of them across the rounding boundary and broke the fit. Edges are now counted one cycle apart within each signal, and a gap outside 0.5 to 1.5 periods fails the bench.

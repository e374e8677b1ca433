# div2: latch current followed the clock

The first divider used 10u/1u hv NMOS units for the tail mirrors, chosen for output resistance. At 3 GHz the output swung 0.48 V single-ended instead of the 0.38 V set by the load and tail current, and the latch levels sagged through every hold phase.

The common emitter node of each clock pair moves by about half the clock amplitude at twice the clock rate. With roughly 200 fF of drain junction and overlap capacitance on that node, the tail delivered up to 0.35 mA of extra current on every edge. The larger swing then forward-biased the hold pairs (Vbc near 0.45 V), so they partly saturated and let the held level drift.

We changed the mirror unit to 2u/0.5u, which cuts the tail node capacitance by about four, and lowered the latch loads to 504 ohm (0.25 V static swing). The hold pair Vbc now peaks at 0.27 V at tt and 0.36 V at slow.

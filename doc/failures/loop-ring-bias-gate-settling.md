# loop: ring frequency crept up for 100 ns at constant VTUNE

In the transistor run and in the old ring fit, the ring kept speeding up long after the operating point with VTUNE held by a source. At tt in band 6 and VTUNE = 1.39 V it ran at 3.017 GHz 2 ns after the kick, 3.025 GHz at 40 ns, 3.029 GHz at 100 ns and 3.031 GHz at 140 ns, while the VDDA current fell from 17.35 to 17.00 mA. vco_tune's two tail currents into ring_core did not move in the fifth digit, the bias outputs were still, and the HBT thermal nodes of the ring stages settled within about 40 ns (the kit's rth·cth is about 5 ns).

The slow node is IB inside ring_core, the gate of the tail mirrors of the eight phase buffers and the four tap pairs. One 5u/1u diode at 20 µA holds 500 unit devices of the same size (50 in each buffer tail, 25 in each tap tail). When the ring starts, the tail drains swing at twice the ring frequency and pull the gate about 5 mV up through their gate-drain capacitance. The diode then discharges it with a time constant of 65 ns (fit of v(ib_ring) from 5 to 60 ns, final value equal to the operating point, 0.8939 V). While the gate is high, the buffers draw more current and load the ring stages with more base charge, so the ring runs slow.

With IB held at its operating-point value by a bench source, the same deck ran at 3.0322 GHz from 20 ns on and moved by less than 0.1 MHz up to 60 ns, which confirms the node.

The transistor run lets the ring run free for 40 ns with SS_EN low, measures the frequency in three 6.5 ns windows at the end of its first slice, and sets VTUNE for the middle of the ten live cycles from an exponential fitted to them. At tt the ring then ran 0.05 % fast over the live cycles, and the sampled error grew from 0.4° to 25° of the ±28° linear range, so there is little margin. The fix belongs in ring_core: a faster IB node (a larger reference current with a smaller mirror ratio, or a follower on the mirror gate) would remove the drift and let the free run end after the thermal settling, at about 20 ns.

The band-law ring_core moved the buffer and tap tails to a 3.35u/0.5u unit at 38.5 uA in the IB diode (20 uA from the bias cell and 18.5 uA of Vbe/R from the cell's own replica), with 168 units on the gate instead of 500. In the transistor deck at tt (band 11, VTUNE 1.17 V, 5 ps steps) the IB gate is kicked 2 mV when the ring starts and settles with a time constant of about 4 ns, and the ring frequency, read in 4 ns windows, rose 2.2, 2.4, 1.5, 0.8, 0.4, 0.2 and 0.1 MHz from one window to the next, about 6 ns a time constant with the HBTs' thermal settling. At 20 ns about 0.7 MHz (0.02 %) is left, which the three-window fit of the first slice takes up. The free run therefore ends at 20 ns, and ring_core needed no further change for it.

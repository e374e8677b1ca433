# vco_tune: operating point lost at full steering

With the gain cell in place the operating point failed at band 8 with VTUNE at 0 V at tt. Fully steered to the latch, the gain cell's amplifier output carries about 0.2 uA, so the SUM_A mirror diode sat near VDDA with almost no conductance, and gmin and source stepping both gave up. Each of the gain cell, the ring_core replica loop and the bias cell alone converged, so the failure needed all three.

A 2 uA sink now keeps SUM_A conducting (the band sinks were each cut by 2 uA to keep the band currents), and 1 uA sinks keep the gain-cell diodes conducting when the fine pair is fully steered. All 96 settings (16 bands, VTUNE at 0, 0.9, 1.2, 1.4, 1.7 and 2.5 V) then converged from a fresh start at tt, slow and fast.

Note that the DC sweeps used to size vco_tune failed at the slow corner with KLU and rshunt=1e12 together, and passed with either alone.

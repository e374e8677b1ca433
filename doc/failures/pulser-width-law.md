# pulser: width law fell as 1/T

The pulser charged its capacitor DAC from 5 x IB (PTAT) up to VMID, so tau_pul fell as 1/T (1.40 ns at -40 C and 0.73 ns at 125 C against 1.04 ns at 27 C, PW 8, tt). The law was chosen to cancel a sampler slope that was expected to rise as PTAT. The sampler slope is set by its tracking bandwidth instead and stays between 0.44 and 0.51 V/rad over temperature at tt in the core_gain bench.

The 1/T width therefore went straight into the core loop gain, and more than in proportion, because the gm_cp output current is still rising during the pulse. With the same gm_cp (R1 1u x 10u), beta_cp at tt fell from 3.27 uA/rad at 27 C to 2.21 uA/rad at 125 C. The ring's Kvco/f also falls with temperature (20.8 %/V at -40 C, 16.4 at 27 C, 12.6 at 125 C near 3.1 GHz), so the two errors add up instead of cancelling.

We now compare the ramp with VTH = IB x RTH, made by a copy of IB in an rppd resistor (1u x 256u) with a 150 fF cap_cmim on the node. The ramp current and the threshold follow the same PTAT current, so tau_pul = C x RTH / 5 holds over temperature and follows the R x C corner. At PW 8 the pulse is 1.036 ns at tt, 1.044 ns at slow and 1.020 ns at fast. Over temperature at tt it still moves from 1.215 ns at -40 C to 0.898 ns at 125 C, about half the old spread. At 125 C (tt) beta_cp is 2.95 uA/rad, against 2.21 uA/rad with the old law. VREF stays on the port list but is no longer connected inside the cell.

# pulser: fixed delay swamped the ramp

In the first cut the comparator fed an inverter and a NAND3, and PULSE came from an inverter after that. From the ramp crossing VREF to PULSE falling took 0.66 ns, and the x5 ramp mirror (5 x 8u/1u) put about 40 fF of drain on the ramp node. PW = 0 gave 1.2 ns instead of 0.7 ns, and only about half of the width came from the PTAT ramp, so tau_pul no longer scaled as 1/T.

We gate PULSE with one NOR3 (REF_A inverted, the comparator output and SS_EN inverted), whose pull-down NMOS is driven by the comparator output directly. The comparator tail went from 60 to 80 uA, and the ramp mirror was cut to 5 x 2u/0.5u. The crossing-to-end delay is now about 0.48 ns, and C0 could shrink to 3.8 x 3.8 um, so PW = 0, 8 and 15 give 0.69, 1.04 and 1.34 ns at tt.

# prescaler: CLKO stopped toggling at slow and -40 C

At the slow process corner and -40 C the prescaler still divided at 2.35 GHz, but CLKO only swung from 0.32 V to 1.16 V and the kit flip-flop on CLKO never toggled. The hv PMOS pair of the converter had about 1.2 V of gate drive at that corner, so the 0.32 V input steered only a small part of the tail, and NA and NB moved by 0.1 V. X then reached only 0.91 V in each half period, which the 1u NMOS of the skewed output inverter could not turn into a low level.

We widened the PMOS pair from 8u to 16u and the inverter NMOS from 1u to 1.5u. At the same point X now swings from 0.04 V to 1.03 V and CLKO from rail to rail.

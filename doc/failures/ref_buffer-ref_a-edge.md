# ref_buffer: slow REF_A edge

The first cut drove REF_A from an 18u/9u hv inverter after a x3 taper, with the shifter's 12u hv NMOS gate hanging on a 2u/1u lv inverter. Into 60 fF the 20-80 % edge was 79 ps at tt and 115 ps at slow, against 60 ps, and REF_A lagged REF by 0.72 ns at tt.

We gave MN1 its own 8u/4u lv predriver, widened the shifter to 16u and changed the output chain to 4u, 20u and 48u PMOS (x5 taper). The edge is now 57 ps at tt, 43 ps at fast and 80 ps at slow. Wider drivers did not help further, since the hv output stage is then limited by its own drain capacitance at ss and 125 C, so the slow corner still misses 60 ps by about 20 ps.

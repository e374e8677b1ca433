# ring_core: replica transistor above its Vce rating

In the Vbe/R replica of ring_core, Q17's collector sits two Vbe above ground, because it drives the base of the follower Q18. At the fast corner (2.625 V, -40 C) that is 1.61 V, above the 1.6 V rating of npn13G2.

A 50 kohm rhigh between Q18's base and Q17's collector now drops about 0.45 V, so Q17 sees 1.18 V at the fast corner and 0.76 V at the slow corner, where it is still well out of saturation.

# ring_core layout: complement straps drawn over each other

The first DRC run of the drawn ring reported contact-bar errors (CntB.a1, CntB.b, CntB.b2 and CntB.h1) between the phase buffer rows. The two rsil straps of each slice, 2 um wide, had been placed 1.5 um apart, so their heads overlapped and the merged contact rows read as bars.

The straps now stand 4 um apart (x + 2.5 and x + 6.5 in each slice), each on its own pair of Metal4 drops.

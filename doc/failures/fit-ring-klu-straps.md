# Fit decks: no operating point of ring_core with its straps under KLU

After the complement straps went into ring_core, the clean-clone CI run stopped the model and loop benches at tt in the ring fit. At the tenth tail-current point (0.199 mA amplifier, 0.050 mA latch) every operating-point method failed with KLU, with a singular matrix reported at the internal node of a strap (xring.xr15), so the point read 0 Hz. The same point without the straps gave 3.670 GHz. The slow and fast fits converged.

The ring, ring_drift and spacing benches already run ring_core on Sparse 1.3, because KLU made the operating point depend on earlier runs. The four fit decks that hold ring_core (ring, ring_timing, vco_tune and vtune) now set Sparse as well. With it the failing point gives 3.671 GHz with the straps.

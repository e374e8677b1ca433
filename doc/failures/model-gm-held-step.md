# model: sampler gain from the static gm overstated the loop gain

The first way of fitting the core loop multiplied the sampler's S-curve by gm_cp's charge per held volt, measured with the hold nodes at a steady level. With a held value that stays put while the sampler tracks, gm_cp gave about 180 fC/V for a 1 ns pulse at tt, close to its static 179 fC/V. The core_gain bench, which walks the real divide-by-2 past the sampling edge, reads only 70 fC/V.

The difference is the waveform that the hold nodes follow before the edge. While REF is low they track the 1.5 GHz divide-by-2 output, so gm_cp's input pair sees a signal that averages to about zero and then steps to the held value at the sampling edge. The pulse starts 0.3 to 0.4 ns later, before the pair has settled. Near the lock zero the held value comes right after a steep edge of the divider, which makes the shortfall largest where the loop works.

The gm deck (benches/fit/gm.spice) now drives the sampler from a stand-in of the divide-by-2 with the swing and zero-crossing slope of the real divider at that corner, walks the sampling phase once round the cycle, and fits the charge slope at the charge's own zero. At tt it gives 30.7 fC/rad (3.07 uA/rad), against 3.26 uA/rad on core_gain. A held step from a steady level is therefore not a fit of this loop, and the model takes its charge gain from the walk.

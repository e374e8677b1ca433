# loop: settling run started off the channel and slipped cycles

The first settling run of the new form (tt, band 6, 65 reference cycles) never locked. Its phase error at the first live edge was 157° instead of 20°, the divide-by-2 slipped a whole cycle in the first ten cycles, and the held difference then sat near +280 mV, on the flat top of the S-curve, for the rest of the run. VTUNE crept up by about 0.3 mV a cycle and the drift over the last 20 cycles was 123 ps.

There were three causes:
- The VTUNE preset came from the ring fit deck, where vco_tune sees its own bias. In the loop deck the same VTUNE gave a latch share of 0.2054 instead of the fit's value, so the stand-in ran 0.26 % below the channel, outside the core loop's lock-in range.
- The controller raised SS_EN right after reset, so the preset switch opened at 0.13 ns while the bias was still settling from its operating point (the latch share moved from 0.48 to 0.20 in the first 40 ns) and VTUNE fell to 1.32 V.
- The stand-in's phase ran from time zero, so the frequency error of the first 55 ns (register load) moved the starting phase by far more than the 20° step.

The stand-in now holds its phase still and tracks its latch share until the bench raises loop_live (SS_EN high and SYNC low). From then on its frequency is the channel plus the fitted curve's change from the share at that instant, so every run starts exactly on the channel and 20° ahead of the sampler's zero, which is the start that the model's phase step takes. The preset switch opens at the same instant. The controller now keeps SS_EN low until the override band's acquisition starts, after START, BAND_OVR, FLD_M and CHANNEL have been written.

With the ring fit of model/fit.py, whose frequency depends on both tail currents and not only on their ratio, the next run slipped a cycle again. The band is written through the registers about 35 ns after reset, and vco_tune's outputs then settled with a time constant of about 12 ns, so the stand-in still sped up by 2.5 MHz in the 40 ns after the start. The core loop now starts at the first REF edge after 100 ns with SS_EN high and SYNC low.

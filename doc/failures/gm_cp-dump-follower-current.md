# gm_cp: dump follower ran out of current

After gm was raised to 80 uS, a 1 ns pulse at vd = -0.3 V delivered -38.9 fC and one at +0.3 V delivered +34.0 fC, where the static current of 23.4 uA predicts about 24.5 fC either way.

Between pulses the output node is parked on the dump node, which a unity-gain follower holds at V(OUT). The follower tail was 20 uA, less than the 24 uA the output now dumps at full scale, so the dump node fell away from V(OUT) and the stored charge on the output node was delivered onto OUT at the next pulse.

We raised the follower tail to 50 uA (m=5) and widened its loads to 10 um. The charges are now -26.0 and +25.6 fC at tt.

# sspd: flat S-curve with large hold caps

The first sampler used 100 fF cap_cmim holds behind 8 um PMOS switches. On the bench the held differential against sampling phase came out nearly sinusoidal, with a slope of only 0.24 V/rad at the falling zero instead of the 1.7 V/rad the loop was sized for.

The tracking time constant sets the slope, not the input edge. The div2 output has about 400 ohm of source resistance and the switch adds about 800 ohm, so with 100 fF plus the gm_cp input and switch parasitics the hold node follows the divider with a time constant well above 100 ps, against a 40 ps edge. Wider switches did not help, because their own channel charge, junctions and clock kick grew faster than their resistance fell (12 and 16 um were both worse than 8 um). A clean ideal switch with 300 ohm and 40 fF still reached only 1.2 V/rad, so 1.7 V/rad is out of reach with this source.

We cut the holds to 10 fF, where kT/C is still below 0.4 mV per side, shrank the gm_cp input pair so it loads each hold node with 13 fF instead of 48 fF, and kept 8 um switches. The slope is now 0.49 to 0.67 V/rad over the corners with the bench source and 0.47 V/rad at tt behind the real div2. gm_cp was raised from 27 uS to 94 uS to keep beta_cp near 4.7 uA/rad.

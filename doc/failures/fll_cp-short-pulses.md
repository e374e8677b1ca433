# fll_cp: 0.3 ns pulses lost at the slow corner

At the slow corner a 0.3 ns UP pulse delivered 0.04 fC and a 0.3 ns DN pulse none, although level_up is specified down to 0.3 ns.

The enable gates were minimum 1u NANDs followed by drivers for the 64 um and 20 um source switches. At ss and 125 C the NAND pull-down (two series devices) and the first driver stage were slow enough that the pulse was absorbed before it reached the switch gates.

We doubled the NAND devices to 2 um and grew the first UP driver to 6u/3u. A 0.3 ns pulse now gives 136 fC up and 176 fC down at slow and 274 and 242 fC at tt.

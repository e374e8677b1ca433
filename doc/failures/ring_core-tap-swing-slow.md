# ring_core: tap swing at slow

After the latch reference moved above PTAT and the stage loads lost part of their rhigh, the ring bench at slow gave the ÷2 tap a swing of 0.4535 V, just over the 0.45 V ceiling, while tt and fast stayed at 0.417 V and 0.392 V. The tap's loads had been sized like the phase buffers' for 0.36 V, but the tap drives only the div2 input and its swing sits about 5 % above the phases'.

The tap and dummy-tap loads were shortened from 2.79 um to 2.70 um (about 790 to 770 ohm). The ring bench then gave 0.366 to 0.444 V at slow, 0.356 to 0.409 V at tt and 0.343 to 0.384 V at fast, with every band-law row unchanged.

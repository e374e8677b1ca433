# Band edge read as zero in the ring bench

The ring bench times each setting over a window set from the previous result, to keep about 50 steps a period without wasting time at the high bands. Going from the high edge of one band to the low edge of the next, or from band 15 back to band 0 for the sweeps, the window was too short for the slower setting, the second crossing was never found and the band edge was printed as 0 Hz.

Each setting is now repeated up to twice with the estimate halved when no period is found, and every sweep starts from 0.8 of its own band's low edge. A setting that still finds no period prints 0, which the range and overlap figures then reject.

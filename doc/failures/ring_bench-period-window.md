# Band edge read as zero in the ring bench

The ring bench times each setting over a window set from the previous result, to keep about 50 steps a period without wasting time at the high bands. Going from the high edge of one band to the low edge of the next, or from band 15 back to band 0 for the sweeps, the window was too short for the slower setting, the second crossing was never found and the band edge was printed as 0 Hz.

Each setting is now repeated up to twice with the estimate halved when no period is found, and every sweep starts from 0.92 of its own band's low edge, near the clamped frequency at 0 V. A setting that still finds no period prints 0, which the range and overlap figures then reject.

The first point of each sweep also read up to 0.07 % high, because it was timed from the estimate and the others from their neighbours' results, with a different time step. In the clamped region this showed as a frequency that fell by about 1 MHz from 0 to 0.1 V. The 0 V point is now run twice and only the second is printed.

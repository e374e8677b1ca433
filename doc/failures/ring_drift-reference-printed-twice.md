# ring_drift: 27 C frequency printed twice

The drift bench first runs each band at 27 C from a rough guess that lies below the band at every corner, only to find the frequency. The first version printed that result and then the rerun, which uses the result as its guess, under the same name (f_b08_27_ghz = 3.253 and then 3.263 GHz at tt). The first run had about 80 steps a period at band 8 and timed a slightly different settling state, so the two values differed by 0.3 %, and a checker that judges every printed value would have seen both.

The 27 C frequency is now printed once, after the second pass. That pass reruns the band with the found frequency as its guess, and skips the rerun only when the first result was within 10 % of its guess. The -40 C and 125 C runs take the 27 C result as their guess, so every printed figure comes from a run with close to 50 steps a period.

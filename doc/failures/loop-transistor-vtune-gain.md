# loop: transistor run ran 0.14 % fast at slow after its VTUNE correction

At slow the fit put 3.0 GHz at VTUNE 1.446 V in band 13, and the transistor deck ran at 2.9215 GHz there, 2.6 % low. The correction with the fitted gain (0.517 GHz/V) moved VTUNE to 1.598 V, where the deck ran at 3.0076 GHz, so the deck's own gain over that step was 0.565 GHz/V, 9 % above the fit's. The ten live cycles then ran at 3.0042 GHz, 0.14 % fast, and the sampled error walked out to 75°. At tt the same correction was 49 mV and landed within 0.08 %.

When the second free run still misses 3.0 GHz by more than 0.03 %, the bench now closes it, takes a secant step from the two free runs, and runs the deck once more from its operating point. transistor_secant_runs prints whether it did.

The secant run has since been dropped, and the bench makes one correction from the first slice. At slow, with the extracted ring and the first slice 3.0 % low, the deck's gain over the 196 mV step was 16 % above the fit's, and the free run landed 0.40 % fast (commit ff43529). At tt and fast the deck's gain was 2 and 7 % below the fit's and the free runs landed within 0.02 %. The one correction is therefore good enough only once the ring fit lands within the 0.3 % of the fit_error_pct row.

# loop: core loop too slow to settle inside the run

In the settling run at tt the FLD handed over at 265 ns, but the PH0 edge delay after each REF edge was still moving by 50 ps over the last 20 cycles at 600 ns, so drift_ps failed. Before the handoff the ring sat about 1e-3 off frequency, inside the PFD dead zone, and the core loop pulled it in slowly. After that the loop rang with a period of about 0.5 us.

The core loop gain was below the plan. The sampler slope with the real div2 is 0.47 V/rad and gm_cp gave 100 fC/V per 1 ns pulse, so beta_cp was 4.7 uA/rad. Kvco at band 6 is about 0.5 GHz/V (17 %/V against the planned 27 %/V). beta_cp.Kvco was then about 1.5e4 A/(V s) against the planned 2.4e4, which gives omega_n near 2.2 MHz and about 400 ns to settle from 100 ps to the 2 ps window.

We shortened the degeneration resistor R1 of gm_cp from rppd 1u x 40u to 1u x 10u. At tt the static gm went from 94 to 172 uS and the charge per pulse from 100 to 179 fC/V, so beta_cp is about 8.4 uA/rad and beta_cp.Kvco about 2.6e4 A/(V s). The PW code stays at 8. The pair is now less linear, with 71 % of the small-signal gain left at +-0.3 V of held difference (95 % before), which only matters during pull-in.

A PW code of 15 (about 1.35 ns) through the wrapper's `+pw` plusarg would add another 35 % if more gain is needed.

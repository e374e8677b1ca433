# Fits: ring fit off the loop deck by up to 3 %

At the VTUNE that the ring fit gave for 3.0 GHz, the transistor deck's first free run ran at 2.9704, 2.9096 and 2.9934 GHz at tt, slow and fast (−1.0, −3.0 and −0.2 %, loop bench on the extracted ring at commit 3cb7a3c). The bench corrected VTUNE by up to 0.18 V, and at slow it still needed a secant run. The model's band curves were high by the same share, about a third of a band step at slow.

## Cause

We split the difference at slow with single runs of the extracted ring at the tail currents where the fit put 3.0 GHz (band 13, VTUNE 1.422 V, 243.9 and 33.3 µA), each 20 ns at the loop deck's 5 ps step, with the frequency read in 2 ns windows. These were scratch decks run outside the repository at commit 69dc546.

| deck | 2 to 4 ns (GHz) | 18 to 20 ns (GHz) |
|---|---|---|
| ideal tail sources, 30 fF on each tap node (the fit's loads) | 2.9141 | 2.9211 |
| vco_tune's mirrors, 30 fF on the tap | 2.9142 | 2.9212 |
| vco_tune's mirrors, div2 on the tap | 2.9029 | 2.9101 |
| ideal tail sources, div2 on the tap | 2.9028 | 2.9100 |
| the same with the prescaler on div2's outputs | 2.9028 | 2.9100 |

- The fit's polynomial put 3.000 GHz at these currents, 2.7 % above the ring with the fit's own loads. At three of the fit's own points (band 5 at 2.3 V, bands 10 and 15 at 0.3 V) the short runs agreed with runs of 10 to 16 ns at the same currents within 0.25 %, so the error is the polynomial between its bands (it is fitted at bands 0, 5, 10 and 15), not the timing of the runs. It misses the points themselves by at most 0.6 %.
- div2 on the tap slows the ring by 0.38 % against the 30 fF that stood for it.
- The frequency creeps up by 0.24 % from 3 to 19 ns as the HBTs' thermal nodes and the buffers' bias gate settle. Only the first period after the kick runs fast.
- vco_tune's mirrors and the prescaler behind div2 change nothing in the fourth digit.
- A 6.67 ps step gives 0.06 % less than 5 ps, and div2 loses the time step at 10 ps.

## Fix

The short runs of the ring deck still give the shape of the fit. A second deck, ring_settled, then runs the ring with div2 on its tap (biased from the bias cell, as in the loop deck) for 19 ns at 5 ps, at the tail currents where the short runs' fit puts 3.0 GHz in the band nearest VMID, and times it over its last 4 ns. The fit is scaled onto that run. The deck fails when the ring still drifts by more than 0.1 % from the 4 ns window before, and the fit fails when the scale is more than 5 % from 1. When the scaled fit moves 3.0 GHz into another band or by more than 50 mV of VTUNE, the settled run is made once more at the new point, because the polynomial misses each band by its own share.

The settled run matched the loop deck's first free run at the same currents to within 0.01 %: 2.97073, 2.9097 and 2.99342 GHz at tt, slow and fast against 2.9704, 2.9096 and 2.9934.

## Result

First free run of the transistor deck at the fitted VTUNE, from `fit_blocks` and `free_run` of the loop bench driven by a scratch script, with the extracted ring_core in the cell netlist. The tt and fast runs were made before the settled run could be repeated, but their points moved by 45 and 7 mV within their band, so it would not have been.

| corner | band, VTUNE before | first free run before (GHz) | band, VTUNE now | first free run now (GHz) | commit |
|---|---|---|---|---|---|
| tt | 11, 1.179 V | 2.9704 (−1.0 %) | 11, 1.224 V | 2.99924 (−0.025 %) | 6415c97 |
| slow | 13, 1.422 V | 2.9096 (−3.0 %) | 14, 1.279 V | 3.00111 (+0.037 %) | 4a089b7 |
| fast | 8, 1.361 V | 2.9934 (−0.2 %) | 8, 1.368 V | 2.99962 (−0.013 %) | 6415c97 |

At slow the first scaled fit moved 3.0 GHz into band 14 at 1.243 V, where the deck ran at 2.98270 GHz (−0.58 %, commit 6415c97), which is why the settled run is now repeated at a new point. Repeated there, it gave a scale of 0.9643 against 0.9699 in band 13.

The model bench on the extracted ring at commit 4a089b7 (`signoff sim signoff/pll.toml model --corner X`), from which model/corners.py was retyped, kept its rows met with the PW_TABLE as it stands.

| row | tt | slow | fast |
|---|---|---|---|
| lock_time, worst channel (µs) | 5.715 | 5.675 | 5.835 |
| bandwidth (MHz) | 4.95 to 5.55 | 4.71 to 5.68 | 4.67 to 5.28 |
| phase_margin, least (°) | 59.0 | 58.7 | 56.8 |

The jitter estimate of the same slow run locks in band 14 and gave 3.44 ps, against 4.65 ps in band 13 before. `make model-design` on the retyped sets proposes PW codes one step lower in most bands (3, 2, 2, 2, 3, 3, 3, 3, 3, 4, 4, 5, 6, 6, 6, 4 from band 0). The table was not changed, because every row holds with it and the loop bench reads it too.

The scale applies to every band, so the bands far from 3.0 GHz keep the polynomial's own error and take the scale as well. At slow the band 15 point at VTUNE 0.3 V is now about 3 % low. A fit form that follows the ring between its bands would remove both the scale and the repeat.

# ring bench: a VTUNE ramp lags the static curve

To cut the ring bench's 70 runs a corner, each band was to be read from one slow VTUNE ramp. The ramp was tried on band 8 at tt on the extracted ring, in a copy of the ring bench's deck (`signoff sim signoff/pll.toml ring --corner tt` at commit e3881c4) with 0 V sources in ITUNE_A and ITUNE_L. It read every point low:

| VTUNE (V) | static run (GHz) | ramp at 20 mV/ns (GHz) | ramp error | VTUNE at which the ramp reached the static frequency |
|---|---|---|---|---|
| 0.9 | 2.25211 | 2.19470 | −2.55 % | 1.032 V |
| VMID − 0.1 | 2.41987 | 2.34893 | −2.93 % | 1.323 V |
| VMID + 0.1 | 2.53459 | 2.46627 | −2.70 % | 1.525 V |
| 1.7 | 2.69508 | 2.62917 | −2.45 % | 1.838 V |

The ramp ran from 0.6 to 1.9 V in 65 ns after 3 ns at 0.6 V, and each period was placed at the VTUNE of its middle. The frequency lagged by 6.1 to 6.9 ns, so no single delay corrects it to better than about 0.4 %.

A VTUNE step from 1.3 to 1.4 V in the same deck gave the cause. vco_tune's currents settle with a mean delay of 2.9 ns (63 % after 2.7 ns, 99 % after 6.8 ns), and the ring's frequency follows with a mean delay of 5.9 ns (63 % after 6.7 ns, 90 % after 11.9 ns, 99 % after 20.5 ns). The ring's own bias path adds about 3 ns to vco_tune's.

A ramp that matched the static runs within 0.05 % (a lag of about 2 mV at 23 %/V) would have to be about 50 times slower, some 2 µs for the 0.8 V window, against 65 ns for this one. That one ramp took 8,524 time points, while the six static runs of band 8 take about 1,250 and six operating points. A staircase that waited for each point to settle needs about 20 ns a point, also more than a run from its own operating point.

The ring bench therefore keeps one run from the operating point for every setting. Each run now stops 3.05 periods after 0.3 ns at the lowest frequency the setting can have, instead of 3.3 periods at an estimate scaled down by 7 to 10 %, which saves about 6 to 11 % of its time points and leaves every figure unchanged.

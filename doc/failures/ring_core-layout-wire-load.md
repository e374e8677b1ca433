# ring_core layout: extracted ring far slower than the schematic

The first drawn ring passed DRC and LVS, but on the spacing bench at slow its band 14 ran at 1.41 to 1.43 GHz at VTUNE 1.3 V (two mismatch samples), where the schematic with its 20 fF wire estimates runs near 3.0 GHz. The extraction gave about 136 to 144 fF of wiring capacitance on each ring node, against the 20 fF estimate.

Two things set most of it:
- The outputs of a node ran side by side everywhere, 0.5 um apart: in the ring channel, on the Metal4 drops, on the buffer and tap inputs and in the stage's collector channel. The coupling between S0_P and S0_N alone was 67.5 fF, and in a differential stage it counts twice.
- Every node ran the full width of the four slices in the ring channel (280 um), between grounded shield tracks 0.5 um away.

We spread every pair of the same node to at least 1.1 um, made the stage's collector channel OUT_P, OUT_N, OUT_N, OUT_P so that both outputs carry the same wire, placed the slices in the order 0, 3, 1, 2 so that each node track spans two slices instead of four, and dropped the shields between the tracks. The wiring on a ring node fell to 66.6 to 70.4 fF, with 14.4 to 14.5 fF between its two outputs (extraction of the layout at commit 5501f2d, `signoff extract signoff/ring.toml ring_core`).

With this layout band 14 runs at 2.12 to 2.30 GHz at VTUNE 1.2 V and 2.23 to 2.41 GHz at 1.5 V, and band 15 at 2.25 to 2.41 and 2.37 to 2.52 GHz, at slow over the ten mismatch samples of `signoff run signoff/ring.toml`. That is about 0.66 of the schematic, which without its wire estimates runs band 14 at 3.15 to 3.40 GHz at 1.2 V there (`signoff sim signoff/pll.toml spacing --corner slow`). Without mismatch, band 15 at 1.7 V gives 2.58 GHz. No band reaches 3.0 GHz inside the VTUNE window, so the phase_spacing row of the drawn ring cannot be measured until the ring and vco_tune are tuned again for the extracted load.

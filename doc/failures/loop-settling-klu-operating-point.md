# Settling run: KLU lost the operating point at one preset VTUNE

The settling run at slow stopped before its first time point ("Timestep too small; initial timepoint", at the bias core HBT xq2a) once the ring fit moved 3.0 GHz at slow into band 14, at a VTUNE preset of 1.27896 V. Dynamic and true gmin stepping both failed, with a singular matrix at vco_tune's nodes eout and bl0 on the way. The same deck converged with KLU at presets of 1.25 and 1.30 V, so the operating point under KLU depends on the preset's exact value, not on the circuit's state.

Runs of the settling deck alone, cut to 7 ns, at slow with the loop bench's own header and cells (the run folder of `signoff sim signoff/pll.toml loop --corner slow` at commit 25b4484):

| change to the deck | 1.20 V | 1.24 V | 1.26 V | 1.27896 V | 1.29 V | 1.33 V |
|---|---|---|---|---|---|---|
| none (KLU, noopiter) | | | | fails | | |
| `itl1` 400 or 1000, `gminsteps=50`, `srcsteps=30`, `itl4=100` | | | | fails | | |
| KLU without noopiter | | | | fails | | |
| `rshunt=1e9` | fails | converges | converges | converges | fails | converges |
| Sparse 1.3, noopiter | converges | converges | converges | converges | converges | converges |

Sparse 1.3 with noopiter also converged on the tt and fast settling decks at their presets (1.224 and 1.368 V). The settling deck now uses Sparse 1.3. KLU had saved little time a point on this deck (see the loop bench timing notes, Cost cuts), and the two solvers gave the same figures on the earlier loop decks. The transistor deck keeps KLU, which held its operating point at all three corners.

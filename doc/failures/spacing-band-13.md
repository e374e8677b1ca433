# spacing bench: band 13 at slow gives more than 3°

To save one pair of tuning runs a sample, the spacing bench's band search was started at band 13, the band that the loop's fits choose at slow. In mismatch sample 2 band 13 reached 3.0 GHz inside the VTUNE window, at 1.532 V, and there the worst adjacent spacing was 3.126° against the 3° of the specification. The search from band 14 stops in band 14 at about 1.25 V in the same sample, where the spacing is 2.670° (the deck of commit 40dc3d9 started at band 13, with its crossing run set back to 3 ns and extra measures, `signoff sim signoff/pll.toml spacing --corner slow --samples 3 -j 1`).

The search therefore starts at band 14 again. The phase_spacing row judges the band that the bench's search picks, and at slow both bands 13 and 14 can hold 3.0 GHz. Both bands are judged by the row phase_spacing_bands of signoff/spacing.toml (`make spacing-bands`, 30 samples in each band), which stands on the pending list (note on the duty-cycle error of the node pairs).

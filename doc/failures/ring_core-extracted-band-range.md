# ring_core: band range of the extracted ring

With its extraction in the ring bench (about 70 fF of wire on every ring node, against the 20 fF estimate), the ring did not reach the range. At slow, band 15 ran at 2.57 GHz at VTUNE 1.7 V against the 3.3 GHz needed, and the tap swung 0.46 V at band 15, over the 0.45 V limit. Band 0 at 0.9 V ran at 0.76 GHz at slow and 1.01 GHz at fast. These figures come from shortened copies of the ring bench deck, which ran only the range and swing points on the extraction of commit 46615bd.

The stage's R·C sets the top bands, so we lowered the loads and raised the tails by about the same factor:
- Stage loads are 256 Ω rppd in parallel with 1.85 kΩ rhigh (225 Ω, 0.74 of before). The rhigh share stays at 12 % of the conductance, which holds the band drift.
- vco_tune's output mirrors give 1:1.37 into ITUNE_A and 1:1.45 into ITUNE_L, so the stage swing is unchanged. The latch gets a little more than the amplifier, which slows the low bands and keeps band 0 under 1.44 GHz at fast.
- The tap loads are 715 Ω, so the tap stays under 0.45 V at slow.

Three trials did not hold:
- Equal scaling by 0.7 and 1.43 reached 3.60 GHz at slow, but band 0 at fast ran at 1.45 GHz and the phase swing at band 15 fell to 0.30 V at fast.
- Phase buffers with 0.8 of their loads and 1.25 of their tails lost swing where the stages swing least. The phase swing fell to 0.28 V at band 0 at fast.
- A latch mirror of 1:1.55 gave 1.35 GHz at fast, with more margin. However, the binary latch DAC then stepped unevenly, and band_step_spread reached 31.5 % at slow (`signoff sim signoff/pll.toml ring`).

With 1:1.45 the ring bench holds every row at tt, slow and fast on the extracted ring (commit 21d6aca). The band steps still bow, though. In the lower bands they are about 10 % wider than the mean, and at the top about 25 % narrower, so band_step_spread (28.8 % at slow) has little margin. Resizing the band sinks evened the steps but moved the phase spacing over its limit (see the note on vco_tune's band sinks and the phase spacing), so the sinks keep their earlier sizes.

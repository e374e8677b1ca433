# Phase spacing at slow: duty-cycle error of the node pairs

## Fault

The phase_spacing row of signoff/pll.toml draws 10 mismatch samples in the band that its search keeps, and met it with 2.84° at worst. The spacing-bands run (`make spacing-bands`, signoff/spacing.toml, 30 samples in each of bands 13 and 14 at slow on the drawn ring, first run at c0d7835, doc/sweeps/spacing_bands.csv) found 4 of 60 samples over 3°: 3.755° (band 13, sample 17, PH6 to PH7), 3.632° and 3.600° in band 13 and 3.082° (sample 29, PH3 to PH4) in band 14. Ten samples leave a tail that a few per cent of chips reach unseen.

## Cause

In the failing samples one edge of a node pair is late, which is the duty-cycle error of that node pair: PHk+4 is PHk inverted through the strap, so a duty-cycle error of the ring node moves the spacing on both sides of it. The kit draws every npn13G2 instance's area with its own spread. The offsets of the stages' amplifier and latch pairs shift each stage's switching point, the duty-cycle error of a node passes through the next stage and gathers around the ring, and the two buffers on a node add their own. On per-instance decompositions of the extracted ring (scratch decks with each instance's area written out), the stage nodes carried 1.2 to 1.8° of the error in the band 14 sample studied, the buffers 0.5 to 0.9°, and with a perfect duty cycle the spacing error would be about 0.8°. The stage outputs slew 6.6 to 6.9 mV/ps at 3.0 GHz, so 1° is about 6 mV of offset.

## Attempts

None was taken. Each met the spacing but moved rows that hold now.

1. The phase buffers AC-coupled: one 12.8 µm cap_cmim (248 fF) from each ring node to the inputs of its two buffers, four 21 kΩ rhigh a node pair to bias them at the node's common mode, and the stage loads 6 % longer to keep the bands. Drawn, with zero DRC errors and an LVS match on signoff/ring.toml. Spacing-bands gave 2.399° at worst in band 13 and 2.185° in band 14, no sample over 3°, and the CI's spacing bench 1.986°. The ring bench on the extraction (`signoff sim signoff/pll.toml ring` at tt, slow and fast, `signoff sim sweeps/crossings.toml ring` at the four crossings) missed range_low_margin at fast (1.449 GHz against at most 1.44, 1.389 before), band_step_spread at slow, fast_hot_low and ss_bcs (31.07, 30.51 and 32.31 % against at most 30, from 25.01, 25.71 and 29.09) and ph_swing_low at slow_cold and ss_bcs (0.2507 and 0.2997 V against at least 0.3, from 0.3029 and 0.3562). The buffers' inputs and wire are about 85 fF, so the buffers saw 0.74 of the node's swing at slow and 3.0 GHz, and the series cap lightened the node more in the low bands than in the high ones.
2. The caps of attempt 1 set to 19.1 µm square (about 550 fF) in the extraction and the schematic netlists, not drawn, with the stage loads 3 % longer: range_low_margin at fast 1.3836 GHz and band_step_spread 28.7 and 29.98 % at slow and ss_bcs met, but ph_swing_low at slow_cold gave 0.2771 V (0.2696 V with the loads as before). In band 1 at VTUNE 1.7 V, −40 °C and 2.375 V the node swings only 0.133 V peak to peak differentially, the buffers' inputs 0.106 V (0.80 of it with 550 fF) and PH0 0.550 V, so the buffers are linear there and their output falls with every loss in the divider (a scratch deck of the slow_cold ring run at that point).
3. As attempt 2, with the phase buffers' loads 14.8 µm long instead of 13.6 µm for more gain: ph_swing_low at slow_cold 0.2963 V and band_step_spread at ss_bcs 30.49 % still missed, and ph_swing_high at slow rose to 0.4386 V of 0.45. The spacing-bands run was not repeated on attempts 2 and 3, which had already missed rows of the ring bench.

## What stands

The circuit is unchanged, and phase_spacing_bands stands on the pending list with 3.755°. Any series coupling divides the node's swing against the buffers' input, which the linear buffers of the low bands at slow_cold cannot lose, and it changes the band law. A correction that does not divide the swing, such as a small second pair in each buffer driven by the low-pass difference of its node, or fewer offsets from more HBT instances in the stage pairs, was not tried.

# sweep: settling run slower than the model at the low channels

The settling sweep (`make sweep-settling`, doc/sweeps/settling.csv) runs the loop bench's settling run at every channel. The drift over the last 20 of the 45 live cycles came out above 2 ps at k = 8, 9 and 10 at tt (2.74, 3.73 and 2.67 ps) and at k = 8, 9, 10, 12 and 13 at slow (3.61, 3.06, 2.49, 2.03 and 2.22 ps), and model_error_pct reached 20.1 and 21.3 % at k = 8 and 9 at tt. The same runs at k = 15 gave the figures of the loop bench (1.03, 1.20 and 0.51 ps, 9.1, 14.0 and 8.4 %), and at fast every channel from k = 9 up stayed within 1.33 ps and 12 %.

The phase steps show the cause at k = 8 and 9. From its 20° start the settling run at k = 8 and 9 falls by an almost constant 3.3 to 3.8° of the divide-by-2 a cycle for its first five cycles, where the model falls by about 4°, so the loop is slewing at the S-curve's peak for most of the step. The S-curve is narrow there: the fitted S-curve stays within 10 % of its tangent only within 2.9° at k = 8 and tt (sampler_linear_deg, 8.8° at k = 15), as the divide-by-2 edge stays about 34 ps long while its period grows from 0.67 to 1.25 ns. The model's pulse beyond the linear range moves the phase about a fifth further a cycle than the settling run's, which sets the model error, and the later start of the tail leaves more of it in the last 20 cycles. A degree of the divide-by-2 is also 1.875 times as many picoseconds at 1.6 GHz as at 3.0 GHz, so a tail of similar size in degrees (0.79° at k = 8 against 0.56° at k = 15, both at tt) gives 2.74 against 1.03 ps.

The rows that read these figures (lock_typical, lock_corners and model_agreement) are judged by the loop bench at k = 15, where they hold, so no row of the specification is missed. The sweep records the low channels as missed against the same limits.

Not fixed yet. The model's sampler beyond its linear range has to be fitted at the low channels from the sampler deck's own large-signal points, not only from the slope and peak scaled by the aperture found at k = 15, and the settling run's step would then be compared at each channel. Whether the drift needs more live cycles at the low channels, or a step scaled to the channel's linear range, follows from that fit. The small misses at k = 12 and 13 at slow were not looked into.

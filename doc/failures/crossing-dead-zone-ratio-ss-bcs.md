# pfd chain: dead zone too close to the window with slow MOS and fast passives

At the ss_bcs crossing (ss with hbt wcs, res and cap bcs, 125 °C, 2.375 V and 1.14 V) the pfd_chain bench gave a dead_zone_ratio of 0.9351 against 0.9 at most (`signoff sim sweeps/crossings.toml pfd_chain --corner ss_bcs`). The dead zone at the pump was 1.28 ns (UP) and 1.23 ns (DN), and the WIN_L window 1.63 and 1.48 ns. The other three crossings gave 0.7694 (slow_cold), 0.8862 (fast_hot_low) and 0.7121 (ff_wcs), and dead_zone_low and chain_flags were met at all four.

The window of window_comp is an rppd and cap_cmim delay, so it shrinks with the passives at bcs. The dead zone at the pump is the pfd's own RC ramp plus the trip of its gating, level_up and the switches of fll_cp, and that logic share grows with slow MOS at 125 °C and 1.14 V. The two therefore track only where MOS and passives move together, which is what the tt, slow and fast corners assume. The same bench at ss_bcs with VDDD raised to 1.26 V (`--at vddd=1.26`, VDDA still 2.375 V) gave a dead zone of 1.17 and 1.13 ns, windows of 1.52 and 1.48 ns and a ratio of 0.8576, so most of the excess comes with the low logic supply.

No fix was made here. A shorter ramp in the pfd would bring the ratio under 0.9 only by cutting the RC share by about 12 %, which leaves the fast corner's dead zone near 0.87 ns against its 0.83 ns floor, and it moves the chain fit that the model and the loop use. A dead zone whose logic share matches the window path, or a WIN_L code chosen with this case in view, are the candidates. The case is listed as pending.

# ring_core: phase spacing at slow after the band law

After the band-law changes (lighter phase buffers, new stage loads and tails) the spacing bench at the slow corner gave 0.555 to 3.31° over its ten mismatch samples, worst at sample 3, against the 3° of the specification (Phase spacing). The first ring had given 0.91 to 1.98°.

We reran the bench with one kind of mismatch drawn at a time and the other libraries at their plain slow corner, with signoff's seeds 1 to 10. A further run drew HBT mismatch in the phase buffers alone (every other HBT instance set to mm_ok=0).

| mismatch drawn | worst (deg) | mean (deg) | sigma (deg) |
|---|---|---|---|
| all | 3.31 | 1.91 | 0.79 |
| HBT only | 2.61 | 1.60 | 0.71 |
| HBT in the phase buffers only | 2.40 | 1.56 | 0.55 |
| resistors only | 0.44 | 0.29 | 0.12 |
| MOS only | 0.20 | 0.10 | 0.05 |
| capacitors only | 0.05 | 0.04 | 0.00 |
| none (one run) | 0.04 | | |

The kit draws the area of every npn13G2 instance with its own 10 % spread, whatever its Nx, and the phase buffers set nearly all of the error. Timing the stage outputs as well as the phases in two samples showed a larger spread in the buffer delays (0.71 and 0.85 ps rms) than in the stage crossings (0.66 and 0.39 ps rms). At 125 °C a four-instance pair has an offset near 2.4 mV, and the area spread also makes the collector capacitance on the two 600 ohm outputs unequal.

More instances in the buffers did not help:
- Eight instances a side slowed the ring by 22 % at band 14 and VTUNE 1.2 V, which the range margin at the slow corner (3.53 GHz against 3.3 GHz) cannot spare.
- Eight instances a side with 280 ohm of emitter degeneration kept the frequency, but the buffer delay rose from 33 to 56 ps and the spacing got worse (worst 3.08°, mean 2.49°). Most likely the slower buffer turns its larger and more spread collector capacitance into more delay spread than the better input match removes.

Buffers k and k+4 see the same stage with their inputs swapped, so their outputs are the same signal with P and N exchanged. An rsil strap of about 6 ohm now ties every phase output to its complement (PH0_N to PH4_P, PH0_P to PH4_N and so on). Each node pair is driven by two buffers into two lanes, so swing, edge rate, stage load and power are unchanged, while the two buffers' offsets average and the collector capacitance sees half the resistance. A strap is used rather than a wire because two pins of one cell cannot share a net in the netlist.

With the straps the spacing bench at slow gives 0.579 to 2.173°, worst at sample 2 (mean 1.46°, sigma 0.51°). The HBT draws are the same as before, so the samples compare one by one (sample 3 went from 3.31 to 1.87°). Note that a drawn ring must keep the straps short and alike, and that PH4 to PH7 are no longer independent of PH0 to PH3 at the lanes.

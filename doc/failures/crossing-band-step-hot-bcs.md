# vco_tune: uneven band steps at 125 °C with fast passives

At the two crossings that put fast passives at 125 °C, the ring bench gave a band_step_spread of 39.94 % (fast_hot_low, ff with res, cap and hbt bcs, 2.375 V) and 39.34 % (ss_bcs, ss with hbt wcs and res and cap bcs, 2.375 V), against 30 % at most. The same bench gave 28.74 % at the slow corner (125 °C with wcs passives) and 8.04 % and 17.26 % at the two cold crossings (`signoff sim sweeps/crossings.toml ring --corner NAME`, extracted ring_core).

The steps alternate with BAND0 and jump at the carry from band 7 to band 8. At ss_bcs the log steps at VMID run 8.8, 7.4, 8.6, 7.2, 8.5, 7.2, 8.3, 10.4, 8.1, 6.7 % and fall to 5.3 % at the top, against a mean of 7.77 %. This is the binary latch DAC of vco_tune. Its reference is a Vbe over an rppd to rhigh ratio, so the latch current rises faster than PTAT to hold the low bands when hot. The bcs corner lowers rhigh further against rppd, which raises the latch share beyond the 1:1.45 latch mirror for which the band sinks were sized. The ring note on the band range of the extracted ring already records that a larger latch share makes the binary DAC step unevenly.

No fix was made here. Evening the steps means a latch reference that tracks rppd alone, or band sinks resized for this case. Both move the band edges and the VTUNE at which 3.0 GHz is held at every corner, and with it the phase spacing at slow, so the ring, ring_drift and spacing benches would all have to be rerun. The case is listed as pending with the measured figures.

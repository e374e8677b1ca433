# loop_filter: bandwidth 12 to 15 MHz on the refitted blocks

The first model bench on the blocks of the band law gave a bandwidth of 11.0 to 14.6 MHz at every corner and channel, against 3 to 8 MHz, with the phase margin down to 45.9°. The filter (R1 3.89 kΩ, C1 26.5 pF) had been sized for the old chain, where gm_cp was still settling during the pulse. With the held input now settled, βcp at PW = 8 is 10.5 µA/rad at tt against about 3.1 before, so the loop gain at PW = 8 rose about three times.

With that filter the PW table would have to hold code 0 in almost every band, which leaves it no room to trim a band down and puts the loop on the pulser's shortest, least linear pulse.

We resized the filter by equation (7) of the reference analysis for 5 MHz and ζ = 0.9 at the middle of the gain spread, with C1 chosen so that the table codes sit near the geometric middle of the pulser's range (about 1.16 ns, codes 4 and 5). C1 is now 31 units (50.8 pF), C2 two units (3.3 pF) and R1 2.06 kΩ in rppd (15.7 µm long). The PW table holds codes 3 to 5, and the bandwidth at tt is 4.9 to 5.3 MHz.

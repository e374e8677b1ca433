# ring_drift: band drift from the buffer tails

Once the phase buffer tails held I.R (two thirds Vbe/R, one third PTAT), band 0 at VMID ran 7.5 % slow at -40 C and 5.9 % fast at 125 C, against about 1 % before. The ring feels its buffers through their input capacitance and the ripple current of their tail nodes, and both follow the buffer current, which no longer rose with temperature like the stage currents.

We first traded the two rows in the tail mix. With half of the tail PTAT the swing stayed inside 0.3 to 0.45 V, but band_drift read 6.85 % at tt and 7.17 % at the slow corner, and both the highest slow swing (0.445 V) and the lowest fast swing (0.308 V) sat within 3 % of their limits. Making the stage loads all rppd cut the drift of the low bands but slowed the top band at 125 C by about 4 %, which the range margin at the slow corner could not spare.

Three changes together now hold both:
- the latch DAC of vco_tune mirrors a reference set by an rppd to rhigh ratio, so the latch current rises faster than PTAT and the high-latch bands no longer slow when cold;
- the stage loads keep 12 % of their conductance in rhigh instead of 30 %;
- the buffers run 0.58 mA into 600 ohm instead of 0.85 mA into 390 ohm. This loads the stages less, which made the top band about 5 % faster, and the output roll-off at the top of the fast corner offsets the tail ripple, so the swing varies less over the bands.

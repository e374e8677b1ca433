# vco_tune: Kvco/f set by a fixed steered current

The first vco_tune steered a fixed 27 uA between the amplifier and latch tails, so Kvco/f at VMID scaled with one over the band's current and ran from 69 %/V in band 0 to 16 %/V in band 8 (design review, finding L1).

Steering a fixed fraction of the band current instead still leaves the ring's own sensitivity to the latch share, which is about 1.2 per unit share near 20 % latch and rises to 2.4 near 50 %. We compared on the transistor grid a steered fraction between amplifier and latch, a change of the total current, and a change of the latch current alone. With the band current following the band law, the steered fraction between amplifier and latch gave the flattest Kvco/f when its size follows the band current itself (about 1.2 largest over smallest at every corner).

The fine pair now drives a translinear gain cell of four npn13G2, whose tail is a copy of 0.28 of the band current. The cell divides that tail in the ratio of the fine pair's drain currents, so the steered share is a fixed fraction of the band and no thermal voltage enters it.

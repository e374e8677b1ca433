# vco_tune: band law out of reach with weighted bits

The first vco_tune added a fixed current to the amplifier tails and took a fixed current from the latch tails for each BAND bit. The bands then bunched at the top (design review, finding L1), because the ring's frequency rises more slowly with current as the current grows, and the latch share falls hyperbolically as the amplifier current rises.

Before drawing a new DAC we fitted the ring's frequency over a grid of amplifier and latch currents at each corner (short transients of ring_core with the bias cell) and tried three decoders against the grid:
- binary weights on the amplifier and latch currents, each bit sized freely: the first steps stayed about 2.5 times the last;
- a chain of four switched current mirrors, which makes the band current geometric, with a binary latch DAC: 29 to 33 % spread of the steps at the slow corner, and only with a negative latch current;
- a 2-bit thermometer of segments with a binary LSB scaled by the segment: 49 to 54 %.

The band current must grow faster than geometrically (its log steps rise from about 0.09 to 0.19 across the range), which no decoder with a fixed weight for each bit can follow. vco_tune now has one sink for each band, sized on its own, and a one-hot tree of switches driven by BAND[3:0] connects exactly one of them. The latch DAC stays binary, because its share only shapes the path through the ring's current and latch plane.

# Ring range from tail steering alone

The first tuning plan kept each stage's tail current constant (1.2 mA) and only moved the split between the amplifier pair and the latch pair. With the real phase buffers and taps as load, the ring ran from 4.1 GHz with no latch current down to 1.43 GHz with 60 % of the tail in the latch, and it stopped oscillating before 68 %. That is a 2.9:1 range, while the bands must span about 3.7:1 at typical to keep the range at the slow and fast corners.

The low end fell further when the total tail current was lowered at a fixed split (1.10 GHz at 0.55 mA a stage and 60 % latch), so the band DAC in vco_tune now does both. Each band step adds 4 units of current to the amplifier tails and takes 0.75 unit from the latch tails, so the low bands run with about 0.5 mA a stage and a high latch share, and the high bands with about 1.3 mA and almost no latch current. The latch share never exceeds about 62 %, which it reaches only at band 0 with VTUNE at 0 V.

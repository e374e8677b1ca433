# jitter: ring off frequency at the fitted VTUNE

At slow the fitted band curves put 3.0 GHz at VTUNE = 1.422 V in band 13, but the ISF deck, with the bias cell, vco_tune and the extracted ring, ran at 2.916 GHz there. At 1.58 V it ran at 2.998 GHz. The ring fit times three periods after settling for 1.5 periods, and the ring bench found the first periods after the start-up running about 3 % fast, which would put the fitted band curves about 3 % high. This was not traced further.

The jitter estimate now makes a 3 ns free run at the fitted VTUNE first and moves VTUNE by the fitted Kvco onto 3.0 GHz before the kicks. The band curves of the model are unchanged, and the offset of the lock point is listed under the datasheet's known limitations.

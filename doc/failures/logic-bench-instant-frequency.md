# logic bench: FLL-only ring read 0.34 % off the channel

The FLL-only case read the ring 0.335 % below 2.2 GHz at the end of its run, although WIDE had stayed low for the last 100 cycles and the divider loop was in phase lock.

The check read the model's ring frequency at the REF edge. In FLL-only mode the pump drives about 0.55 mA through R1 for part of each cycle, so VTUNE and the ring frequency move within the cycle, and their value at the edge is not the mean.

The bench now takes the mean frequency from the phase advance over the last 100 cycles, which reads within 0.0001 % of the channel in lock. Every lock case uses the same measure.

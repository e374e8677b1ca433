# ring bench: operating point lost after earlier runs

At the slow corner the ring bench found no operating point for band 15 at VTUNE 0 V and 1.7 V, in all three tries, while the same settings converged from a fresh start. The bench runs every setting in one deck, and with KLU the outcome of each operating point depended on the runs before it.

The ring and ring_drift decks now select Sparse 1.3, with which the same sequence converged at every setting in about the same time. They also change BAND and VTUNE with alter instead of alterparam and reset, because each reset parsed the whole deck again (about 0.8 s, seventy times).

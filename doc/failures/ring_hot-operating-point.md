# Operating point lost at hot corners

The ring benches start the ring by holding stage 0 apart for the operating point (.ic on S0_P and S0_N). At first the held levels were 2.5 V and 2.1 V. At the fast corner at 125 C (ff, bcs), and in two of fourteen mismatch samples at the slow corner, the operating point failed: gmin and source stepping both gave up and the transient stopped at its first point on a stage 0 HBT, so the run printed no figures.

Two changes were made. The held levels are now 2.3 V and 2.0 V, inside the supply at every corner (the first 2.5 V sat above VDDA at the slow corner). The benches also set rshunt=1e12, a 1 Tohm conductance on every node. The failing ff case at 125 C converged with rshunt alone, and the conductance is far too small to move a frequency or a crossing.

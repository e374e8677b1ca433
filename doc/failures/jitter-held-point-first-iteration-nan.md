# jitter: held point lost in the first Newton iteration at slow

With the jitter estimate's frequency check at 100 points a period, the check read the ring 0.025 % slower than at 200 points, and VTUNE moved by about 2 mV less. The held points of the cycle moved by less than 0.1 mV. At slow, held point 2 of 16 then found no operating point in the ring_noise deck: the first Newton iteration ended in NaN at stage 0's HBTs, true gmin stepping and source stepping failed, and the transient operating point gave up with a time step too small after 67 s of CPU. The same point from the run at 200 points a period had converged, so the deck sat at the edge of convergence there.

The deck now sets `noopiter`, so ngspice starts with gmin stepping instead of a direct Newton iteration. The failing point then converged in 3.5 s. At points 0 and 1, which converged without it, the summed device noise stayed the same to seven digits. The only devices that moved were three MOS whose noise current is some fifteen orders below that of the stage HBTs.

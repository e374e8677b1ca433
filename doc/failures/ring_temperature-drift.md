# Ring frequency drift over temperature

With all-rppd loads and PTAT tail currents the ring at band 8 and VTUNE = VMID ran 1.3 % fast at -40 C and 6.0 % slow at 125 C. The tail split is a ratio of like currents and the swing tracks VT, so the slowdown most likely comes from the HBT junction capacitance and transit time rising with temperature. A 6 % drift leaves little of a 22 % band once the band search error is added.

Part of each stage load is now rhigh, whose resistance falls by about 0.2 %/K, in parallel with rppd, so the load falls when hot and the stage time constant with it. With 30 % of the stage load conductance in rhigh the drift became -1.1 % at -40 C and +0.4 % at 125 C. The same change moved the top of band 15 at the slow corner from 3.41 to 3.59 GHz, because rhigh is lower at 125 C even at its high process corner. The phase buffers use half rhigh for the same reason. Their swing, set by a PTAT tail, is now 0.35 V at tt, 0.44 V at the slow corner and 0.25 V at the fast corner, where the all-rppd buffers gave 0.42, 0.57 and 0.31 V.

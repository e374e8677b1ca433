# Ring frequency drift over temperature

With all-rppd loads and PTAT tail currents the ring at band 8 and VTUNE = VMID ran 1.3 % fast at -40 C and 6.0 % slow at 125 C. The tail split is a ratio of like currents and the swing tracks VT, so what remained was the HBT junction capacitance and transit time rising with temperature. A 6 % drift leaves little of a 22 % band once the band search error is added.

Part of each stage load is now rhigh, whose resistance falls by about 0.2 %/K, in parallel with rppd, so the load falls when hot and the stage time constant with it. With 30 % of the stage load conductance in rhigh the drift became -2.2 % at -40 C and +0.5 % at 125 C. The same change moved the top of band 15 at the slow corner from 3.41 to 3.59 GHz, because rhigh is lower at 125 C even at its high process corner. The phase buffers use half rhigh so that their swing, set by a PTAT tail, stays between about 0.3 and 0.4 V over temperature.

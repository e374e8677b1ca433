# ring_core: phase buffers stay on in power-down

The power run of power-down (`make power-modes` at commit 0166420, tt, the loop bench's transistor deck with the extracted ring_core) still drew 5.25 mA from VDDA 51 to 61 ns after PD rose, and 5.55 mA in the period before. The ring and the dividers had stopped by about 50 ns.

The buffer and tap tails of ring_core mirror the sum of IB from the bias cell and 18.5 µA of Vbe/R from a replica inside ring_core (see the note on the phase swing). PD turns off IB, but the replica runs from VDDA alone and has no power-down input, so every phase buffer keeps about half its tail (15 times the replica current) and each of the four taps 12 times it. That is about 3.1 mA at tt by those ratios, which is where the falling current of the run is headed. The rest of the current at the end of the run was still falling by about 5 % a period. We take it to be the bias cell's mirrors turning off, since PG rises through a 2 µm pull-up into the gates of every mirror, but that was not traced.

Fix, not made: give ring_core a PD input that turns off the replica (a PMOS from VDDA to VO, which holds XMP1 and XMP2 off, and a switch in series with R10), driven from the level-shifted PD that the bias cell already gets, and a stronger PG pull-up in the bias cell. ring_core is drawn, so the change goes through the Magic script, DRC, LVS and every bench of the extracted ring. Until then the datasheet gives the measured and estimated power-down currents and lists this under Known limitations.

# ring_core: phase and tap swing below 0.3 V slow and cold

At the slow_cold crossing (ss with res, cap and hbt wcs, −40 °C, 2.375 V and 1.14 V) the ring bench gave ph_swing_low 0.2964 V and tap_swing_low 0.2815 V, against 0.3 V at least (`signoff sim sweeps/crossings.toml ring --corner slow_cold`, extracted ring_core). Every other row of the bench was met there.

The low swings sit in the lowest bands, where the stage currents are smallest, and fall as VTUNE rises. At band 1 and VTUNE 1.7 V (1.29 GHz) the phase swing was 0.296 V and the tap 0.282 V. From band 5 up, which holds the lowest channel (1.6 GHz) at this crossing, the phase swing stays at 0.301 V or more and the tap at 0.302 V or more. At the fast corner, also at −40 °C but at 2.625 V with fast devices, the lowest swings are 0.326 and 0.341 V, and at ff_wcs (−40 °C, 2.625 V) 0.333 and 0.339 V. The same bench at slow_cold with VDDA at 2.625 V (`signoff sim sweeps/crossings.toml ring --corner slow_cold --at vdd=2.625`) met every row, with ph_swing_low 0.3303 V and tap_swing_low 0.3142 V. The loss therefore comes with the low supply when cold, where the HBTs' Vbe is largest, which points at the headroom of the buffer and tap tails or of the replica loop that sets them.

The buffer and tap tails belong to ring_core, whose schematic and drawn layout were not changed in this work. The case is listed as pending with the measured figures.

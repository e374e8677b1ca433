# pulser: PW spanned only 2:1

τpul ran from 0.689 to 1.332 ns over PW = 0 to 15 at tt, 1.93:1, and 1.71:1 at fast, where the PW table needs at least 3:1 to absorb a band that misses the band law. At PW = 0 the ramp charged C0 (22 fF) and about 24 fF of switch, gate and wire parasitics, 0.62 ns to VTH, while the fifteen LSBs of 3.2 fF added only 0.56 ns. The comparator and the NOR3 added a delay that does not scale with R·C, and at fast it made PW = 0 0.2 ns longer than its ramp.

We made these changes:
- C0 is gone and the unit capacitor is 2.5 x 2.5 um (about 10 fF, 130 ps a code at tt), with the switches doubled to keep their time constant with the capacitors.
- The comparator tail is 160 uA from 4u/1u devices instead of 80 uA from 4u/2u, so the comparator answers sooner, most of all when cold.
- RB drives the pull-up next to PULSE, so the stack above it is charged before the sampling edge, and RB is a NAND of REF_A and SS_EN. The start after REF_A came down from 370 to 257 ps at tt and from 525 to 372 ps at slow.
- The ramp mirror is 4u/1u instead of 2u/0.5u, so the ramp current sags less as VC rises to VTH.

τpul now spans 0.541 to 2.500 ns at tt (4.62:1), 0.722 to 2.920 ns at slow (4.05:1) and 0.569 to 2.226 ns at fast (3.91:1), and at least 3.36:1 at the crossings (fast at 125 C and 2.375 V is the lowest). The longest pulse still ends 1.55 ns before REF_A falls (slow at -40 C and 2.625 V).

At PW = 8 and tt, τpul is 1.789, 1.626 and 1.592 ns at -40, 27 and 125 C (+10 % and -2 %), against +17 % and -13 % before. The residue is the comparator delay, which follows the PTAT tail current as 1/T, so it shows most where IB is smallest. The cell draws 225 uA at tt against 172 uA before.

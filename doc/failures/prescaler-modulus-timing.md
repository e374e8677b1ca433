# prescaler: modulus input had too little time

CLKO rises when QA falls, and FF B samples MC (through QA AND MC) at the input edge that ends the next QA high state, two input periods later in a divide-by-2 cycle. The first cell spent most of that time before MC arrived. At 2.35 GHz the CML to CMOS converter took 0.40 to 0.45 ns from QA to CLKO, and the MC level shift (4 kohm at 80 uA, with only 0.1 V below VREF) another 0.15 ns. A flip-flop toggling MC from CLKO gave the moduli 3, 3, 2, 2 instead of 3, 2, 3, 2 for MC delays from 0.43 to 0.67 ns.

We made these changes:
- The converter level shift is a follower and a diode instead of a follower and a 10 kohm resistor with a speed-up capacitor, so the PMOS gates no longer settle through an RC tail.
- The PMOS pair is swapped so that the falling QA pulls X down through the single NMOS mirror, and one skewed inverter (4u PMOS, 1u NMOS) drives CLKO. QA to CLKO is now about 0.22 ns at tt.
- MCX uses the latch load at the latch current, so it swings 0.16 V either side of VREF and settles in about 50 ps.

We also tried taking CLKO from the FF A master, which falls half an input period before QA. It gave 0.1 ns more setup time at 2.35 GHz but moved the sampling edge after CLKO at low input frequencies, where a fast counter would have its MC change sampled one cycle early. We went back to QA.

The bench now checks that the cycle after each MC change takes the new modulus, not only that the moduli alternate, because a consistently late MC also alternates, one cycle later.

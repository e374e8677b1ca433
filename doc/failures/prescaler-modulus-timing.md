# prescaler: modulus input had too little time

The swallow counter changes MC up to 0.4 ns after a CLKO rising edge. In the first prescaler, CLKO rose on the falling edge of QA, and MC is sampled by FF B two input periods later in divide-by-2 cycles. At 2.35 GHz that left 0.85 ns, of which the CML to CMOS converter used 0.40 to 0.45 ns and the MC level shift (4 kohm at 80 uA) another 0.15 ns. A flip-flop toggling MC from CLKO gave the pattern 3, 3, 2, 2 instead of 3, 2, 3, 2 for any MC delay from 0.43 to 0.67 ns.

Three changes fixed it:
- CLKO is now taken from the FF A master (DA), which falls half an input period before QA, so MC has 2.5 periods less the converter delay.
- The converter level shift uses a follower and a diode instead of a follower and a 10 kohm resistor with speed-up capacitor, and the PMOS pair runs at 0.24 mA.
- MCX uses the latch load (1.6 kohm) at 0.2 mA, so it swings symmetrically about VREF and settles in about 50 ps.

The bench now checks that the cycle after each MC change takes the new modulus, not only that the moduli alternate, because a late MC also gives an alternating pattern, one cycle later.

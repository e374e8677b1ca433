# gm_cp: input pair loaded the sampler

With a 24u/1u input pair the hold nodes saw 48 fF each (ac at 100 MHz, differential drive), almost five times the 10 fF hold cap, and this load sits in the sampler's tracking time constant.

The large gate area sat behind a degeneration resistor that, at 82 uS, is too small for the sources to follow the gates, so little of the gate-source capacitance is bootstrapped.

We reduced the pair to 10u/0.5u and retuned R1 to 49 um. The load is now 13 fF per side, gm stays at 82.8 uS and the static offset at 3.1 mV.

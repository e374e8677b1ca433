# fll_cp: down current fell at low VTUNE

With 2u/0.5u units for the down mirror, the down current at 0.5 V was 10 % below its value at 1.3 V, and 15 % below at 0.3 V, so the low end of the compliance range was 0.52 V instead of 0.3 V.

The short hv NMOS has a low output resistance, so the current changed by about 12 % per volt of drain voltage.

We moved the NMOS mirror (N0, N2, N8) to 4u/1u units and set the unit counts for 0.55 mA during a pulse (64 up, 67 down). The compliance range is now 0.24 to 2.30 V at tt and 0.26 to 2.14 V at slow.

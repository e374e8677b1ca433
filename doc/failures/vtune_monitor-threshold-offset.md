# vtune_monitor: VT_HIGH tripped 20 mV early

The first high comparator followed its NMOS input pair and PMOS mirror with an NMOS common-source stage. At balance the first-stage output sits one PMOS Vsg below VDDA, far above the NMOS threshold, so the second stage only switched once the output had fallen by about 0.8 V. VT_HIGH rose at 1.730 V instead of 1.75 V and released at 1.704 V.

We replaced the second stage with a PMOS common-source stage at the same current density as the mirror diode, loaded by a 10 uA NMOS sink. Its gate then sits at exactly its own switching point at balance. VT_HIGH now rises at 1.753 V at every corner. The low comparator already had a matched NMOS stage and needed no change.

# gm_cp: output gate limited the upper VTUNE range

At the slow corner the output current at vd = 0.2 V fell by more than 10 % above 1.56 V, short of the 1.7 V end of the VTUNE range.

The output transmission gates were minimum size (0.5u). Near 1.7 V the NMOS half is off because of body effect and the 0.5 um PMOS half alone dropped about 0.3 V at 11 uA, so the output node left the cascode's saturation region.

We widened the NMOS halves to 1 um and the PMOS halves to 2 um. The upper limit is now 1.86 V at slow and 2.08 V at tt. A 3 um PMOS gave 1.88 V but raised the charge offset at vd = 0 from -0.7 to -1.0 fC, so we kept 2 um.

# bias: VMID preset too slow

The first VMID buffer was a symmetrical OTA with a 20 uA tail and a x5 output mirror, so it could source or sink at most 100 uA. Presetting the 45 pF VTUNE node through a 3 kohm switch then took 1.2 us from 0 V, and from VDDA the node was still 9 mV away after 1 us.

We doubled the tail to 40 uA and raised the output mirrors to x6 (240 uA peak, 120 uA standing). The preset now settles to within 10 mV in about 0.88 us at every corner, and most of that is the switch RC itself (3 kohm x 45 pF, 4.9 time constants).

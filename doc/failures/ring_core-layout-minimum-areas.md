# ring_core layout: small pads and substrate ties

Besides the emitter pad and the PMOS gate contacts, the first DRC runs of the drawn ring found four small faults:
- Cnt.c and Cnt.g2 at the ends of the tap's substrate tie. Magic's ptap contact generates its cuts up to the edge of the painted area, so the Activ and pSD around the end cuts were short. The ptap diffusion is now painted 0.2 um beyond the contact area on every side.
- M4.d (0.144 um²) at the tail-gate bias pads, where a single 0.3 um via stack left 0.09 um² of Metal4. Each pad now carries 0.4 by 0.4 um of Metal4.
- M2.d at the latch collectors once the two HBT rows stood 6.66 um apart, because the collector via then sat on its own track and left 0.11 um² of Metal2. The collector via now carries a 0.35 um Metal2 stub away from the emitter pad.
- M3.b at the left end of the ring channel, where the VSS rails were widened to 1 um for their via to the VSS drop and so came within 0.1 um of the signal tracks. The channel's own VSS tracks keep their width up to the drop.

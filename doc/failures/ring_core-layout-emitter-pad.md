# ring_core layout: the kit's npn13G2 carries its emitter on Metal2

The first drawn ring placed a Via1 on each of the three Metal1 bars of the kit's npn13G2 and took every pin out on a 0.3 um Metal2 strip. The kit's DRC deck then reported 119 Metal2 spacing errors (M2.b) and 144 Via1 endcap errors (M2.c1) at the HBTs.

The kit's cell is not Metal1 only. Its emitter is already brought up to a Metal2 pad 1.85 um wide, over an array of eight Via1 cuts. Our base via stood 0.205 um below that pad, and our emitter via landed among the cell's own cuts. A latch base taken towards the collector channel would also have crossed the pad and shorted base to emitter.

The HBT escapes now follow the cell:
- The emitter takes no via of its own. Its strip leaves the cell's pad on Metal2, 0.6 um right of the centre.
- The collector and base vias sit 0.23 um clear of the pad.
- A base whose track lies on the collector side jogs left and passes the pad 1.35 um off centre, which keeps the 0.24 um that M2.e asks beside a wide line.

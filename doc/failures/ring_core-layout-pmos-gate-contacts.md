# ring_core layout: PMOS with gate contacts on one end only

The PMOS mirror of the bias replica was first generated with its gate contacts on the top end only, so that its source and drain strips could run down on Metal2 to the bias tracks. The kit's deck then reported pSD.i and pSD.i1 (pSD enclosure of the PFET gate, 0.30 and 0.40 um) at the bottom end of every finger. Without the bottom contact, the generator ends the gate poly and the pSD short of those rules.

The PMOS now has gate contacts on both ends, as the generator draws it by default. Drains and sources are joined by Metal3 plates over the fingers and leave on Metal4 drops, as the tail transistors of the stages already do.

# loop: .ic crashed ngspice in the behavioural deck

Presetting VTUNE with `.ic v(vtune)=1.30` made ngspice 45 end with a segmentation fault before the first time step, and so did `.nodeset` and an `.ic` on any other node of that deck. Small decks with XSPICE bridges and an `.ic` ran. We did not find which element of the deck set it off. The counter node clash (the note on the behavioural counter) was still in the deck at the time, and a later `.nodeset` on the transistor deck no longer crashed.

VTUNE is preset by a bench switch instead: a voltage-controlled switch (10 ohm on, 1e13 ohm off) ties VTUNE to a source at the preset level through the operating point and opens at 1 ns. The filter capacitors charge to the preset in the operating point, which is what the `.ic` was meant to do.

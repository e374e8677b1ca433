# ring bench: first period after the kick

To save time the bench first timed the first two periods after 0.3 ns. Band 4 then read a Kvco/f of 14 %/V against 20 to 21 %/V in its neighbours. The first whole period after the start-up kick runs about 3 % fast, and where the first rising crossing fell decided whether it was counted, so one of the two VTUNE points read 1.5 % high. Kvco/f comes from two points 0.2 V apart, about 4 % in frequency, so such an error moves it by a third.

Each run now times the period after the first whole one. From there the frequency drifts by about 0.2 % over the next 10 ns, in the same way at neighbouring VTUNE points.

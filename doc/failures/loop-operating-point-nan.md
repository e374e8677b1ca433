# loop: operating point of the loop deck ended in NaN

The loop deck with most cells on transistors often failed before its first time step with "Transient op failed", naming the bias core HBT (xbias.xq2a), after "The temperature limiting function received NaN". Every node of the deck was NaN from the first Newton iteration, and gmin and source stepping could not recover. The same cells passed in smaller groups, and one deck passed or failed with no change but an added `.option` line. A `.nodeset` of the bias core at its known operating point did not help, and neither did rshunt alone.

The bench keeps `rshunt=1e12`, and the loop script runs the operating point with `itl1=400` first (the bias core needs more Newton iterations than the default 100 to converge directly), then with `noopiter`, the defaults and `gmin=1e-13`. With `noopiter` ngspice goes straight to gmin stepping, and both the settling deck and the transistor deck (prescaler behavioural) converged that way at tt after the plain attempt had failed. The option used is printed in the bench log. A failed attempt costs 1 to 5 minutes. The cause inside the cells was not found, and the bias core's operating point should be made robust in the cell itself.

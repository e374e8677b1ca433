# loop: operating point of the loop deck ended in NaN

The loop deck with most cells on transistors often failed before its first time step with "Transient op failed", naming the bias core HBT (xbias.xq2a), after "The temperature limiting function received NaN". Every node of the deck was NaN from the first Newton iteration, and gmin and source stepping could not recover. The same cells passed in smaller groups, and one deck passed or failed with no change but an added `.option` line. A `.nodeset` of the bias core at its known operating point did not help, and neither did rshunt alone.

The bench keeps `rshunt=1e12` and the loop script retries the operating point with `gmin=1e-15`, then `noopiter`, then `gmin=1e-13`. The settling deck passed its 20 ns slice at tt on the third of these (noopiter). The option used is printed in the bench log. The cause inside the cells was not found, and the bias core's operating point should be made robust in the cell itself.

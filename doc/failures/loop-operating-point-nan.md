# loop: operating point of the loop deck ended in NaN

The loop deck with most cells on transistors often failed before its first time step with "Transient op failed", naming the bias core HBT (xbias.xq2a), after "The temperature limiting function received NaN". Every node of the deck was NaN from the first Newton iteration, and gmin and source stepping could not recover. The same cells passed in smaller groups, and one deck passed or failed with no change but an added `.option` line. A `.nodeset` of the bias core at its known operating point did not help, and neither did rshunt alone.

The bench first ran the operating point with `itl1=400`, then with `noopiter`, the defaults and `gmin=1e-13`, and took the first that converged. With `noopiter` ngspice goes straight to gmin stepping, and both the settling deck and the transistor deck converged that way at tt after the plain attempt had failed. A failed attempt cost 1 to 5 minutes.

The retries are gone. Both loop decks now set `.option sparse noopiter` and converge on their first attempt: the settling deck in about 4 s and the whole transistor deck in about 33 s at tt. With KLU the same decks still fail every stepping method, and they converge with KLU only when every node gets a 1 GΩ shunt (`rshunt=1e9`), which moves VMID by 1.3 mV, so that was not taken. The NaN of the first Newton iteration is still there, and the bias cell's own operating point is being made robust in the cell.

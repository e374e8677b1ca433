# ring_core layout: pole capacitor plates on one drop

After the rail fix LVS still found one cap_cmim fewer than the schematic and left the net VC unmatched, with VSS holding an extra HBT base and two rhigh ends.

The Metal4 drop from the top plate of C23 (VC) and the drop from its bottom-plate tab (VSS) were both drawn at the capacitor's centre line, and their spans overlapped by about 3 um. VC was shorted to VSS, and the shorted capacitor was dropped from the comparison.

The top-plate drop now leaves its TopVia1 landing sideways and comes down 6 um to the right of the bottom-plate drop.

# pfd: DN_RAW fell with the FB pulse

The first hand-drawn PFD flip-flop precharged its inverted output through a PMOS gated by the clock. DN_RAW then fell when the 0.9 ns FB pulse ended, before REF arrived, so the DN dead zone read 3 ns (no DN at all) and UP appeared in the wrong half of the sweep.

A PFD flip-flop with D tied high must only be set by the clock edge and only be cleared by the reset. The output node is now pulled down by the clock in series with an arm node and pulled up by the reset alone, and a weak keeper holds it in between. The arm node is cleared by the reset and re-armed only while the clock is low, so a clock still high after the reset cannot set the output again.

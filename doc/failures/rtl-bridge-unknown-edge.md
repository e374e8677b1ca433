# pll_ctrl: unknown bridge state counted as a clock edge

In the first d_cosim run of pll_ctrl, every count in the logic ran at twice the reference rate. The register writes of the loop wrapper landed on the wrong cycles, and the FLD handed off after 8 quiet cycles instead of 16.

The adc_bridge had in_low = 0.4 V and in_high = 0.8 V. Between those levels it passes the unknown state, so each REF_D rise reached Icarus as 0 to x and then x to 1. Verilog treats both transitions as a posedge, so every flip-flop clocked twice per reference cycle.

We set in_low and in_high to the same level (0.6 V, half of VDDD) on every bridge into the controller. The bridge then never passes an unknown value, and the check deck shows the handoff on exactly the 16th quiet cycle at tt, slow and fast.

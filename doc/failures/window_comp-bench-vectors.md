# window_comp: bench read zero for every output

The first window_comp bench reported WIDE and LEAD low in every cycle, although the waveforms switched as expected.

Two slips in the control script caused it. The result vectors were named wide and lead, which replaced the node vectors of the same names in the transient plot, so every later `find v(wide)` failed and the measured values stayed at their old contents. The comparisons were written with `>`, which the ngspice command line takes as output redirection inside `let`.

The result vectors are now named wide_bit and lead_bit, and every comparison in the control blocks uses gt and lt.

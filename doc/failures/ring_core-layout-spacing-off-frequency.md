# spacing bench: spacing judged at a frequency far from 3.0 GHz

On the first drawn ring the spacing bench reported the phase_spacing row as met (2.59° worst of two samples), although the ring ran at 1.43 GHz. Its secant search timed six periods within 3.5 ns, which a ring under 2 GHz does not give, so the measures failed, the deck fell back to VTUNE 1.3 V in band 14 and measured the spacing there.

The deck now times each period over three cycles (measurable down to 0.9 GHz), moves one band at a time from band 14 until a band reaches 3.0 GHz inside the VTUNE window of 0.9 to 1.7 V, and prints the crossings only when the run lies within 1 % of 3.0 GHz, after at most one more secant step. Otherwise it prints no crossings and the report fails. It also prints the frequency of every band that it tried.

# bias: "temperature limiting function received NaN" at the core HBT

The loop decks printed "The temperature limiting function received NaN" and then often failed their operating point, and the first HBT of the deck, in the bias core, was named with it. The bias cell was suspected because its ΔVbe core needs some hundred Newton iterations from the all-zero start.

The message comes from ngspice's limiter on the HBT thermal node. It is printed once a run, names no device, and only reports that the node voltages are already NaN. It does not depend on the bias cell: a single npn13G2 diode fed by a current source prints it and needs gmin stepping at every ambient we tried from 80 C up, while the same diode with selft=0 converges directly at all but one of those temperatures. ngspice starts every HBT with Vbe at its critical voltage and the internal base-collector junction reverse-biased by as much, which puts a large dissipation on the free thermal node in the first iteration. We did not trace which expression of the model then returns NaN. The bias cell alone prints the message at tt with KLU and at slow with either solver, and converges by dynamic gmin stepping at every corner.

So the NaN itself is harmless: ngspice drops the direct Newton solution and goes on with gmin stepping, which converges wherever every cell has a well-posed operating point. In the loop decks one did not, the prescaler with a balanced clock (see the prescaler note on its operating point). With that mended, the bias cell needed no change, and every loop deck converges on its first setting at every corner. The message still appears in every run and can be ignored.

The bias start-up was checked on its own bench with supply ramps from 0.1 to 10 us. Every output current is within 2 % of its final value 0.66 us (tt), 0.59 us (slow) and 0.61 us (fast) after VDDA reaches 95 %, set by the core loop, which settles with a time constant of about 200 ns.

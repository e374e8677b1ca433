# pfd: dead zone too narrow at the fast corner

The first dead zone was set to 1.01 ns at tt with a 1u switch NMOS and a 7.4u x 7.4u cap_cmim on each ramp. At the fast corner it measured 0.77 ns, below the 0.83 ns floor (half a divide-by-2 period at k = 8 plus the 0.2 ns left between the divider and sampler paths), and at slow it measured 1.31 ns.

The ramp is an rppd discharging a cap_cmim, and the kit moves both by 10 % in the same direction at bcs and wcs, so R·C alone spans 0.81 to 1.21 of typical. The switch resistance and the and2 trip point add about 5 % more in the same direction.

We doubled the switch NMOS to 2u, which takes most of the MOS share out, and raised the typical dead zone to 1.09 ns (8.1u x 8.1u) so the fast corner keeps 0.84 ns. Slow then gives 1.40 ns and slow at -40 C 1.53 ns. The window comparator is built from the same kind of RC and moves the same way, so the dead zone stays between 0.84 and 0.90 of the 1.3 ns window (WIN 4) at every corner.

# pfd_chain: dead zone fitted below the first pumping step

The first chain report fitted charge = I * max(0, error - D) by least squares over every step. With the old level_up, which lost pulses under about 0.25 ns and widened the rest, it placed D at 1.01 ns at tt, although the pump delivered nothing up to 1.3 ns.

The report now takes the dead zone where the level_up output pulse width extrapolates to zero, held between the last step that stayed quiet and the first that pumped. fll_cp still swallows pulses shorter than about 0.15 ns and then delivers about 150 fC at once, so the dead zone usually lands on the last quiet step. The ratio row uses the first step that pumped, which is the side that could stall acquisition.

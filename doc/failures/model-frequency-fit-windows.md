# model: the frequency fit lost the WIN = 10 window at fast

On the blocks of the band law the model bench stopped at the fast corner with "the run does not bracket the WIN = 10 window". The frequency deck measured the windows at WIN = 4 and 10 from errors of 1.0 to 1.6 ns and 2.1 to 2.9 ns, scaled by 0.8 at fast. With FB first, WIDE was already set at the smallest WIN = 10 error (1.68 ns), because the faster window_comp puts that window near 1.6 ns at fast.

The two codes were also not the ones pll_ctrl uses. The model draws a straight line through them, so its εL and εU windows at WIN_L = 7 and WIN_U = 11 were interpolated.

The deck now takes its two codes from pll_ctrl's WIN_L and WIN_U reset values and places the errors around each of them: 1.0 to 2.0 ns for WIN_L, with 0.15 ns steps near the window, and 1.9 to 2.9 ns for WIN_U, each scaled by the corner's R·C. At fast the windows now fall at 1.30 and 1.54 ns (WIN_L, FB and REF first) and 1.76 and 2.08 ns (WIN_U), each bracketed on both sides. The deck runs 28 reference slots instead of 16, which adds about 15 s to a fit.

# Loop run timing

The closed loop at k = 15 was timed on 20 ns slices of its decks before the form of the loop bench was fixed. Each slice starts from the operating point with the bench as it runs in the loop bench (reference, lane loads, pll_ctrl in d_cosim behind kit buffers, trap integration with a 6.6 ps step limit, which is 50 steps a cycle at 3.0 GHz). Wall times are for one ngspice thread on this machine while other simulations shared its eight cores (load about 5).

## Slices

| deck | MOS | HBT | time points | wall (s) | ms per step |
|---|---|---|---|---|---|
| whole loop on transistors | 946 | 196 | 3067 | 148 | 48.2 |
| settling deck (behavioural ring_core, div2, prescaler, swallow_counter) | 678 | 4 | 3772 | 77 | 20.5 |

The MOS counts include the 108 transistors of the 27 sg13g2_buf_1 around the d_cosim bridges. In the whole-loop slice fll_cp was still behavioural, because its netlist did not exist yet. The ring alone holds 144 of the 196 HBTs.

## Projection

The whole loop takes about 150 time points a nanosecond. A run of 1.1 us is then about 165,000 steps, which at 48 ms a step projects to about 130 minutes a corner. That is far over the 30 minutes a corner that the single run may take, so the loop bench uses the two-run form at every corner.

| run of the two-run form | length | projected wall time | measured at tt |
|---|---|---|---|
| ring fit (bias, vco_tune, ring_core, div2 on transistors) | 40 ns a band tried | about 45 s a band | 43 s, one band |
| settling run | 60 reference cycles | about 38 min | 37 min with two failed operating points, 112,080 time points |
| transistor run, started in lock | 10 reference cycles | about 12 min | 11 min for 13 cycles with the prescaler behavioural, 20,969 time points |

The loop bench is allowed 40 minutes a corner, and the settling run alone takes nearly all of it, so the two runs together do not fit. The transistor run does not depend on the settling run except for its VTUNE preset, and it could run beside it on a second core.

The settling run spends its first 105 ns with SYNC held by the loop wrapper, and the FLD needs 16 quiet cycles after that, so the handoff cannot come before about 270 ns. Most of its cost is the MOS count, because the behavioural ring and dividers cost little per step. The level shifters (140 MOS) and the bridge buffers (108 MOS) are over a third of it.

## Transistor run

With every cell on transistors the run at tt stopped before its first time step, because the operating point ended in NaN with every retry. A start from zero with `uic` and a 2 ns supply ramp did not serve either. The bias core did not start for 25 ns, VTUNE drained from its preset to 0.14 V, and at 31 ns the time step collapsed on a prescaler HBT with the same NaN. With the prescaler behavioural (863 MOS, 164 HBT) the operating point converged with `noopiter`, and 13 reference cycles took 663 s, which is 32 ms a step.

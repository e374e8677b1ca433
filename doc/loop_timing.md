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

## Two-run form

The ring fit runs first. The settling run and the transistor run then start together on two cores, because the transistor run takes its VTUNE preset from the fit and not from the settling run. The wall time of a corner is the fit plus the longer of the other two.

| run | cells on transistors | length | step limit | solver | measured at tt |
|---|---|---|---|---|---|
| ring fit | bias, vco_tune, ring_core, div2 | 40 ns, one band | 6.6 ps (50 a ring cycle) | KLU | 26 s |
| settling run | all but ring_core, div2, prescaler, swallow_counter (687 MOS, 4 HBT) | 80 reference cycles | 13.3 ps (50 a divide-by-2 cycle) | KLU | 2086 s, 105,043 time points |
| transistor run | all (889 MOS, 196 HBT) | 10 reference cycles | 6.7 ps | sparse | 475 s, operating point on the second try |

The whole bench took 35 minutes of wall time at tt, with the settling run setting the pace. At 26 s a reference cycle it is about 30 % cheaper a cycle than with the 6.6 ps step limit.

The settling run releases SYNC at 55 ns, and the FLD needs 16 quiet cycles after that, so the handoff cannot come before about 215 ns. At tt it came at 215.5 ns and the PH0 delay after each REF edge settled to within 1 ps by about 550 ns. The last 20 of its 80 cycles are the lock window. Most of its cost is the MOS count, because the behavioural ring and dividers cost little per step. The level shifters (140 MOS) and the bridge buffers (108 MOS) are over a third of it.

The transistor run uses the default sparse solver because its operating point fails with KLU (see the failure note on KLU). Each failed operating point attempt costs about 15 s on this deck.

## Transistor run

With every cell on transistors, including the prescaler, the run at tt converges with `noopiter` and runs its 10 cycles in 475 s, about 32 ms a step. FB holds exactly 15 divide-by-2 cycles in every period, and every sampler pulse moves VTUNE the way the held difference says.

The run starts near lock, not in it. At the fit's VTUNE of 1.391 V the ring runs at 3.026 GHz, 0.9 % above the channel, so the divide-by-2 phase slips about 80 ps a reference cycle and the held difference beats between -0.29 and +0.30 V. Its sidebands are therefore those of this beat and not of lock, so the bench prints them as transistor_spur_dbc, a figure with no limit. The reference spur (spur_dbc) comes from the last 20 cycles of the settling run, where the loop is locked and the pumps, sampler and filter that make the spur are on transistors, and the ring is the behavioural one fitted at the corner. power_mw does not depend on lock.

## Ring fit offset

At the same VTUNE the ring in the transistor run is 0.9 % faster than the fit says. The offset lies in the ring fit and not in the loop deck. VMID is 1.302 V in both decks. The fit deck alone, held at a constant VTUNE of 1.391 V, runs at 3.019 GHz from 2 to 6 ns and is still rising at 24 ns (3.022 GHz). The fit steps VTUNE upward every 8 ns and measures the second half of each step, so it reads the ring about 0.025 GHz low, which is 50 mV of VTUNE at band 6. A fit with longer windows, or one more point held at the found VTUNE, should remove most of it. The slow rise itself, with a time constant of some tens of nanoseconds, was not traced to its node.

## CI

In the CI run of the whole configuration on 8 cores the three corners ran side by side with the ring, ring_drift and spacing benches, and the whole of `signoff run` took 2,695 s (2,710 s with `make test`). The settling runs set the pace at about 40 minutes each. On 2 cores the six loop processes would share two cores, which puts CI near three times that, beyond its 120-minute limit. The settling run's cost is mostly its MOS count (level shifters, bridge buffers, the kit flip-flops of pfd and window_comp), so hand-made flip-flops and fewer bridge buffers are the first things to try.

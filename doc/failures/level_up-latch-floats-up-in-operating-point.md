# level_up: latch outputs read high during gmin stepping, so the loop decks found no operating point

After the source-switched level_up landed, both loop decks failed their operating point at tt, slow and fast in a clean clone: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, with every node NaN. The decks had converged with the previous level_up, and the tt run that had passed in a worked-in tree was made before that level_up was merged, so the failure was not one of the clean clone's paths, HOME or build order: the same decks failed the same way in the worked-in tree with an ordinary HOME. Putting the previous level_up back in every instance made both decks converge again in about 12 s, and so did putting it back only in the bus instances. In the settling deck, tying the bias cell's PD input to ground while the PD shifter stayed in place was enough, and in the transistor deck no single group of bus shifters was.

The cause is the bias node B. It is fed with about 1 uA, so during gmin stepping it stays near ground until gmin falls below about 1e-6 S, and until then MN1 and MN2 are off whatever the input. The latch PMOS then pull X and Y up against gmin alone, MP2 is ten times MP1, and Y wins: every shifter output reads high, whatever its input. The bias cell powers down, the band DAC, pulser, pump and VTUNE hold all switch, and when B finally comes up the whole loop must jump back to the real state, which the stepping cannot follow. Solver settings (Sparse or KLU, with or without noopiter, a 100-step gmin ladder, more source steps), a stronger B current (4 uA), a wider MP1, a wider MN2 and weak pull-downs gated from the 1.2 V side all failed.

We put a 40u hv PMOS header (MHP) between VDDA and the sources of MP1 and MP2, driven by a small inverter on B. While B is down the header is off, so X and Y cannot float up and every output stays low, which is also the state the loop expects at power-up. Once B is one threshold above VDDD the header is fully on. With it both loop decks converge by dynamic gmin stepping on their one setting (`.option sparse noopiter`) at tt, slow and fast, in 11 to 21 s.

The header adds series resistance to the pull-ups. From `signoff sim signoff/pll.toml level_up`:

| corner | rise (ps) | fall (ps) | 100 ps pulse out, error (ps) | before: rise, fall, error (ps) |
|---|---|---|---|---|
| tt | 93.3 | 96.0 | −4.7 | 90.5, 95.9, −0.4 |
| slow | 128.8 | 132.5 | −11.8 | 124.7, 132.5, −6.4 |

The chain bench (`signoff sim signoff/pll.toml pfd_chain`) gives the same rows with and without the header:

| corner | dead_zone_low (ns) | dead_zone_ratio | flag_errors |
|---|---|---|---|
| tt | 1.2456 | 0.8044 | 0 |
| slow | 1.5798 | 0.8328 (0.8320 before) | 0 |
| fast | 0.9432 | 0.8090 (0.8088 before) | 0 |

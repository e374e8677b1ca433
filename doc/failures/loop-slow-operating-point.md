# loop: no operating point for the loop decks at slow

At the slow corner (ss, 2.375 V, 125 °C, band 12 from the fits) both loop decks stopped before their first time step. The first Newton iteration ends in NaN at a thermal node ("The temperature limiting function received NaN"), and with `.option sparse noopiter` dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed. The same setting converges at tt.

Three settings were tried on the slow decks by hand:
- sparse without noopiter: both decks fail every stepping method (the transistor deck after 10 minutes of gmin stepping).
- KLU with a 1 GΩ shunt on every node (`rshunt=1e9`): the settling deck converges by dynamic gmin stepping, the transistor deck still fails.
- sparse with noopiter, the bench's setting: both fail.

The cause is in the cells, not in the solver setting: the bias cell's operating point and the prescaler's balanced latches are being made robust in their own cells. The loop bench keeps its one setting and gives no figures at slow until then.

After the prescaler's clock followers were made unequal, the decks still failed, now at tt as well, once main's source-switched level_up was in them. That cause and its fix are in the level_up note on the latch that floats up in the operating point. With the latch header in level_up, both decks converge on `.option sparse noopiter` at tt, slow and fast by dynamic gmin stepping. The settling deck also printed an overflow error from the stand-in's ring polynomial while gmin stepping passed through large tail currents, so the stand-in now clamps those currents to the fit's range.

# level_up: short pulses lost at the slow corner

The first shifter was the plain cross-coupled type (hv NMOS pull-downs 4u, hv PMOS latch 0.6u). The hv NMOS gets only VDDD = 1.14 V of gate drive at slow, about 30 uA/um at 125 C, and it had to fight a fully-on PMOS. Delays were 570 ps rising and 980 ps falling, and a 400 ps input pulse came out as 45 ps.

We put an hv PMOS in series with each latch PMOS and drove its gate from the 1.2 V input of the same side. With its gate at VDDD that PMOS has only about 1.2 V of Vsg, so it throttles the fight while the NMOS pulls down, and it is fully on for the pull-up. The NMOS were widened to 12u and the output inverter made small to keep the latch nodes light. A 300 ps pulse now passes at every corner (427 ps out at slow).

The cell is still asymmetric, because the falling output waits for the latch to flip. At slow the output falls 460 ps later than it rises, which widens every high pulse by that much.

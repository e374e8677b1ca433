# gm_cp: output still settling during the pulse

In the first closed loop the chain of sampler, pulser and gm_cp delivered 70 fC per volt of held difference at tt (core_gain bench, PW = 8, 1.09 ns), against 179 fC/V that the gm_cp bench read with static hold inputs. In the loop the hold nodes track the divide-by-2 output at 1.5 GHz until the sampling edge, so the input pair swings from rail to rail of its linear range in every cycle, and the held difference only appears 0.3 ns before PULSE opens.

A gm_cp bench that steps its holds through the real sampler showed two slow nodes:
- the NMOS mirror (8u/2u) that turns the folded current single-ended was still moving 3 ns after the sampling edge, with a time constant near 1 ns, so the current into OUT rose all through the pulse;
- each folding node carried about 70 fF of 16 um cascode source and 32 um folding-source drain, and settled in about 0.5 ns behind the cascode's 1/gm.

We also found that the static bench read more than gm_cp gives. Between pulses x is parked on the dump node, and with a static input it keeps carrying the full output current into the dump follower, whose output then sits up to 0.1 V away from OUT. That charge on x reached OUT at the next pulse and added about 23 % to the charge of a 1.67 ns pulse at tt.

We shortened the mirror to 4u/0.5u, the cascodes to 8u/0.5u and the folding sources and their reference to 8u/1u with the same W/L, at the same currents. With the stepped holds and PW = 8 (1.67 ns), the charge per volt at tt went from 125 to 240 fC/V, 0.81 of the 295 fC/V that the static bench reads, and within 1 % of the current that gm_cp settles to during a long pulse. The core_gain bench reads 250 fC/V for the same chain. The shorter mirror raised the static input offset from 1.5 to 11 mV, but with stepped holds the charge at zero held difference is 0.7 fC (about 3 mV), and the output compliance for a 10 % change is 0.64 to 1.90 V at tt and 0.62 to 1.74 V at slow.

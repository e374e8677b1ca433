# prescaler: no operating point with the swallow counter at slow

The whole transistor loop deck found no operating point at slow with the transistor prescaler, under every solver setting the loop script tried, and at tt it failed whenever KLU was selected. A deck of the prescaler and swallow_counter alone, with a 24 uA source for IB and both inputs held at the same DC level, reproduced it at slow and at tt: dynamic and true gmin stepping, source stepping and the transient operating point all failed after about 39,000 iterations. The same deck converged with MC held low, with the counter's clock taken from a source, with the counter held in reset, or with 50 mV between the two inputs. With MC held high and nothing on CLKO, dynamic gmin stepping failed as well.

At the operating point the ring has not started, so the divide-by-2 output is balanced and every prescaler latch sees a balanced clock: tracking and holding at half current each. With MC high the four half-clocked latches and their NOR gating form a loop that gmin stepping could not follow, and the counter's flip-flops, whose states are all consistent at DC, decide MC. Whether a deck converged depended on where Newton left MC.

We made the clock followers unequal: Q1 stays Nx=1 and Q2 is Nx=4, so CKT_N sits Vt ln4 (36 mV at 27 C) above CKT_P when the input is balanced. The latches then settle in one clock phase, masters tracking and slaves holding, and their DC states are plain latch states. Offsets of 10 and 25 mV from the bench sources had not been enough, and 50 mV was. With the change:
- prescaler and counter alone, and bias, div2, prescaler and counter together, converge by dynamic gmin stepping at tt, slow and fast;
- the transistor and settling decks of the loop bench converge on their first setting (method=trap, KLU, rshunt 1e12) at every corner, in 9 to 15 s for the transistor deck.

The offset costs some modulus timing: at 2.35 GHz and tt the latest MC change after CLKO rising that still takes effect in the next cycle fell from 0.46 to 0.40 ns, and at 2.9 GHz and fast from 0.31 to 0.29 ns, both well above the swallow counter's own CLK to MC delay (0.23 and 0.16 ns).

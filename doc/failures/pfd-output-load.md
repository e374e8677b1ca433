# pfd: UP and DN pulses shrank under the level shifter load

With UP and DN taken straight from the nor3_1 gates and the bench load raised from 5 fF to the 25 fF that level_up presents, every pulse lost about 0.12 ns. With the dead zone off, e = 0.25 ns gave a 0.14 ns pulse instead of 0.26 ns, and the measured dead zone grew by the same 0.12 ns.

The three series PMOS of nor3_1 pull the output up slowly into 25 fF while the NMOS pulls it down fast, so the rising edge lags and the pulse is narrowed.

Each nor3_1 now drives a buf_2, so the gate sees only the buffer input and the buffer drives the load with nearly equal edges. Widths now follow abs(e) + 0.03 to 0.05 ns at every corner.

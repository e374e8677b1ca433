# Operating point lost with the .ic start

The ring benches first started the ring by holding stage 0 apart for the operating point (.ic on S0_P and S0_N, at 2.5 V and 2.1 V, later 2.3 V and 2.0 V). At 125 C this operating point sometimes ended in NaN from the first Newton iteration. Gmin and source stepping gave up and the transient stopped at its first point on a stage 0 HBT, so the run printed no figure. It was met at the fast process at 125 C, in two of fourteen mismatch samples at the slow corner, and at the slow corner for band 0 with VTUNE from 1.6 V upward, where it repeated exactly on every rerun. The same settings converged at once without the .ic, and neither noopiter nor a smaller gmin helped.

The benches now let the operating point settle at the ring's symmetric balance point and start it with a 0.5 mA, 40 ps current pulse across the tap output (DIV_P to DIV_N), which reaches stage 0 through the tap's collector-base capacitance. The failing slow-corner setting converged and oscillated with the pulse. A first pulse of 2 mA drove the tap collector far below its load and once stopped a transient at its first steps, so it was cut to 0.5 mA. The benches also set rshunt=1e12, which on its own had cured the fast-process case at 125 C with the .ic start. Note that the two starts do not end in quite the same state: at tt the .ic start still read about 0.5 % higher in frequency and 0.4 mA lower in supply current between 25 and 30 ns.

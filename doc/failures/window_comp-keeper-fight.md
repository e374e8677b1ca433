# window_comp: hand-drawn flip-flops that fought their inputs

The first hand-drawn flip-flops were transmission-gate latches with weak keepers. Two faults showed in the block bench. WIDE never rose, because the output latch's gate joined two keeper-held nodes, and the latch's own keeper pulled the slave node back. After that was mended the windows came out 0.5 ns (code 4) to 0.9 ns (code 10) wider than before, because the master keeper held the sampled node against the slowly rising output of the ramp inverter.

Every latch now takes its data on gates only. The masters and slaves are clocked inverters, so only the slave, which is shut for most of the cycle, has a keeper, and it is never fought by a driving gate that is slow. The master of the WIDE flip-flop compares the ramp itself, which also removes the ramp inverter. The windows are back within 0.1 ns of the kit flip-flops, with 68 MOS against 128.

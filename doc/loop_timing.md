# Loop bench timing

The closed loop at k = 15 on transistors alone takes 150 time points a nanosecond and about 50 ms a point on this machine, so a single run long enough to settle from a phase error would take well over an hour a corner. The loop bench therefore uses the specification's two-run form at every corner. Both runs are driven by benches/loop_runs.py through the thin benches/loop.py, from the plain decks benches/loop_settling.spice and benches/loop_transistor.spice, which a small top deck of includes and .param lines wraps for each run.

## Form of the bench

A corner runs in this order:

1. The block fits of model/fit.py (vco_tune over every band, ring_core over its tail currents, div2 and sspd behind the real ring tap), on two cores. They give the band that reaches 3.0 GHz nearest VMID, its VTUNE and gain, the ring's frequency polynomial, the divide-by-2 swing and edge, and the sampler's linear range.
2. On one core, the transistor deck runs its first slice: the ring runs free with SS_EN low for 39 ns after the operating point at the fitted VTUNE. The frequency in three 6.5 ns windows at its end, extrapolated to the middle of the ten live cycles, corrects VTUNE (see the failure note on the ring's bias gate).
3. The same deck then runs again from its operating point at the corrected VTUNE, because a VTUNE step at the end of a free run does not hold (see the failure note on the VTUNE step). At 39 ns the bench stops that ngspice process through its pipe and reads its free run. Five early REF edges at uneven spacing have sampled the free-running divide-by-2, which gives the sampler's delay and so the phase of its zero. The bench sets the delay of the live REF train so that the first live sampling edge falls on that zero, and the same process resumes for ten reference cycles.
4. On the other core, the settling deck runs a first slice of 53 ns in which the stand-in's phase steps by 0.2 cycles after each REF edge, so that five edges sample the S-curve behind the stand-in. The settling run then starts 20° ahead of that zero.

| run | cells on transistors | length | step limit | solver |
|---|---|---|---|---|
| fits | bias, vco_tune, ring_core, div2, sspd (each deck alone) | DC sweep, short transients | 50 steps a ring cycle | KLU |
| settling run | all but pll_clock (ring_core, div2, prescaler, swallow_counter), 579 MOS and 4 HBT, pll_ctrl in d_cosim | 65 reference cycles | 13.3 ps, 50 steps a divide-by-2 cycle | sparse, from gmin stepping |
| transistor run | all, 869 MOS and 196 HBT | 40 ns free, then 10 reference cycles | 6.67 ps, 50 steps a ring cycle | sparse, from gmin stepping |

## Settling run

The stand-in for pll_clock is one phase integrator. Its divide-by-2 output is a tanh of the sine of that phase, with the fitted swing and edge, and its prescaler and counter are event-driven logic clocked by the divide-by-2 crossings. It has no latch and makes no 3 GHz waveform, and the ring's edge times for drift_ps and spur_dbc are computed from the phase itself. Its phase stands still until SS_EN is high and SYNC is low, so the run starts exactly on the channel, with VTUNE at its preset, 20° ahead of the sampler's zero, and with FLL_EN high and FLD_M = 8 written through the registers. The FB edge then sits inside the PFD's dead zone and the FLL is silent, so the response is the core loop's phase-step response, the same start as the model's phase_step. The FLD must hand off within 15 cycles of the start, and drift_ps and spur_dbc come from the last 20 cycles.

The controller's bridges have no kit buffers around them any more. Each input of pll_ctrl is loaded by 3 fF, and each output drives its net through 2 kΩ.

## Cost

Most of the cost is device evaluation: in a 30 ns slice of the settling deck, 22 of 27 s went to loading the matrix, at about 3.5 Newton iterations a time point. A 40 ps step limit saved 17 %, and looser reltol, vntol or abstol saved nothing, so the step limit stays at 50 steps a cycle. The settling deck's cost is set by its MOS count (pfd and window_comp 246, level shifters 140), and the transistor deck's by the ring's 144 HBTs and the same MOS.

## Measured times

Wall times at tt, one ngspice thread a run, while the other parts' simulations kept the machine's eight cores at a load of 8 to 19. The development run was `python3 benches/loop.py loop` with SIGNOFF_CORNER=tt, before the REF edges were timed at VDDD/2 in the transistor run and before the settling run waited for vco_tune.

| step | development run (s) | time points |
|---|---|---|
| fits (sampler beside vco_tune, then ring) | 87 | |
| settling slice, 53 ns | 144 | |
| settling run, 65 cycles | 1561 | 50,809 |
| transistor first slice, 39 ns | 438 | |
| transistor run, 39 ns free and 10 cycles | 1458 | |
| whole bench | 1983 | |

The settling run costs about 31 ms a time point and the transistor run about 60 ms, both at 50 steps a cycle of their fastest waveform. Neither meets its aim of 12 and 15 minutes on this machine under this load, and the loop bench's minutes are set to 60 so that the bench is not stopped by signoff's time-out. The ways left to cut it are fewer MOS in pfd, window_comp, swallow_counter and the level shifters (the settling deck's cost is set by its 579 MOS), a ring_core whose bias gate settles within the HBTs' thermal time so that the transistor run's free run can end near 20 ns, and a machine that is not shared.

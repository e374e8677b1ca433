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
| settling run | all but pll_clock (ring_core, div2, prescaler, swallow_counter), 579 MOS and 4 HBT, pll_ctrl in d_cosim | 70 reference cycles, the first 10 before the start | 13.3 ps, 50 steps a divide-by-2 cycle | sparse, from gmin stepping |
| transistor run | all, 869 MOS and 196 HBT | 40 ns free, then 10 reference cycles | 6.67 ps, 50 steps a ring cycle | sparse, from gmin stepping |

## Settling run

The stand-in for pll_clock is one phase integrator. Its divide-by-2 output is a tanh of the sine of that phase, with the fitted swing and edge, and its prescaler and counter are event-driven logic clocked by the divide-by-2 crossings. It has no latch and makes no 3 GHz waveform, and the ring's edge times for drift_ps and spur_dbc are computed from the phase itself. Its phase stands still until the first REF edge after 100 ns with SS_EN high and SYNC low, so the run starts exactly on the channel, with VTUNE at its preset, 20° ahead of the sampler's zero, and with FLL_EN high and FLD_M = 8 written through the registers. The FB edge then sits inside the PFD's dead zone and the FLL is silent, so the response is the core loop's phase-step response, the same start as the model's phase_step. The FLD must hand off within 15 cycles of the start, and drift_ps and spur_dbc come from the last 20 cycles.

The controller's bridges have no kit buffers around them any more. Each input of pll_ctrl is loaded by 3 fF, and each output drives its net through 2 kΩ.

## Transistor run

The transistor run holds the control bus in its locked state (band of the fit, PW 8, WIN_U, P = 7, S = 1, SYNC and FLL_EN low, DZ_EN high) and raises SS_EN at 40 ns. It fails itself when the ring's mean frequency over the ten live cycles is more than 0.1 % off 3.0 GHz, when a sampled error leaves the S-curve's linear range, when a divider period holds other than 15 divide-by-2 cycles, or when a correction has the wrong sign. The linear range is where a sine with the sampler fit's peak and zero slope stays within 10 % of its tangent. gm_cp delivers charge at zero input, so each pulse's VTUNE step (less the drift just before it) is fitted against the held difference, and a correction is judged against the held difference at which the steps vanish.

The slow rise of the ring at constant VTUNE was traced to IB inside ring_core, the gate of the 500 unit tail devices of the phase buffers and taps, which settles with a time constant of 65 ns after the ring starts (see the failure note on the ring's bias gate). The HBTs' thermal nodes settle in about 5 ns. stand_in_cells counts XSPICE and B elements and behavioural subcircuits under pll_top in the transistor deck.

## Results at tt

From `signoff sim signoff/pll.toml loop --corner tt` on the schematic netlists, band 6, with the loop filter of the model's centred loop gain.

| figure | value | run |
|---|---|---|
| handoff after the start | 4.0 cycles (145.4 ns) | settling |
| step at the start, from the settled phase | 15.0° | settling |
| drift_ps, last 20 cycles | 0.076 | settling |
| spur_dbc | −64.9 | settling |
| model_error_pct | 7.9 | settling against the model's typical parameters |
| ring frequency, ten live cycles | 3.0016 GHz | transistor |
| divider count | 15 in every period | transistor |
| corrections of the right sign | 9 of 9 judged, 36 mV of VTUNE a volt, zero at −36 mV | transistor |
| largest sampled error | 25.0° (linear range ±28.4°) | transistor |
| transistor_spur_dbc | −49.3 | transistor |
| power_mw | 48.1 | transistor |
| stand_in_cells | 0 | transistor |

The settling run starts 20° ahead of the sampler's zero, and gm_cp's charge at zero input holds the lock point about 5° ahead of that zero, so the step measured from the settled phase is 15°. The model is started at that measured step. In the transistor run the ring is still speeding up by about 0.9 MHz in 10 ns when the live cycles start, so the sampled error moves from 0.4° to 25° over the ten cycles while the corrections grow with it.

## Slow and fast

At fast (band 3, Kvco 1.10 GHz/V from the fits) the settling run of `signoff sim signoff/pll.toml loop --corner fast` handed off 4.0 cycles after the start, with a step of 16.5°, a drift of 0.011 ps over the last 20 cycles, a reference spur of −60.8 dBc and a model error of 14.3 % against the model's fast parameters, in 1693 s. Its transistor run failed its own check: the ring ran within 0.1 % and the divider counted 15 in every period, but the sampled error grew from 0.4° to 29.6° and left the ±25° linear range at cycle 8, because the ring was still speeding up as at tt. The bench exits non-zero at fast for that reason.

At slow (band 12, Kvco 0.34 GHz/V) neither loop deck finds an operating point, so the bench gives no figures there (see the failure note on the slow operating point).

## Measured times

Wall times at tt, one ngspice thread a run, while the other parts' simulations kept the machine's eight cores at a load of 6 to 19. The run is the one above.

| step | wall (s) | time points |
|---|---|---|
| fits (sampler beside vco_tune, then ring) | 75 | |
| settling slice, 53 ns | 140 | |
| settling run, 70 cycles | 1642 | 54,643 |
| transistor first slice, 39 ns | 415 | |
| transistor run, 39 ns free and 10 cycles | 1486 | about 23,000 |
| whole bench | 1976 | |

The settling run costs about 30 ms a time point and the transistor run about 65 ms, both at 50 steps a cycle of their fastest waveform. In a 30 ns slice of the settling deck, 22 of 27 s went to loading the matrix, at about 3.5 Newton iterations a time point. A 40 ps step limit saved 17 %, and looser reltol, vntol or abstol saved nothing, so the step limit stays at 50 steps a cycle.

Neither run meets its aim of 12 and 15 minutes on this machine under this load, and the bench's minutes are set to 60 so that signoff's time-out does not stop it. The corner takes about 33 minutes of wall time and 60 core-minutes, against 29 in the CPU budget. The settling deck's cost is set by its 579 MOS (pfd and window_comp 246, level shifters 140), and the transistor deck's by the ring's 144 HBTs and the same MOS plus swallow_counter's 236. What is left to cut:
- fewer MOS in pfd, window_comp, swallow_counter and the level shifters
- a ring_core whose bias gate settles within the HBTs' thermal time, so that both free runs of the transistor run can end near 20 ns
- a machine that is not shared while CI runs

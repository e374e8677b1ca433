# Loop bench timing

The closed loop at k = 15 on transistors alone takes 200 time points a nanosecond at the 5 ps step it needs and 45 to 65 ms a point on this machine, so a single run long enough to settle from a phase error would take well over an hour a corner. The loop bench therefore uses the specification's two-run form at every corner. Both runs are driven by benches/loop_runs.py through the thin benches/loop.py, from the plain decks benches/loop_settling.spice and benches/loop_transistor.spice, which a small top deck of includes and .param lines wraps for each run.

## Form of the bench

A corner runs in this order:

1. Every block fit of the model (model.fit.parameters, the same decks and functions as the model bench), one deck after another on one core. They give the model's parameter set at the corner, and the ring, tuning and sampler logs they leave give the stand-in: the band that reaches 3.0 GHz nearest VMID, its VTUNE and gain, the ring's frequency polynomial, and the divide-by-2 swing and edge. The band's PW code and the window codes are pll_ctrl's reset values.
2. On one core, the transistor deck runs its first slice: the ring runs free with SS_EN low for 19 ns after the operating point at the fitted VTUNE. The frequency in three 4 ns windows at its end, extrapolated to the middle of the ten live cycles, corrects VTUNE.
3. The same deck then runs again from its operating point at the corrected VTUNE, because a VTUNE step at the end of a free run does not hold (see the failure note on the VTUNE step). At 19 ns the bench stops that ngspice process through its pipe and reads its free run. Five early REF edges 3.13 ns apart have sampled the free-running divide-by-2 at spread phases, which gives the sampler's delay and so the phase of its zero. The bench sets the delay of the live REF train so that the first live sampling edge falls on that zero, and the same process resumes for ten reference cycles. If that free run still misses 3.0 GHz by more than 0.03 %, the bench first takes one secant step on VTUNE from the two free runs and runs the deck once more from its operating point (see the failure note on the VTUNE gain).
4. On the other core, the settling deck runs through its pipe too. In its first 49 ns the stand-in's phase steps by 0.2 cycles after each REF edge, so that five edges sample the S-curve behind the stand-in. The bench stops there, shifts the stand-in's phase so that the run starts 20° ahead of that zero, and resumes. The core loop starts later, at the first REF edge after 200 ns with SS_EN high and SYNC low, because vco_tune settles with a time constant of about 25 ns after the band is written (see the failure note on the settling start).
5. The fitted model runs the same phase step from the step the settling run measured at its start, and model_error_pct is the largest difference between the two per-cycle series as a share of that step.

| run | cells on transistors | length | step limit | solver |
|---|---|---|---|---|
| fits | each fit deck's own cells | DC sweeps and short transients | each deck's own | KLU |
| settling run | all but pll_clock (ring_core, div2, prescaler, swallow_counter), 553 MOS and 8 HBT, pll_ctrl in d_cosim | 80 reference cycles, the first 20 before the start | 13.3 ps, 50 steps a divide-by-2 cycle | sparse, from gmin stepping |
| transistor run | all, 845 MOS and 202 HBT | 20 ns free, then 10 reference cycles | 5 ps, 67 steps a ring cycle | sparse, from gmin stepping |

## Settling run

The stand-in for pll_clock is one phase integrator. Its divide-by-2 output is a tanh of the sine of that phase, with the fitted swing and edge, and its prescaler and counter are event-driven logic clocked by the divide-by-2 crossings. It has no latch and makes no 3 GHz waveform, and the ring's edge times for drift_ps and spur_dbc are computed from the phase itself. Its phase stands still until the core loop starts, so the run starts exactly on the channel, with VTUNE at its preset and 20° ahead of the sampler's zero. FLD_M = 8 is written through the registers, so the detector counts from SYNC and hands off at about 155 ns, some 5 cycles before the start. The FB edge sits inside the PFD's dead zone and the FLL is silent either way, so the response is the core loop's phase-step response, the same start as the model's phase_step. The FLD must hand off no later than 15 cycles after the start, and drift_ps and spur_dbc come from the last 20 cycles.

The phase shift that sets the start is made before SYNC last falls (at about 65 ns), so the counter is restarted on the shifted phase. Each input of pll_ctrl is loaded by 3 fF, and each output drives its net through 2 kΩ.

## Transistor run

The transistor run holds the control bus in its locked state (band of the fit, that band's PW_TABLE code, WIN_U, P = 7, S = 1, SYNC and FLL_EN low, DZ_EN high) and raises SS_EN at 20 ns. It fails itself when the ring's mean frequency over the ten live cycles is more than 0.1 % off 3.0 GHz, when a sampled error leaves the S-curve's linear range, when a divider period holds other than 15 divide-by-2 cycles, or when a correction has the wrong sign. The linear range is where a sine with the sampler fit's peak and zero slope stays within 10 % of its tangent. The fitted S-curve itself, which is sharper than a sine near its zero, stays within 10 % of its tangent over a smaller range, printed as sampler_linear_deg. gm_cp delivers charge at zero input, so each pulse's VTUNE step (less the drift just before it) is fitted against the held difference, and a correction is judged against the held difference at which the steps vanish.

With the band-law ring_core the ring's bias gate IB settles in about 4 ns after the ring starts, and the frequency in about 6 ns with the HBTs' thermal nodes, so 20 ns of free run leave about 0.02 % to the three-window fit (see the failure note on the ring's bias gate). stand_in_cells counts XSPICE and B elements and behavioural subcircuits under pll_top in the transistor deck.

## Results

The final runs were made with `signoff sim signoff/pll.toml loop --corner X` for tt, slow and fast at commit 928aaaf, on the schematic netlists of main with the band law and the refit. The transistor-run figures below are the bench's own output. Those runs stopped on the settling run's handoff check, because with the later start the detector had already handed off 5 cycles before the core loop started, which the check did not yet allow. The settling figures below were therefore computed from each run's own settling_run.txt and parameters.json, after the run, with the bench's figure functions as committed next (settling_figures, the fitted model's phase_step and model_error_pct). No signoff run of the committed bench has been made since.

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| band, PW code | 11, 5 | 13, 5 | 8, 4 | fits |
| FLL_EN fell (ns), before the start at 205 ns | 155.4 | 155.4 | 155.3 | settling |
| step at the start, from the settled phase (deg) | 20.1 | 23.1 | 20.5 | settling |
| drift_ps, last 20 cycles | 0.111 | 0.317 | 0.014 | settling |
| spur_dbc | −72.8 | −72.2 | −72.2 | settling |
| model_error_pct, model fitted in the same run | 9.3 | 13.2 | 6.9 | settling and model |
| ring frequency over the ten live cycles (GHz) | 2.9995 | 3.0005 | 3.0000 | transistor |
| divider count in every period | 15 | 15 | 15 | transistor |
| corrections of the right sign | 8 of 8 | 7 of 7 | 7 of 7 | transistor |
| largest sampled error (deg) | 8.0 | 11.0 | 1.0 | transistor |
| linear range of the sine check (deg) | ±28.6 | ±35.0 | ±24.6 | fits |
| fitted S-curve within 10 % of its tangent (deg) | 8.8 | 11.6 | 5.4 | fits |
| transistor_spur_dbc | −66.4 | −49.7 | −69.6 | transistor |
| power_mw | 37.7 | 40.4 | 38.0 | transistor |
| stand_in_cells | 0 | 0 | 0 | transistor |
| secant runs | 1 | 1 | 1 | transistor |

Every transistor run needed its secant step. The first slice ran 1.1, 2.6 and 0.7 % below 3.0 GHz at the fitted VTUNE at tt, slow and fast, and after the secant step the ten live cycles ran within 0.02 % of it. The largest sampled error stays inside the sine check's range at every corner, and inside the fitted S-curve's own 10 % range at tt and slow, while the fast run's errors stayed within 1°.

## Measured times

Wall times of each single-threaded ngspice run in the final runs above, with the three corners running side by side (six ngspice processes of this bench, and the other parts' runs, on 8 cores). Wall and CPU time of a run are about equal here, since each run had a core of its own most of the time.

| step | tt | slow | fast |
|---|---|---|---|
| fits (s) | 135 | 136 | 165 |
| settling run (s) | 1476 | 1487 | 1513 |
| settling run, time points | 62,405 | 61,848 | 63,318 |
| transistor first slice (s) | 212 | 225 | 231 |
| transistor run with its secant free run (s) | 1547 | 1591 | 1652 |
| whole bench, wall (s) | 1894 | 1952 | 2048 |
| whole bench, CPU (core-minutes) | 56 | 57 | 59 |

The settling run took about 24 ms a time point and the transistor run about 50 ms. Neither run meets its aim of 12 and 15 minutes on this machine under this load, and the bench spends about 57 core-minutes a corner against 29 in the CPU budget, so the bench's minutes are set to 75. The settling run's 62,000 points at 50 steps a divide-by-2 cycle and the transistor run's 30,000 points at 5 ps set the cost. What is left to cut:
- the 20 reference cycles before the start, which a band written before reset, or a faster vco_tune after a band write, would shorten
- the secant run, which a ring fit that matched the loop deck within 0.1 % would remove (about 4 minutes a corner)
- the settling run's live cycles, 60 where the model asks for about 50
- a machine that is not shared while CI runs

## Cost cuts

Each of these was measured at tt, on short runs where a whole run was not needed.

- The settling run's S-curve slice is now the first 49 ns of the run itself, through the pipe. That saves the slice's own operating point and 49 ns of run, 100 s at tt.
- The transistor run's free runs end at 19 ns instead of 39 ns, which the faster IB gate of the band-law ring_core allows. That saves about 8,000 time points over the two free runs.
- The transistor run needs a 5 ps step with the band-law ring (see the failure note on its time step), a third more points than the 6.67 ps it had. A breakpoint source that held the step to 2 ps only at the start cost 5.8 times the points of its first 4 ns and was dropped.
- The lighter pfd and window_comp brought the settling deck from about 30 to 14 ms a time point, measured in a 35 ns slice at tt with the machine lightly loaded. Under the load of the runs below it took 24 to 25 ms a point.
- KLU still finds no operating point for the transistor deck after the level_up fix, so both loop decks stay on the sparse solver.
- Fewer reference cycles: on the refitted model the drift over the last 20 of 50 live cycles would be 0.38, 0.60 and 0.12 ps at tt, slow and fast, against 2 ps. Cutting the live part from 60 to 50 cycles would save an eighth of the run, and the bench keeps 60 until a transistor-level settling run at every corner shows the same margin. The later start that the band-law vco_tune needs added 10 cycles.
- Holding the stand-in's divide-by-2 still while the sampler holds was not tried. The stand-in's divider counts the crossings of that waveform at every time point, so it would first have to be rebuilt on the integrated phase, and the step would still have to resolve the FB edge near each REF edge.
- Looser reltol, vntol or abstol saved nothing on the settling deck in the previous measurement, and a 40 ps step limit saved 17 %, so the step limit stays at 50 steps a cycle.

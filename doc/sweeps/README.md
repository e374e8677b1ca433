# Channel sweeps

Every channel k = 8 to 15 (f = 2·k·100 MHz, 1.6 to 3.0 GHz) is run at the tt, slow and fast corners of the specification by two make targets outside CI (mk/sweeps.mk). Each writes one CSV table here with a row for every channel and corner. A run or channel that failed keeps its row, with its status and the reason in the note column. The CSVs are generated files: they are written by their make target through sweeps/tables.py and committed with it. A target exits 1 when any row is not met.

The status column reads `met` when every figure of the row lies within the specification's limits for the rows that judge the same figure, `missed` with the rows missed, `failed` when the run stopped or reported a problem of its own, and `not run` when no log was left.

## Model sweep

`make sweep-model` runs the model bench (`signoff sim signoff/pll.toml model --corner C --out build/sweeps/model/C`) at the three corners side by side and reads each corner's command.log. The model bench already covers every channel, so no run is added for the sweep.

| column | meaning |
|---|---|
| band, pw_code | band the fitted model chooses for the channel and its PW_TABLE code |
| lock_time_us | cold-start lock time, worst of the eight starting phases of the divider |
| unlocked_starts | starting phases that did not lock within the cold start |
| bandwidth_mhz, phase_margin_deg | unity-gain frequency and phase margin of the core loop's open-loop gain |

model.csv was written by the commands of `make sweep-model`, its three signoff sim runs and then its table command, run from the shell at commit b11ae21 on 2026-12-21 (18:32 to 18:40 UTC). The model bench has not changed since. The three corners ran side by side on a machine shared with other runs, and the model bench took 240, 481 and 286 s of CPU at tt, slow and fast (slow includes the jitter estimate). The figures are those of the model fitted at each corner on the extracted ring, not of a closed-loop simulation.

| corner | lock_time_us | bandwidth_mhz | phase_margin_deg | status |
|---|---|---|---|---|
| tt | 5.325 to 5.715 | 4.938 to 5.542 | 59.02 to 59.17 | met at every channel |
| slow | 5.335 to 5.675 | 4.693 to 5.663 | 58.69 to 59.71 | met at every channel |
| fast | 5.365 to 5.835 | 4.682 to 5.301 | 56.85 to 57.65 | met at every channel |

## Settling sweep

`make sweep-settling` runs the loop bench's settling run at every channel and corner, 24 runs four at a time (SWEEP_JOBS), each as `signoff sim sweeps/channels.toml settling --corner C --at channel=K --out build/sweeps/settling/C.kK`, and reads each run's command.log. sweeps/channels.toml includes signoff/pll.toml and adds the bench `python3 benches/loop.py settling`, which runs the loop bench's block fits and its settling run alone at the channel that signoff passes, then compares the phase step with the model fitted in the same fits. The loop bench itself still runs at k = 15 and writes the same decks as before.

The fits of a corner are made once by its first run and read back by the others from build/sweeps/settling_fits, which the target empties first. A channel other than k = 8 and 15, the two channels whose sampler the model fits, runs one sampler deck of its own for the stand-in's divide-by-2 edge. Every channel also runs the dividers fit deck at its own P and S, which gives the time from the counted divide-by-2 edge to FB through prescaler and swallow_counter, and the stand-in's FB takes that delay. The stand-in keeps the ring fit that the loop bench scales onto a settled run at 3.0 GHz, because the run holds the stand-in on the channel until the core loop starts and only its slope near that point acts afterwards.

Every channel starts 20° of the divide-by-2 period ahead of the sampler's zero, as the architecture gives the settling run's phase error. At tt the fitted S-curve stays within 10 % of its tangent for 2.9° at k = 8 and 8.8° at k = 15, 10 and 16 ps, because the divide-by-2 edge keeps its length of 32 to 36 ps while the period grows, so the 20° start drives k = 8 about 7 times its linear range, against 2.3 times at k = 15. A start fixed at 37 ps at every channel was run and not taken (failure note on the settling run at the low channels).

| column | meaning |
|---|---|
| band, pw_code | band that holds the channel nearest VMID in the ring fit, and its PW_TABLE code |
| step_deg | phase error at the first live edge against the settled phase (the start is set 20° ahead of the sampler's zero) |
| handoff_ns, handoff_cycles | time FLL_EN fell, and cycles after the core loop's start (0 when it fell before) |
| drift_ps | peak-to-peak drift of the ring's edge against the reference over the last 20 of 45 live cycles |
| settling_spur_dbc | largest reference sideband over the same 20 cycles, from the stand-in's phase |
| model_error_pct | largest difference between the run's and the model's phase step, as a share of the step |
| settled_vtune_v, settling_start_drift_mhz | mean VTUNE over the last 20 cycles, and the stand-in's change in the cycle before the start |
| settling_points, settling_wall_s, bench_cpu_s | time points and wall time of the settling run, and CPU time of the whole command |

The status compares drift_ps with lock_typical (at tt) and lock_corners, and model_error_pct with model_agreement. The loop bench judges those rows at k = 15 alone, so a miss at another channel is recorded here and misses no row of the specification.

settling.csv comes from runs on 2026-12-21, from 18:34 to 20:30 UTC, with the bench code of commit f6b39b8 (the later commits of the sweep changed only the table script, the target's order and the documents). Each run was made by the target's run rule (`make build/sweeps/settling/C.kK.done`), started from the shell at most four at a time, counting the model sweep's runs, on a machine shared with other runs, and the table by the target's table command. All 24 ran. Each took 12 to 21 minutes of CPU (bench_cpu_s), 372 minutes in all, and the fits of a corner took 225 to 399 s of wall time in its k = 15 run. The figures come from the settling run, whose ring and dividers are a behavioural stand-in fitted at the corner on the extracted ring and whose other blocks are schematics on transistors.

The runs at k = 15 repeat the loop bench's figures in the clean-clone CI run at feaf87d to the digits given there: drift_ps 1.027, 1.198 and 0.509 ps and model_error_pct 9.1, 14.0 and 8.4 % at tt, slow and fast.

| corner | drift_ps | model_error_pct | settling_spur_dbc | not met |
|---|---|---|---|---|
| tt | 0.965 (k = 14) to 3.729 (k = 9) | 9.07 (k = 15) to 21.33 (k = 9) | −82.5 to −76.9 | k = 8, 9 and 10 |
| slow | 1.198 (k = 15) to 3.606 (k = 8) | 13.98 (k = 15) to 19.92 (k = 8) | −78.4 to −75.0 | k = 8, 9, 10, 12 and 13 |
| fast, k = 9 to 15 | 0.509 (k = 15) to 1.327 (k = 10) | 5.96 (k = 11) to 11.98 (k = 9) | −81.9 to −72.1 | |
| fast, k = 8 | 571 (no lock) | 209 | −44.0 | k = 8 |

At tt and slow the low channels settle more slowly than the model and leave more drift in the last 20 cycles (failure note on the settling run at the low channels). At fast and k = 8 the detector had not handed off when the core loop started, and the ring left the channel (failure note on k = 8 at fast). In every other run FLL_EN fell at 155.3 to 155.4 ns, or at 145.4 ns at k = 8 and tt, before the start at 185 ns.

### Reruns with the FB delay, and with a start fixed in time that was not taken

settling.csv still holds the sweep at f6b39b8, before the stand-in's FB took the dividers' delay. The runs below were made afterwards, most of them at commit 3a026c2, which also started every channel 37 ps (20·k/15°) ahead of the sampler's zero. That start was reverted, because the architecture starts the settling run 20° from the zero at every channel, so the 3a026c2 rows show what a smaller start at the low channels gives and are not figures of the bench as it stands. The runs were made with the target's run rule (`make build/sweeps/settling/C.kK.done`), one or two at a time on a loaded machine, and are not in the table. k = 8 at fast and tt was also run at 03047d8 with the FB delay alone (failure notes on k = 8 at fast and on the low channels).

| run | commit | step_deg | drift_ps | model_error_pct | settling_spur_dbc | handoff_ns | bench_cpu_s | status |
|---|---|---|---|---|---|---|---|---|
| tt, k = 8 | 3a026c2 | 10.36 | 1.775 | 21.96 | −75.6 | 145.37 | 741 | missed model_agreement |
| tt, k = 9 | 3a026c2 | 15.48 | 2.045 | 20.09 | −75.9 | 155.38 | 576 | missed lock_typical, lock_corners, model_agreement |
| tt, k = 10 | 3a026c2 | 12.96 | 1.243 | 16.02 | −76.1 | 155.37 | 752 | met |
| tt, k = 15 | 03047d8 | 22.20 | 0.941 | 9.12 | −77.6 | 155.37 | 638 | met |
| slow, k = 8 | 3a026c2 | 11.24 | 1.504 | 18.17 | −74.1 | 145.41 | 612 | met |
| slow, k = 9 | 3a026c2 | 12.62 | 1.648 | 17.95 | −74.0 | 155.42 | 656 | met |
| slow, k = 10 | 3a026c2 | 14.46 | 1.514 | 17.57 | −74.0 | 155.42 | 699 | met |
| slow, k = 12 | 3a026c2 | 18.56 | 1.586 | 15.42 | −74.4 | 155.43 | 755 | met |
| slow, k = 13 | 3a026c2 | 20.07 | 1.462 | 14.11 | −75.4 | 155.43 | 828 | met |
| slow, k = 15 | 3a026c2 | 22.93 | 1.264 | 13.82 | −78.2 | 155.41 | 1,060 with the fits | met |
| fast, k = 8 | 3a026c2 | 13.12 | 0.949 | 7.49 | −77.9 | 145.35 | 526 | met |
| fast, k = 15 | 3a026c2 | 20.39 | 0.568 | 8.26 | −72.2 | 155.34 | 755 | met |

The other channels have not been rerun since these changes, so their rows in settling.csv are those of f6b39b8.

### Reruns with the FB delay and the 20° start

The channels that missed at tt and slow were run again at commit 5d5b0fd, whose bench code is that of the clean-clone CI run at 347184e (the stand-in's FB with the dividers' delay and the 20° start), by the target's run rule (`make build/sweeps/settling/C.kK.done`), eight at a time on an otherwise idle 8-core machine. They are not in settling.csv.

| run | step_deg | drift_ps | model_error_pct | settling_spur_dbc | handoff_ns | bench_cpu_s | status |
|---|---|---|---|---|---|---|---|
| tt, k = 8 | 19.84 | 3.024 | 23.55 | −77.0 | 145.37 | 964 | missed lock_typical, lock_corners, model_agreement |
| tt, k = 9 | 23.66 | 2.793 | 21.41 | −80.7 | 155.36 | 791 | missed lock_typical, lock_corners, model_agreement |
| tt, k = 10 | 19.53 | 1.994 | 17.14 | −78.4 | 155.37 | 790 | met |
| slow, k = 8 | 20.86 | 3.118 | 20.15 | −76.1 | 145.41 | 733 | missed lock_corners, model_agreement |
| slow, k = 9 | 20.77 | 2.087 | 18.82 | −75.0 | 155.42 | 742 | missed lock_corners |
| slow, k = 10 | 21.25 | 1.749 | 18.50 | −74.9 | 155.42 | 970 | met |
| slow, k = 12 | 22.66 | 2.086 | 15.70 | −75.2 | 155.43 | 806 | missed lock_corners |
| slow, k = 13 | 22.79 | 1.844 | 14.08 | −75.7 | 155.42 | 792 | met |

With the delay the drift at the low channels moves by −1.0 to +0.3 ps against the sweep at f6b39b8, and k = 10 at tt and k = 10 and 13 at slow now meet it. The model error at k = 8 and tt grew from 20.1 to 23.5 %, and k = 8 at slow now misses by 0.15 points.


## Phase spacing in bands 13 and 14

At slow both band 13 and band 14 reach 3.0 GHz inside the VTUNE window of 0.9 to 1.7 V, and the band search may settle in either. `make spacing-bands` runs signoff/spacing.toml whole (DRC, LVS and the row phase_spacing_bands on the drawn ring), outside CI, and writes spacing_bands.csv through sweeps/tables.py with one row for each band and mismatch sample. Its bench (benches/spacing_band.spice) holds the band fixed, tunes VTUNE by secant steps until the ring runs within 0.2 % of 3.0 GHz, and takes the spacing as the mean over the four periods after 3 ns, with the tap driving div2 as in pll_clock. signoff draws the same 30 seeds in each band. A sample whose band needs VTUNE above 1.7 V for 3.0 GHz is still measured there, and its VTUNE is in the table.

| column | meaning |
|---|---|
| vtune_v, f_ghz | VTUNE of the measured run and the ring's frequency over its four periods |
| error_deg | largest deviation of an adjacent spacing from 45° |
| worst_pair | the two phases of that spacing |

The run in spacing_bands.csv was made at commit c0d7835 with `make spacing-bands` on 8 cores. Band 13 needed VTUNE 1.495 to 1.802 V (above 1.7 V in 6 samples) and band 14 1.165 to 1.522 V. The worst error was 3.755° in band 13 (sample 17, PH6-PH7, then 3.632° and 3.600° in samples 1 and 29) and 3.082° in band 14 (sample 29, PH3-PH4), with a mean over the samples of 2.12° and 1.77°. Four of the 60 samples miss 3°, so signoff/spacing.toml ends SIGNOFF FAIL and the row phase_spacing_bands stands on signoff/pending (failure note on the duty-cycle error of the node pairs).

# Channel sweeps

Every channel k = 8 to 15 (f = 2·k·100 MHz, 1.6 to 3.0 GHz) is run at the tt, slow and fast corners of the specification by two make targets outside CI (mk/sweeps.mk). Each writes one CSV table here with a row for every channel and corner. A run or channel that failed keeps its row, with its status and the reason in the note column. The CSVs are generated files: they are written by their make target through sweeps/tables.py and committed with it. A target exits 1 when any row is not met.

The status column reads `met` when every figure of the row lies within the specification's limits for the rows that judge the same figure (signoff/pll.limits.toml), `missed` with the rows missed, `failed` when the run stopped or reported a problem of its own, and `not run` when no log was left.

## Model sweep

`make sweep-model` runs the model bench (`signoff sim signoff/pll.toml model --corner C --out build/sweeps/model/C`) at the three corners side by side and reads each corner's command.log. The model bench already covers every channel, so no run is added for the sweep.

| column | meaning |
|---|---|
| band, pw_code | band the fitted model chooses for the channel and its PW_TABLE code |
| lock_time_us | cold-start lock time, worst of the eight starting phases of the divider |
| unlocked_starts | starting phases that did not lock within the cold start |
| bandwidth_mhz, phase_margin_deg | unity-gain frequency and phase margin of the core loop's open-loop gain |

model.csv was written by `make sweep-model`'s commands at commit b11ae21 on 2026-12-21 (18:32 to 18:40 UTC), with the three corners side by side on a machine shared with other runs. The model bench took 241, 484 and 287 s of CPU at tt, slow and fast (slow includes the jitter estimate). The figures are those of the model fitted at each corner on the extracted ring, not of a closed-loop simulation.

| corner | lock_time_us | bandwidth_mhz | phase_margin_deg | status |
|---|---|---|---|---|
| tt | 5.325 to 5.715 | 4.938 to 5.542 | 59.02 to 59.17 | met at every channel |
| slow | 5.335 to 5.675 | 4.693 to 5.663 | 58.69 to 59.71 | met at every channel |
| fast | 5.365 to 5.835 | 4.682 to 5.301 | 56.85 to 57.65 | met at every channel |

# ring_drift bench: 27 °C reference read with a coarser time step

The ring and ring_drift decks set each run's step to a fiftieth of the period of an estimate taken from a neighbouring run and scaled down, so that the run surely holds three periods. A lower estimate means a longer step, so the runs had fewer than 50 steps a period, and the period timed right after the start-up kick reads low when the step is coarse.

In the ring_drift bench the first run of band 8 and of band 15 was the 27 °C run at VMID, and its estimate came from the last run of the band below. It ran with about 22 steps a period for band 8, and read 2.4673 GHz where the runs at VMID ± 0.1 V (about 45 steps a period) give a geometric mean of 2.4768 GHz and the ring bench's curve is smooth to 0.03 % there (`signoff sim signoff/pll.toml ring_drift --corner tt` at commit e3881c4). Band 15 read 0.29 % low in the same way. That run is the reference of the drift figures, so band_drift and kvco_drift of bands 8 and 15 carried an error of about 0.3 to 0.4 % from the step alone. In the same runs, band 0 at VMID − 0.1 V read 1.30714 GHz in the ring bench at 36 steps a period and 1.30785 GHz in the ring_drift bench at 46.

The ring_drift bench now takes one step for every run of a band. A first run at 27 °C and VMID − 0.1 V, which is not printed, gives the band's frequency f0, and every printed run uses a step of 1/(54 f0), so each has 50 to 57 steps a period. The band's frequency at VMID is the geometric mean of the runs at VMID ± 0.1 V, so the bench needs 21 runs and 3 operating points instead of 27 runs and 9 operating points.

At tt the old runs give a band drift of 3.14 % with the old reference and 3.54 % with the geometric mean of their own VMID ± 0.1 V runs, and the new bench gives 3.54 % (band 8, cold). Kvco/f drift, which always came from the VMID ± 0.1 V runs, went from 9.90 to 10.05 % with the finer step. At slow and fast the new bench gives 4.16 and 3.74 % of band drift and 10.39 and 9.83 % of Kvco/f drift, against 3.76, 3.71, 10.30 and 10.77 % in the clean-clone CI run at commit 068d269. Kvco/f comes from two runs 0.2 V apart, about 4.6 % in frequency, so 0.05 % in one of them moves it by 1 %, and the Kvco/f drift by about a point.

The ring bench keeps its step rule (36 to 48 steps a period) so that its figures stay the same as before. Its band steps and Kvco/f come from runs with nearly equal steps (about 43 to 44 a period), except band 0 at VMID − 0.1 V, whose estimate is a fixed 1 GHz. Giving every run at least 50 steps a period would cost about 15 % more time points.

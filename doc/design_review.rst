Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, with only the requirements and the plan in hand. They worked concrete cases through it by reading and arithmetic and reported the faults they could show. A second review of the plan added three cases. The table keeps each finding, its fix and the test or run that covers it. "Not built yet" means the covering test comes with a later part, and the part is on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - k = 15 with the band centre 2.7 % slow: without a common start, LEAD reads "fast" for up to 37 cycles, the 64-cycle vote ends one band low and VTUNE rails with nothing to recover.
     - major
     - SYNC restarts the counter and clears the PFD before each decision. A final comparison keeps whichever of the last band and its neighbour reaches WIDE later. Acquisition steps BAND when vtune_monitor trips or on the timeout.
     - Not built yet (band search and its cocotb cases at 2 % and 2.7 % off a band centre over eight starting phases). SYNC clearing the PFD and restarting the counter is in the pfd and swallow_counter cells now.
   * - 2
     - k = 8: the search tests bands 8, 4, 2, 1 and ends in band 0 untested, and the old rule reported a false failure. At fast, band 0 at VMID was above 1.6 GHz while the channel was reachable.
     - critical
     - The final comparison tests bands 0 and 15 too. Failure is declared only when acquisition at band 0 or 15 rails VTUNE or times out.
     - Not built yet (cocotb case with an unreachable channel, model cold start at k = 8, fast).
   * - 3
     - k = 8 locked on harmonic 7: WIDE never holds for K = 8 cycles in a row, so STATUS keeps "lock".
     - major
     - Loss of lock counts K WIDE cycles within any 2K cycles, restores FLL_EN, sets a sticky flag and counts the event.
     - Not built yet (cocotb cases with the model forced to 1.4 and 1.8 GHz at k = 8 and 15 % slow at k = 15).
   * - 4
     - The kit moves R.C by x1.26 (slow) and x0.79 (fast), so the first plan's 1.3 to 3.7 GHz missed both range ends at the corners.
     - major
     - Bands span 1.15 to 4.2 GHz at typical on the schematic with wire estimates, with 10 % margin at slow and fast.
     - Ring bench (rows range_low, range_high, band_overlap) at every corner in CI.
   * - 5
     - A slope-limited divide-by-2 edge makes the sampled gain fall as 1/k, so k = 8 had 1.88 times the gain of k = 15.
     - major
     - Bands evenly spaced in log frequency with Kvco proportional to f. The model fits S per channel.
     - Not built yet (model bench, bandwidth and phase_margin rows at every channel and corner).
   * - 6
     - The loop-gain spread compounded to x1.82 and /2.04, and a correlated slow case crossed at 2.96 MHz.
     - major
     - Every current from one dVbe/R reference and the pulser threshold from a temperature-stable voltage, so gm, S, tau_pul and the V-to-I gain track. A start-up gain calibration is the fallback.
     - Not built yet (bandwidth row at every corner and channel).
   * - 7
     - With the FLL silent in its dead zone, an error up to 0.84 % passes epsilon_L for M = 32 cycles, far outside the core loop's pull-in range.
     - major
     - M = 64 by default, with 2 epsilon_L / ((M - 1) Tref) inside the capture range at the lowest loop gain.
     - Not built yet (model cold starts over eight phases, lock_time row). The transistor loop run hands off with M = 16 from near lock.
   * - 8
     - A 5 ns FLL pulse at 0.54 mA moves VTUNE by 0.8 V, so the blocks leave their window in the first cycles, and a ring that slows at a railed tail would latch the loop.
     - major
     - fll_cp about 0.55 mA and off with EN low. vco_tune monotonic and clamped for VTUNE from 0 V to VDDA.
     - Ring bench sweep of VTUNE from 0 to 2.5 V (figure sweep_min_step_mhz) at every corner.
   * - 9
     - A PFD of kit cells has a minimum pulse of about 0.86 ns, so a 1.0 ns dead zone on pulse widths passes any error above 0.14 ns and vanishes at slow.
     - minor
     - The dead zone acts on abs(T_UP - T_DN).
     - pfd block bench (dead-zone transfer, DZ_EN high and low).
   * - 10
     - Single-instance HBT pairs give a spacing sigma of 1.5 ps against the 2.8 ps limit, and ten samples of eight spacings pass with about 0.6 % probability.
     - major
     - Every switching pair in the stages and buffers is at least four separate instances, and every stage sees the same load.
     - Spacing bench (row phase_spacing, 10 samples at slow), schematic for now, and ring.toml once drawn.
   * - 11
     - About 1,000 PSP and 130 VBIC devices at 50 steps a cycle put the loop run at the 30-minute rule, and a 2-core CI could pass 120 minutes.
     - major
     - Time a 20 ns slice first, shorten the run with FLD_M = 16, set minutes on the loop bench, aim faults at short benches and hold CI within 200 core-minutes.
     - Slice timing (doc/loop_timing.md): 48 ms a step, 130 minutes projected for the whole transistor deck, so the loop bench uses the two-run form at every corner. CI wall time in the README: 2,710 s on 8 cores, over the 30-minute aim, and too long for a 2-core machine until the settling run is shortened.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Slow corner, 3.0 GHz, FLD_M = 128: acquisition takes 2.0 us and the FLD 1.28 us more, so the 3 us timer expires with VTUNE near 1.3 V. At band 15 that is reported as a search failure, and in a middle band the step "toward the rail" has no direction because neither VT flag is high.
     - major
     - The timer is held while the FLD counts quiet cycles. On a timeout with neither VT flag high the step direction comes from LEAD. Failure is reported only when the step would leave bands 0 to 15. The rule is in the datasheet (Operation, Start-up and acquisition).
     - Not built yet (acquisition logic and a cocotb case with FLD_M = 128 at slow).
   * - S2
     - Lock at -40 C and warm to 125 C with BAND fixed. A band DAC fed only by the PTAT current moves every band by up to 71 %, far beyond the about 7 % of tuning left after the search.
     - major
     - The ring is tuned by the split of its tail current between amplifier and latch pairs, a ratio of like currents, so the PTAT rise of the bias moves the frequency far less than a current-tuned ring (a 5 % rise of IB moves band 8 by 0.8 %). What remains (junction capacitance and transit time rising when hot, about -6 % at 125 C) is cancelled by making 30 % of each stage load rhigh, whose resistance falls with temperature, in parallel with rppd. Measured drift at VTUNE = VMID is at most 1.07 % (tt), 1.52 % (slow) and 1.31 % (fast) over bands 0, 8 and 15.
     - ring_drift bench with the project row band_drift (at most 7 % at every corner).
   * - S3
     - The sampler slope S was taken as I/C and so proportional to absolute temperature, with nothing to cancel it, so S.gm.tau_pul would move from 0.78 to 1.33 of its 27 C value and the worst loop gain would leave 0.57 to 1.70.
     - major
     - Built as suggested first (pulse width falling as 1/T), then measured on the real chain: the slope is set by the sampler's tracking bandwidth and stays at 0.44 to 0.51 V/rad from -40 to 125 C, so the 1/T pulse made the spread worse (0.52 to 1.30 over temperature at tt). The pulser's threshold is now a copy of IB through an rppd resistor, so the width tracks R.C, and beta_cp.Kvco spans 0.70 to 1.03 over temperature at tt. Over the corners it spans 0.60 to 1.74, set mostly by Kvco/f of the band that holds 3.0 GHz.
     - core_gain bench (beta_cp over corners and temperature); bandwidth row at every corner and channel, not built yet (model bench).

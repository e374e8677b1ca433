Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, with only the requirements and the plan in hand. They worked concrete cases through it by reading and arithmetic and reported the faults they could show. A second review of the plan added three cases. The table keeps each finding, its fix and the test or run that covers it. Where a covering row is still missed, it stands on the pending list (signoff/pending) with its best figure.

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
     - Logic bench case band_centre_offsets (k = 15 with the ring 2 % and 2.7 % off a band centre, eight starting phases). SYNC clearing the PFD and restarting the counter is in the pfd and swallow_counter cells.
   * - 2
     - k = 8: the search tests bands 8, 4, 2, 1 and ends in band 0 untested, and the old rule reported a false failure. At fast, band 0 at VMID was above 1.6 GHz while the channel was reachable.
     - critical
     - The final comparison tests bands 0 and 15 too. Failure is declared only when acquisition at band 0 or 15 rails VTUNE or times out.
     - Logic bench cases unreachable_channel (search failure reported, FLL-only held) and fast_corner_band_0 (k = 8 with the fast corner's band 0). Model bench cold starts at k = 8, fast.
   * - 3
     - k = 8 locked on harmonic 7: WIDE never holds for K = 8 cycles in a row, so STATUS keeps "lock".
     - major
     - Loss of lock counts K WIDE cycles within any 2K cycles, restores FLL_EN, sets a sticky flag and counts the event.
     - Logic bench case wrong_harmonic (the core loop on harmonic 7 and 9 at k = 8, and 15 % slow at k = 15), and the fault lol_consecutive, which counts WIDE on consecutive cycles only and turns logic_bench from pass to fail.
   * - 4
     - The kit moves R.C by x1.26 (slow) and x0.79 (fast), so the first plan's 1.3 to 3.7 GHz missed both range ends at the corners.
     - major
     - Bands span 1.15 to 4.2 GHz at typical on the schematic with wire estimates, with 10 % margin at slow and fast. On the extracted ring, whose wiring is about three times the estimate, the stage loads and tails were resized to keep that margin (Drawn ring, below).
     - Ring bench (rows range_low, range_high, band_overlap and their margin rows) at every corner in CI, on the extracted ring.
   * - 5
     - A slope-limited divide-by-2 edge makes the sampled gain fall as 1/k, so k = 8 had 1.88 times the gain of k = 15.
     - major
     - Bands evenly spaced in log frequency with Kvco proportional to f. The model fits S per channel.
     - Model bench rows bandwidth and phase_margin at every channel and corner, with S fitted per channel.
   * - 6
     - The loop-gain spread compounded to x1.82 and /2.04, and a correlated slow case crossed at 2.96 MHz.
     - major
     - Every current from one dVbe/R reference and the pulser threshold from a temperature-stable voltage, so gm, S, tau_pul and the V-to-I gain track. A start-up gain calibration is the fallback.
     - Model bench row bandwidth at every corner and channel. The ring_drift bench row kvco_drift.
   * - 7
     - With the FLL silent in its dead zone, an error up to 0.84 % passes epsilon_L for M = 32 cycles, far outside the core loop's pull-in range.
     - major
     - M = 64 by default, with 2 epsilon_L / ((M - 1) Tref) inside the capture range at the lowest loop gain.
     - Model bench cold starts over eight starting phases at every channel and corner (row lock_time). The default M was later raised by finding R3.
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
     - Every switching pair in the stages and buffers is at least four separate instances, and every stage sees the same load. After the band law lightened the phase buffers, their HBT area spread set the error (3.31° at slow), so each phase output is now strapped to its complement and two buffers drive every node pair.
     - Spacing bench (row phase_spacing, 10 samples at slow) on the extracted ring, in signoff/ring.toml and signoff/pll.toml.
   * - 11
     - About 1,000 PSP and 130 VBIC devices at 50 steps a cycle put the loop run at the 30-minute rule, and a 2-core CI could pass 120 minutes.
     - major
     - Time a 20 ns slice first, shorten the run with FLD_M = 16, set minutes on the loop bench, aim faults at short benches and hold CI within 200 core-minutes.
     - Slice timing (doc/loop_timing.md): 48 ms a step, 130 minutes projected for the whole transistor deck, so the loop bench uses the two-run form at every corner. The CI run's CPU minutes per bench are in the README (finding L7).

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
     - Logic bench case slow_corner_long_fld (FLD_M = 128 with the slow parameter set).
   * - S2
     - Lock at -40 C and warm to 125 C with BAND fixed. A band DAC fed only by the PTAT current moves every band by up to 71 %, far beyond the about 7 % of tuning left after the search.
     - major
     - The ring is tuned by the split of its tail current between amplifier and latch pairs, a ratio of like currents, so the PTAT rise of the bias moves the frequency far less than a current-tuned ring (a 5 % rise of IB moves band 8 by 0.8 %). What remains (junction capacitance and transit time rising when hot, about -6 % at 125 C) is cancelled by making 30 % of each stage load rhigh, whose resistance falls with temperature, in parallel with rppd. Measured drift at VTUNE = VMID is at most 1.07 % (tt), 1.52 % (slow) and 1.31 % (fast) over bands 0, 8 and 15.
     - ring_drift bench with the project row band_drift (at most 7 % at every corner).
   * - S3
     - The sampler slope S was taken as I/C and so proportional to absolute temperature, with nothing to cancel it, so S.gm.tau_pul would move from 0.78 to 1.33 of its 27 C value and the worst loop gain would leave 0.57 to 1.70.
     - major
     - Built as suggested first (pulse width falling as 1/T), then measured on the real chain: the slope is set by the sampler's tracking bandwidth and stays at 0.44 to 0.51 V/rad from -40 to 125 C, so the 1/T pulse made the spread worse (0.52 to 1.30 over temperature at tt). The pulser's threshold is now a copy of IB through an rppd resistor, so the width tracks R.C, and beta_cp.Kvco spans 0.70 to 1.03 over temperature at tt. Over the corners it spans 0.60 to 1.74, set mostly by Kvco/f of the band that holds 3.0 GHz.
     - core_gain bench (beta_cp over corners and temperature). Model bench row bandwidth at every corner and channel.

Review of the first closed loop
-------------------------------

The first closed loop was read at a design review from its netlists, benches, datasheet, failure notes and the waveforms of a clean-clone CI run. Figures of the fixes are in the README under Results, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Bands bunched at the top and Kvco/f varied 4:1 across bands (69 %/V in band 0, 16 %/V in band 8 at tt), so k = 8 at fast had about 5 times the loop gain of k = 15 at slow.
     - critical
     - vco_tune has a one-hot band DAC that steps the tail current in even ratios and a translinear fine-tuning cell that sets Kvco in proportion to the band current, so the bands are evenly spaced in log frequency and Kvco/f at VMID is nearly the same in every band.
     - Ring bench rows band_step_spread (at most 30 %), kvco_spread (at most 1.5), range_low_margin (at most 1.44 GHz), range_high_margin (at least 3.3 GHz) and band_overlap at every corner. Model bench rows bandwidth and phase_margin at every channel and corner.
   * - L2
     - Kvco/f of one band fell with temperature (20.8, 16.4 and 12.6 %/V at −40, 27 and 125 °C), so the loop gain at 3.0 GHz spread 0.60 to 1.74 over the corners and lock_corners was missed.
     - major
     - The latch share of the stage tail is referenced above PTAT and 12 % of each stage load is rhigh, so the V-to-I gain rises with temperature. The pulser's τpul spans about 4:1 over PW, and the PW table centres the loop gain per band.
     - ring_drift bench row kvco_drift (bands 0, 8 and 15, at most ±15 %) and band_drift at every corner. Pulser bench row pw_range (at least 3:1). Loop bench row lock_corners at slow and fast.
   * - L3
     - The ten-cycle transistor run started 0.9 % off the channel and its held difference beat between −0.29 and +0.30 V, so it was near lock and not in it.
     - major
     - The ring runs free with SS_EN low until its drift has settled, VTUNE is fitted over the same time in the same deck, and the REF delay comes from the ÷2 phase of a short first slice of that deck.
     - Loop bench, transistor run: it fails when the ring is more than 0.1 % off 3.0 GHz or a sampled error leaves the S-curve's linear range.
   * - L4
     - The transistor run swapped in a behavioural prescaler when the whole deck found no operating point.
     - major
     - The prescaler's latches no longer sit half-clocked at the operating point, so every corner has one operating point. The retry is gone.
     - Loop bench project row stand_in_cells (at most 0) at every corner.
   * - L5
     - The settling run's ÷2 stand-in took its swing and edge as numbers typed in from an earlier div2 bench.
     - major
     - The loop bench fits the ÷2 in its own run at the corner from the sampler fit deck, as it fits the ring.
     - Loop bench at every corner; pytest case of the settling deck's parameters following the fit.
   * - L6
     - Phase swing 0.25 V at fast, below the CML floor, because the buffer tails were PTAT and the loads were not.
     - major
     - Buffer and tap tails mirror a mix of PTAT and Vbe/R current from a replica in the loads' rppd, so I.R holds the swing.
     - Ring bench rows ph_swing_low, ph_swing_high, tap_swing_low and tap_swing_high (0.3 to 0.45 V) at every corner.
   * - L7
     - CI took 45 minutes on 8 cores and about 300 core-minutes, mostly in the loop bench's settling run.
     - major
     - The settling run starts inside the dead zone with FLD_M = 8 and holds only the nets the loop reads, the pfd and window_comp lost 114 MOS of kit flip-flops, the bridge buffers went, and every bench has a CPU line. The settling run steps at 25 steps a divide-by-2 cycle with 50 live cycles, and both loop decks run on KLU.
     - The README's table of CPU minutes per bench from the CI run: 257 core-minutes in all with the drawn ring and its extraction read with merged MOS fingers (240 on the schematic ring at a5d5756), still over the 180 of the budget and on the pending list (cpu_budget).
   * - L8
     - The loop decks ended in NaN at the bias core and the bench cycled through four solver settings until one converged.
     - major
     - The NaN line was traced to the HBT thermal limiter during the dynamic gmin steps and is harmless. The bias cell starts from a supply ramp, and every loop deck converges on its first and only setting.
     - bias_start bench row bias_start at every corner; the loop bench, which has no retry.
   * - L9
     - Schematics were written by scripts, with a test keeping each .sch equal to its script's output.
     - minor
     - The .sch files are the sources and are edited themselves. circuits/draw/, its make target and its test are removed, and each device keeps its reason as a text beside it.
     - Nothing to run.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A settling run with a phase step after lock needs 110 to 125 reference cycles, 48 to 54 minutes a corner.
     - critical
     - The run starts inside the dead zone with a 20° reference phase error and FLD_M = 8, so the response from the start is the phase-step response that the fitted model repeats.
     - Loop bench rows model_agreement and its CPU minutes in the README.
   * - R2
     - At slow, level_up lost pulses under about 0.25 ns, so fll_cp pumped nothing until the error passed 1.65 ns while the WIN = 4 window was 1.55 ns, and acquisition could stall.
     - major
     - level_up is symmetric and passes 0.1 ns pulses, and the default WIN codes (WIN_L = 7, WIN_U = 11) come from the chain bench.
     - pfd_chain bench rows dead_zone_low (at least 0.83 ns), dead_zone_ratio (at most 0.9 of the εL window) and chain_flags at every corner. Model bench cold starts.
   * - R3
     - With M = 64 the frequency error left at handoff at slow could be 0.52 %, outside the core loop's lock-in range, so loss of lock would restore FLL_EN.
     - major
     - The default FLD_M comes from the capture rule at k = 15 and slow, with the lock-time budget to match.
     - Model bench cold starts over eight phases at every channel and corner (no loss-of-lock event) and the lock_time row.
   * - R4
     - Leaving out the pfd's reset delay does not move its dead zone, so that planted fault would catch nothing.
     - major
     - The planted fault draws the dead-zone ramp's resistor half as long.
     - Fault pfd_short_ramp, which turns the chain bench's dead_zone_low row from pass to fail.
   * - R5
     - The transistor run's start set the frequency but not the phase, and the ring still drifted 0.3 % after start at constant VTUNE.
     - major
     - As L3. The drift was traced to the IB node of ring_core, which sets the buffer and tap tails and settled with a 65 ns time constant.
     - Loop bench, transistor run (frequency within 0.1 % and every sampled error inside the linear range).

Drawn ring
----------

The drawn ring was put back into every bench of signoff/pll.toml, and the rows that the findings above rest on were read again on its extraction. The table gives the worst corner of each, from the clean-clone CI run at commit 068d269 (extracted ring_core) and at commit a5d5756 (schematic with estimated wire loads). Every row stayed met. The extracted wiring (66.6 to 70.4 fF a ring node against the 20 fF estimate) was recovered by lower stage loads and larger tails, and PW_TABLE was rederived from the model bench on the extracted ring.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 18 20

   * - Row
     - Limit
     - Schematic (a5d5756)
     - Extracted (068d269)
     - Findings
   * - range_low_margin, range_high_margin (GHz)
     - ≤ 1.44, ≥ 3.3
     - 1.381 (fast), 3.530 (slow)
     - 1.387 (fast), 3.427 (slow)
     - 4, L1
   * - band_step_spread (%)
     - ≤ 30
     - 14.85 (slow)
     - 28.74 (slow)
     - L1
   * - kvco_spread
     - ≤ 1.5
     - 1.146 (fast)
     - 1.181 (slow)
     - L1
   * - band_drift, kvco_drift (%)
     - ≤ 7, ≤ 15
     - 5.13 (slow), 11.56 (fast)
     - 3.76 (slow), 10.77 (fast)
     - S2, L2
   * - ph_swing_low, ph_swing_high (V)
     - 0.3 to 0.45
     - 0.320 (fast), 0.430 (slow)
     - 0.326 (fast), 0.426 (slow)
     - L6
   * - phase_spacing, 10 samples at slow (°)
     - ≤ 3
     - 2.17
     - 2.67
     - 10
   * - bandwidth (MHz), phase_margin (°)
     - 3 to 8, ≥ 45
     - 4.55 to 5.48, 56.6
     - 4.69 to 5.58, 56.9
     - 5, 6
   * - lock_corners (ps), model_agreement (%)
     - ≤ 2, ≤ 20
     - 0.695 (slow), 13.5 (slow)
     - 0.601 (slow), 13.2 (slow)
     - L2, L3, R1

band_step_spread and phase_spacing have the least margin on the extracted ring. The band steps bow after the retune, and resizing the band sinks to even them moved the VTUNE at which 3.0 GHz is held at slow and took one spacing sample over 3° (doc/failures, the notes on the extracted ring's band range and on vco_tune's band sinks).

Review of the drawn ring and the corners
----------------------------------------

The drawn ring's landing was read at a design review from a clean-clone CI run (317 tests passed, SIGNOFF PASS for ring.toml, SIGNOFF OPEN for pll.toml with the flow rows open, 3,241 s and 262 core-minutes on 8 cores), its loop, model, ring and spacing logs, the netlists, the datasheet and the Makefile.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The spur row read the settling run, whose ring, ÷2, prescaler and counter are behavioural (−74.6, −74.5 and −71.8 dBc), while the run on transistors alone gave −54.6, −63.5 and −67.0 dBc.
     - major
     - spur_dbc is measured in the transistor run once it starts in lock. The settling run's figure is printed as settling_spur_dbc.
     - Loop bench, rows spur and spur_stretch at every corner from the transistor run.
   * - D2
     - ``make lock`` on a fresh clone stopped at once, because the bench reads the drawn ring's extraction and the target did not build it.
     - major
     - Every target that runs a pll.toml or ring.toml bench depends on ``layout``.
     - tests/test_make_targets.py: ``make -n`` of every such target, found from the Makefile's own recipes, in a copy with no build folder shows the extraction before the bench.
   * - D3
     - The ten live cycles on transistors were a pull-in. The five early REF edges tracked for 1.6 ns and were read 1.2 ns after the edge, where at slow the hold node still moved by about 100 mV, so the first live edge sat 10.9°, −6.0° and +1.7° from the S-curve's zero.
     - major
     - One probe REF edge shaped like a live edge in the full deck's own free run gives the held difference, and the live REF delay is shifted so that the first live edge lands a known 3° from the pump's null.
     - Loop bench project row transistor_lock_deg (at most 4° over the last five live cycles) at every corner, with the bench's own checks of count, linear range and correction signs.
   * - D4
     - At the fitted VTUNE the transistor deck's first free run ran 1.0, 3.0 and 0.2 % below 3.0 GHz at tt, slow and fast, so a secant run was needed and the shipped model put its bands a third of a band step high at slow.
     - major
     - The ring fit times the settled ring in the loop deck's loading. The secant run is gone, and the typed parameter sets come from model bench runs with that fit.
     - Loop bench project row fit_error_pct (at most 0.3 %) at every corner.
   * - D5
     - The datasheet's loop_filter table gave R1 = 3.883 kΩ and C1 = 26.24 pF from an old commit against about 2.06 kΩ and 50.8 pF in the netlist, and the ring_core table predated the retune.
     - major
     - One script runs each block bench at the three corners and writes the block tables with the commit that made them. Tables that no bench made are gone.
     - ``make block-tables`` and the commit named in the generated tables.
   * - D6
     - The model that ships imported the bench that drives it, in a circle of five files, and the bench reports lived in the model.
     - minor
     - Register reset values and PW_TABLE are read from rtl/pll_ctrl.sv by model/registers.py. The bench driver and the reports are in benches/, which imports the model and never the reverse.
     - tests/test_layering.py (no import of a bench from the model, no circle among the model's modules).
   * - D7
     - CI spent 262 core-minutes against 180, which a 2-core machine would not finish within 120 minutes.
     - critical
     - No secant run, the band written first so that the settling run keeps 45 live cycles of 63, ring, ring_drift and spacing runs that stop once their figures are timed, and shorter fit decks in the model bench. A VTUNE ramp per band lagged the static curve by about 6 ns and was dropped. CI spent 238 core-minutes in the clean-clone run at feaf87d, and the rest must come from the cost of a time point.
     - The README's CPU table from the CI run, and cpu_budget on the pending list while the total misses.
   * - D8
     - The lock transient plot showed a phase step with FLL_EN already low, not a lock from power-up.
     - minor
     - The plot is the model's cold start at k = 15 and tt (VTUNE, BAND and FLL_EN through the band search, the frequency loop, the handoff and phase lock), drawn from the model bench's run. The phase step of model and transistors has its own plot.
     - doc/lock_transient.png and doc/phase_step.png with the runs named in the README.

One reviewer then worked these fixes through by reading and arithmetic against the CI run's logs.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - #
     - Finding
     - Fix
     - Covered by
   * - E1
     - The 11° is the early edges' phase estimate, not the pump's null, which lies within 1° of the S-curve's zero. A deck of the ring alone cannot give the phase at all.
     - The probe edge in the full deck's free run. A deck of the ring alone may correct VTUNE and never sets the phase.
     - transistor_lock_deg at every corner.
   * - E2
     - A free run within 0.01 % leaves about 1.7° over the last five cycles, and one correction left 0.010 to 0.025 % in the CI run, so a 2° row would fail on arithmetic.
     - The row is 4°, with the start a known 3° from the null.
     - transistor_lock_deg.
   * - E3
     - A start on the null keeps every held difference under the bench's 10 mV judging floor, so no correction's sign is shown and the bench fails itself.
     - The start is 3° (20 to 25 mV) from the null, inside the linear range at every corner.
     - The transistor run's correction-sign check at every corner.
   * - E4
     - The CPU table did not close: its first column came from another run's shares, 50 settling cycles leave too few for the drift rows, and the model line fell with no cut.
     - The table is split from one run as an estimate, the settling run keeps at least 45 live cycles, and the remaining gap is named as the cost of a time point.
     - The README's CPU table and cpu_budget.
   * - E5
     - Moving r1_tenth to a loop_filter row would leave no circuit fault that moves a row of the model.
     - r1_tenth stays on phase_margin, and its cost falls with the model bench's.
     - The fault r1_tenth in signoff/pll.toml.

Mismatch tail at slow
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Ten spacing samples hid a tail: 4 of 60 samples in bands 13 and 14 exceed 3° at slow.
     - minor
     - AC-coupling the buffers met it but broke ring rows in three attempts; none was taken.
     - phase_spacing_bands in signoff/spacing.toml, on the pending list.

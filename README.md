# scout-phase

scout-phase is a receive-clock PLL IP for eight-lane serial receivers on IHP SG13G2. A four-stage HBT CML ring gives eight phases at 45° from 1.6 to 3.0 GHz in channels of 200 MHz, one phase pair for each lane. It is a sub-sampling PLL with a frequency-locked helper loop: a 100 MHz reference samples the ring's divide-by-2 output, so the core loop locks where f/2 = k·100 MHz (k = 8 to 15). A divider loop with a dead-zone PFD brings the ring near the channel, and a hysteretic frequency-lock detector (FLD) in the logic hands the loop from the divider loop to the sampler once the error has stayed inside a window for M reference cycles. The analog part runs from 2.5 V and the logic from 1.2 V, both ±5 %, over −40 to 125 °C.

The circuits are xschem leaf cells on the kit's devices (circuits/), with hand-written SPICE above them (spice/). ring_core is drawn by a Magic script (layout/), and the benches simulate its extraction. The logic is SystemVerilog (rtl/), and the measurements and the loop model are Python (model/). The datasheet is doc/datasheet.md.

## Block diagram

```
REF ─► ref_buffer ─┬─REF_A─► sspd ◄── div2 ◄── ring_core tap ─────► PH0..PH7 (8 × 40 fF)
 (1.2 V)           │        │ hold            ▲     ▲
                   ├─REF_A─►pulser─► gm_cp ───┼─────┼──► VTUNE ── loop_filter
                   │                          │  vco_tune ◄─ VTUNE, BAND, VT_HOLD
                   ├─REF_D─► pfd ─► fll_cp ───┘  vtune_monitor ◄─ VTUNE ─► VT_HIGH, VT_LOW ─┐
                   │         ▲  └─► window_comp ─► WIDE, LEAD ─────────────────────────────┤
                   │   swallow_counter ◄── prescaler ◄── div2        (SYNC restarts both)   │
                   └─REF_D─► pll_ctrl (SystemVerilog, clk = REF_D) ◄─────────────────────────┘
                             ─► BAND, PW, WIN, P, S, SYNC, FLL_EN, SS_EN, DZ_EN, VT_HOLD, PD
```

## Results

ring_core, div2 and sspd are drawn in Magic (layout/, doc/ring_core_layout.png, doc/div2_layout.png, doc/sspd_layout.png) and extracted. Every bench of signoff/pll.toml simulates ring_core's extraction, and div2 and sspd are judged on their own extractions by signoff/div2.toml and signoff/sspd.toml. The other blocks, and div2 and sspd inside the loop, are schematics with estimated wire loads, so signoff labels these rows "met on the schematic". The figures come from the clean-clone CI run (`CI=true bash .ci/run`, empty HOME, on 8 cores) at commit 347184e, which ended SIGNOFF PASS for signoff/ring.toml, signoff/div2.toml, signoff/sspd.toml and signoff/pll.toml (40 of 40 rows, three faults caught) and exited 0, with 556 tests passed. The project's own open items are on signoff/pending (Sweeps, crossings and open items, below). The figures in brackets are those of the CI run at commit fd33571, before this round's changes to window_comp, vco_tune, ring_core's replica, the settling stand-in's FB delay and the flow's routing settings.

The closed loop runs in the specification's two-run form at every corner, because the whole transistor deck takes 45 to 65 ms a time point (doc/loop_timing.md). The settling run has a behavioural ring and dividers fitted at the corner in the bench's own run and every other block on transistors, with pll_ctrl in co-simulation. The transistor run has every block on transistors, the extracted ring included, for ten reference cycles started 3° from the pump's null. Jitter is a model estimate from the extracted ring's impulse sensitivity and the blocks' .noise (datasheet, Jitter and phase noise), not a measurement.

| row (specification) | limit | tt | slow | fast | run | status |
|---|---|---|---|---|---|---|
| range_low, lowest band's low end (GHz) | ≤ 1.6 | 1.217 (1.217) | 1.028 (1.021) | 1.389 (1.387) | ring bench | met |
| range_high, highest band's high end (GHz) | ≥ 3.0 | 4.281 (4.281) | 3.427 (3.427) | 5.377 (5.377) | ring bench | met |
| band_overlap (%) | ≥ 20 | 52.2 (52.2) | 42.9 (40.8) | 56.5 (56.7) | ring bench | met |
| lock_time, worst of 8 starting phases, every channel (µs) | ≤ 15 | 5.74 (5.72) | 5.66 (5.68) | 5.79 (5.84) | model bench (cocotb cold starts of pll_ctrl) | met |
| bandwidth, every channel (MHz) | 3 to 8 | 4.94 to 5.54 (4.94 to 5.54) | 4.72 to 5.68 (4.69 to 5.66) | 4.69 to 5.30 (4.68 to 5.30) | model bench | met |
| phase_margin, every channel (°) | ≥ 45 | 59.0 (59.0) | 58.7 (58.7) | 56.9 (56.8) | model bench | met |
| jitter at 3.0 GHz, k = 15, model estimate (ps rms, 10 kHz to 50 MHz) | ≤ 8 at slow (stretch 5) | | 3.44 (3.45) | | model bench at slow | met, stretch met |
| spur, largest reference sideband (dBc) | ≤ −32 (stretch −35) | −65.8 (−65.8) | −70.0 (−70.4) | −69.5 (−69.7) | loop, transistor run | met, stretch met |
| power, both supplies, eight buffers loaded (mW) | ≤ 75 at tt | 40.2 (40.2) | 47.3 (47.3) | 39.8 (39.8) | loop, transistor run | met |
| lock_typical, drift over the last 20 reference cycles (ps) | ≤ 2 at tt | 0.930 (1.027) | | | loop, settling run | met |
| lock_corners (ps) | ≤ 2 | 0.930 (1.027) | 1.284 (1.198) | 0.581 (0.509) | loop, settling run | met |
| model_agreement, phase-step response against the model fitted in the same run (%) | ≤ 20 | 9.1 (9.1) | 14.0 (14.0) | 8.1 (8.4) | loop, settling run and model | met |
| phase_spacing, worst mismatch sample (°) | ≤ 3 at slow | | 2.84 (2.66) of 10 samples in the band the search keeps, 3.755 of 30 samples in each of bands 13 and 14 | | spacing bench in ring.toml and pll.toml (10 samples), spacing_band bench `make spacing-bands` outside CI at c0d7835 (60 samples) | failing: 4 of 60 samples over 3°, on signoff/pending |
| logic_bench, failed checks of 271 | 0 | 0 | | | logic bench (cocotb, pll_ctrl around the model) | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic bench (Icarus reset test) | met |
| setup_slack, worst over the flow's slow and fast Liberty corners, 5 % derate (ns) | ≥ 0 | 0.587 (0.464) | | | flow (stock OpenROAD flow of pll_ctrl) | met |
| hold_slack (ns) | ≥ 0 | 0.099 (0.104) | | | flow | met |
| route_violations, detailed routing | 0 | 0 | | | flow | met |

The window_comp change widens every window by about 0.1 ns, which moved the model's fits little. vco_tune's IB latch bits moved the slow ring's band law (band_overlap, band_step_spread), and the stand-in's FB delay moved the settling run's drift. Phase spacing at slow is a new mismatch draw, because vco_tune and ring_core gained devices, and its worst sample reads closer to the limit. The power at slow and fast is given for information, since the row binds at tt. signoff/ring.toml judged the drawn ring alone: zero DRC errors in the kit's deck, an LVS match, 51,323 µm² and the same phase_spacing row. signoff/div2.toml and signoff/sspd.toml each found zero DRC errors and an LVS match, and met div2_f_max (23, 18 and 26 GHz against at least 5.92) and sspd_slope_ratio (1.167, 1.101 and 1.142 against 0.64 to 1.46) at tt, slow and fast (datasheet, Drawn div2 and sspd).

Rows of the project's own configuration, each holding a repair of a design review (doc/design_review.rst):

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| transistor_lock_deg, largest sampled error from the pump's null over the last five of ten live cycles (°) | ≤ 4 | 0.57 (0.56) | 1.07 (0.94) | 0.90 (0.86) | loop, transistor run |
| fit_error_pct, first free run at the fitted VTUNE against 3.0 GHz (%) | ≤ 0.3 | 0.026 (0.025) | 0.031 (0.037) | 0.012 (0.013) | loop, transistor run |
| stand_in_cells, behavioural cells in the transistor run | 0 | 0 | 0 | 0 | loop, transistor run |
| range_low_margin (GHz) | ≤ 1.44 | 1.217 | 1.028 | 1.389 | ring bench |
| range_high_margin (GHz) | ≥ 3.3 | 4.281 | 3.427 | 5.377 | ring bench |
| band_step_spread, band step at VMID against the mean step (%) | ≤ 30 | 18.37 (18.33) | 25.01 (28.74) | 19.54 (19.43) | ring bench |
| kvco_spread, largest over smallest Kvco/f at VMID | ≤ 1.5 | 1.172 | 1.176 | 1.145 | ring bench |
| ph_swing_low / ph_swing_high (V) | 0.3 to 0.45 | 0.342 / 0.389 | 0.367 / 0.426 | 0.326 / 0.368 | ring bench |
| tap_swing_low / tap_swing_high (V) | 0.3 to 0.45 | 0.340 / 0.398 | 0.347 / 0.426 | 0.341 / 0.382 | ring bench |
| tuning_monotonic, smallest step over VTUNE 0 to 2.5 V (MHz) | ≥ −1 | 39.07 | 43.96 | 18.15 | ring bench |
| band_order, bands out of order | 0 | 0 | 0 | 0 | ring bench |
| band_drift, band frequency −40 to 125 °C at VMID (%) | ≤ 7 | 3.61 (3.54) | 4.22 (4.16) | 3.15 (3.74) | ring_drift bench |
| kvco_drift, Kvco/f at VMID against 27 °C (%) | ≤ 15 | 10.05 (10.05) | 10.40 (10.39) | 9.79 (9.83) | ring_drift bench |
| pw_range, τpul at PW 15 over PW 0 | ≥ 3 | 4.62 | 4.05 | 3.91 | pulser bench |
| bias_start, supply ramp to settled bias (µs) | ≤ 1 | 0.641 | 0.578 | 0.637 | bias_start bench |
| dead_zone_low, dead zone at the pump (ns) | ≥ 0.83 | 1.245 | 1.580 | 0.944 | pfd_chain bench |
| dead_zone_ratio, dead zone over the εL window | ≤ 0.9 | 0.760 (0.805) | 0.794 (0.833) | 0.752 (0.809) | pfd_chain bench |
| chain_flags, wrong WIDE or LEAD | 0 | 0 | 0 | 0 | pfd_chain bench |
| lead_setup, LEAD change to the next REF edge (ns) | ≥ 4 | 4.75 | 4.68 | 4.82 | window_timing bench |
| wide_setup, WIDE change to the next REF edge (ns) | ≥ 4 | 4.76 | 4.69 | 4.83 | window_timing bench |

The ring and ring_drift decks now skip the direct Newton attempt of each operating point (noopiter), which always ended in NaN, and every printed figure of theirs stayed the same. The pfd_chain bench runs 23 pairs of error steps instead of 20, so that a wider window stays inside its steps. In the transistor run the first free run at the fitted VTUNE ran within 0.04 % of 3.0 GHz, and one VTUNE correction brought the free run before the live cycles within 0.007 % at every corner. The FLD handed off at about 155 ns in every settling run, 3 cycles before its start at 185 ns, and the stand-in's FB took 528, 636 and 437 ps from the counted divide-by-2 edge at tt, slow and fast, from the dividers fit deck.

Planted faults, each a patch that signoff applies to a copy and whose first lines say that it is a deliberate test bug:

| fault | must fail | result in the CI run |
|---|---|---|
| lol_consecutive, loss of lock counted on consecutive cycles only | logic_bench | caught, 8 failed checks |
| pfd_short_ramp, the pfd's dead-zone ramp resistor drawn half as long | dead_zone_low | caught, 0.481 ns at fast |
| r1_tenth, R1 of loop_filter drawn a tenth as long | phase_margin | caught, 8.9 to 11.6° over every channel and corner (56.9 to 59.7° without) |
| buffer_three_instances (ring.toml), one side of every phase buffer's pair drawn with three instances | lvs | caught |

In the CI run at 43d278b, one commit before, every row passed but r1_tenth was not counted as caught: in the fault's copy the vtune fit deck lost its time step at fast, so that corner gave no phase margin (failure note on the VTUNE fit deck at fast). The deck now carries a 1 TΩ shunt on every node, which moves its printed figures by at most 0.2 mV.

The plots in doc/ are drawn by doc/plots.py from the run folders of the CI run at feaf87d: the tuning curves of every band at tt (ring bench), bandwidth and phase margin against channel at each corner (model bench), the phase noise by source at slow (model bench, an estimate), the lock transient of the model's cold start at k = 15 and tt with its slowest starting phase (model bench), and the phase step of model and transistors at tt (loop bench, settling run). The layout plot is drawn from the GDS that `make layout` builds.

![drawn ring_core](doc/ring_core_layout.png)

![tuning curves](doc/tuning_curves.png)

![bandwidth and phase margin](doc/loop_dynamics.png)

![phase noise by source](doc/phase_noise.png)

![lock transient](doc/lock_transient.png)

![phase step](doc/phase_step.png)

### Sweeps, crossings and open items

Every channel is swept at every corner, and every block's shortest bench is run at four crossings of the specification's ranges, by make targets outside CI (doc/sweeps/, and the datasheet under Sweeps and crossings). The model meets lock time, bandwidth and phase margin at every channel and corner. At the crossings every row now holds but tap_swing_low at slow and −40 °C (0.287 V against 0.3, in band 1, below the lowest channel there), after fixes to vco_tune's latch DAC, window_comp's ramp and three bench decks. The phase spacing at slow over 30 mismatch samples in each of bands 13 and 14 (`make spacing-bands`, doc/sweeps/spacing_bands.csv) misses 3° in 4 of 60 samples, at 3.755° worst, from the duty-cycle error that the HBT offsets give each node pair; three attempts that met it moved other ring rows and were not taken (failure note on the duty-cycle error of the node pairs). In the settling sweep k = 8 at fast now locks, since the stand-in's FB takes the dividers' delay, and misses the drift limit by 0.0003 ps. With the architecture's 20° start, k = 8 and 9 at tt and k = 8, 9 and 12 at slow still miss the drift limit (up to 3.12 ps), and k = 8 and 9 at tt and k = 8 at slow the model agreement (up to 23.5 %). ring_core's replica now turns off in power-down, and level_up's reference still returns current through VDDD there. Each open item is on signoff/pending with its best figure and three recorded attempts, beside cpu_budget.

### Release check

`signoff run signoff/pll.toml --release` holds the release bars, under which nothing may be open. It was run at commit 2e305eb, which holds the stock flow and the sweeps, in the project's checkout on 8 cores. Every one of the 40 rows passed, with the figures of the Results table (bias_start then read 0.661, 0.585 and 0.605 µs, before its deck capped the step at 2 ns), and the three faults were caught. Its last line was:

```
SIGNOFF PASS pll: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

It was not run again at this round's commits, because a release run costs as much as CI. signoff judges its own checks only, and signoff/pending holds none of them. The items that stand in the way of a release are the project's own on that list: the CPU time of CI (cpu_budget), the phase spacing in bands 13 and 14 at slow (phase_spacing_bands), tap_swing_low at slow and −40 °C, the settling sweep's low channels and k = 8 at fast, and the power-down current returned through VDDD.

### CPU

The clean-clone CI run at 2ab73cb took 3,374 s of wall time on 8 cores and 247.6 core-minutes of user and system time (245.9 and 1.7, all of CI, `/usr/bin/time` around `.ci/run`), against the 180 that the project allows so that CI finishes within 120 minutes on a 2-core machine. It ended SIGNOFF PASS for signoff/ring.toml, signoff/div2.toml, signoff/sspd.toml and signoff/pll.toml and exited 0, with 564 tests passed. Its benches and circuits are those of the run at 347184e, which took 2,848 s and 212.1 core-minutes on the machine of that round, and most benches took longer on this one, the loop bench 134.8 minutes of single-threaded runs against 124.2. The run at cdcb87e, also on this machine, took 3,354 s and 255.0 core-minutes. A cache of the fit runs that the model and loop benches and the r1_tenth fault repeat would save about 20 core-minutes, but benches here share no results and write no cache (doc/failures/cpu-budget-fit-cache.md). The miss is on the pending list (cpu_budget) with its attempts, and the loop bench is the main cause (doc/loop_timing.md). The table gives each bench's time as the wall time of its single-threaded runs summed over corners, read from the run folders of the CI run (the times of each run log against its command file, and of each corner's folder for the model bench, the faults and the flow) and from the loop bench's own printed times.

| bench | corners | minutes in the CI run at 2ab73cb (at 347184e) | line (architecture, CPU budget) |
|---|---|---|---|
| make test, make layout | | 1.5 (2) | 3 with DRC, LVS and extraction |
| ring.toml: DRC, LVS, extraction | | 0.5 (0.5) | |
| ring.toml: spacing, 10 samples | slow | 10.4 (10.7) | 36 with the other spacing run |
| spacing, 10 samples | slow | 13.4 (10.6) | |
| div2.toml: DRC, LVS, extraction and div2_drawn | 3 | 2.2 of its bench, 0.2 of DRC, LVS and extraction (2.1, 0.2) | |
| sspd.toml: DRC, LVS, extraction and sspd_drawn | 3 | 2.7 of its bench, 0.2 of DRC, LVS and extraction (2.5, 0.2) | |
| ring | 3 | 18.7 (16.9) | 30 with ring_drift, pfd_chain, pulser, bias_start and window_timing |
| ring_drift | 3 | 8.4 (7.1) | |
| pfd_chain | 3 | 5.1 (4.6) | |
| pulser | 3 | 2.3 (1.6) | |
| bias_start | 3 | 1.5 (1.2) | |
| window_timing | 3 | 3.2 (2.5) | |
| model | 3 | 19.1 (17.2), of which slow 9.4 with the jitter estimate | 20 |
| loop | 3 | 134.8 (124.2): fits 17.3 with the dividers deck, settling runs 49.1, transistor runs 68.4; 98.6 of wall, because each corner runs its settling and transistor runs side by side | 75 |
| logic | | 0.5 (0.4) | 10 with the flow |
| flow | | 6.3 of wall on 2 threads (5.6) | |
| faults | | 26.5 (19.2): r1_tenth 19.3 (model bench at three corners), pfd_short_ramp 6.8, lol_consecutive 0.4 | 6 |

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with XSPICE and its Icarus co-simulation library, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow, for the flow bench) and Python 3.11 (the klayout module comes from requirements.txt). It also needs `signoff`, the sign-off command installed on the design machines, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

On a fresh machine these two commands do all the set-up (Python packages from requirements.txt, netlists from the schematics):

| command | what it does |
|---|---|
| `make lock` | the main job: the closed loop at k = 15 on the typical corner (`signoff sim signoff/pll.toml loop --corner tt`) and its plot of the phase step of model and transistors, doc/phase_step.png |
| `make test` | the tests: pytest over tests/ (measurement code, the loop and edge-by-edge models, fits, bench reports, cocotb cases of the FLD, registers and pll_ctrl) |

`.ci/run` runs `make test`, draws and extracts ring_core, div2 and sspd (`make layout`), runs `signoff run` on signoff/ring.toml (DRC, LVS and phase spacing of the drawn ring), signoff/div2.toml and signoff/sspd.toml (DRC, LVS and one row on each drawn cell) and signoff/pll.toml, each whole, and prints signoff/pending. Other targets: `make netlists`, `make layout` (the GDS of ring_core, div2 and sspd in build/layout and the project's extractions), `make layout-div2` (div2 alone), `make layout-plot` (doc/ring_core_layout.png, doc/div2_layout.png and doc/sspd_layout.png), `make model` (the model bench at every corner, doc/loop_dynamics.png and the lock transient doc/lock_transient.png; its status comes from the slow corner, because `signoff sim` reports the slow-only jitter rows at tt and fast as not measured), `make model-design` (PW table, filter and FLD_M from the parameter sets), `make phase-noise` (the model bench at slow and doc/phase_noise.png), `make block-tables` (every block bench that no row reads, at the three corners, written to doc/block_tables.md), `make power-modes` (the supply currents of normal, FLL-only and power-down on the loop bench's transistor deck at the three corners, outside CI, written to doc/sweeps/power_modes.csv), `make flow` (pll_ctrl through the kit's stock OpenROAD flow, doc/flow.md), `make sweep-model` and `make sweep-settling` (the model bench and the loop bench's settling run at every channel and corner, outside CI, written to doc/sweeps/model.csv and settling.csv), `make crossings` (each block's shortest bench at the four crossings of the specification's ranges, outside CI, written to doc/sweeps/crossings.csv), `make spacing-bands` (signoff/spacing.toml, the phase spacing of the drawn ring at slow over 30 mismatch samples in each of bands 13 and 14, outside CI, written to doc/sweeps/spacing_bands.csv), `make logic` (the logic bench), `make rtl` (Yosys and Icarus read the logic), `make cosim` (the co-simulation image of pll_ctrl), `make cosim-check`, `make plots`, `make signoff`.

## Layout

| folder | contents |
|---|---|
| circuits/ | xschem leaf cells, one block a file, each the source of its netlist |
| spice/ | pll_analog.spice and pll_top.spice above the leaves, and the behavioural stand-ins of the settling run |
| benches/ | one plain ngspice deck for each block, the chain, timing and sign-off benches (ring, ring_drift, spacing, pfd_chain, window_timing, loop), the drivers of the model and loop benches and the reports of the others, the fit decks of the model (benches/fit/), the logic bench (benches/logic/) and the co-simulation wrapper |
| layout/ | the Magic scripts of ring_core, div2 and sspd with their shared drawing procedures, the resistor marker step, the extraction step and the layout plot |
| rtl/ | pll_ctrl (sequencer, band search, acquisition, FLD, loss of lock, registers) |
| model/ | the phase-domain and edge-by-edge models, their fits to block simulations, the typical, slow and fast parameter sets, the register reset values read from rtl/, the cocotb closure and the measurements; it never imports a bench |
| tests/ | pytest and cocotb cases, with tests/cases/ for inputs the project writes |
| signoff/ | pll.toml, ring.toml, div2.toml, sspd.toml, the locked limits and the pending list |
| doc/ | datasheet, design review table, loop timing, design failure notes (doc/failures/) and plots |

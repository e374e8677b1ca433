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

ring_core is drawn in Magic (layout/ring_core.tcl, doc/ring_core_layout.png) and extracted, and every bench below simulates its extraction. The other blocks are schematics with estimated wire loads, so signoff labels these rows "met on the schematic". The figures come from the clean-clone CI run (`CI=true bash .ci/run`, empty HOME, on 8 cores) at commit fd33571, which ended SIGNOFF PASS for signoff/ring.toml and SIGNOFF PASS for signoff/pll.toml (40 of 40 rows, three faults caught) and exited 0, with 513 tests passed. The project's own open items are on signoff/pending (Sweeps, crossings and open items, below). The figures in brackets are those of the CI run at commit 068d269, before the ring fit was scaled onto a settled run of the ring, the transistor run was started from a probe edge and the settling run was shortened.

The closed loop runs in the specification's two-run form at every corner, because the whole transistor deck takes 45 to 65 ms a time point (doc/loop_timing.md). The settling run has a behavioural ring and dividers fitted at the corner in the bench's own run and every other block on transistors, with pll_ctrl in co-simulation. The transistor run has every block on transistors, the extracted ring included, for ten reference cycles started 3° from the pump's null. Jitter is a model estimate from the extracted ring's impulse sensitivity and the blocks' .noise (datasheet, Jitter and phase noise), not a measurement.

| row (specification) | limit | tt | slow | fast | run | status |
|---|---|---|---|---|---|---|
| range_low, lowest band's low end (GHz) | ≤ 1.6 | 1.217 (1.217) | 1.021 (1.021) | 1.387 (1.387) | ring bench | met |
| range_high, highest band's high end (GHz) | ≥ 3.0 | 4.281 (4.281) | 3.427 (3.427) | 5.377 (5.377) | ring bench | met |
| band_overlap (%) | ≥ 20 | 52.2 (52.2) | 40.8 (40.8) | 56.7 (56.7) | ring bench | met |
| lock_time, worst of 8 starting phases, every channel (µs) | ≤ 15 | 5.72 (5.93) | 5.68 (5.74) | 5.84 (5.82) | model bench (cocotb cold starts of pll_ctrl) | met |
| bandwidth, every channel (MHz) | 3 to 8 | 4.94 to 5.54 (5.01 to 5.58) | 4.69 to 5.66 (4.83 to 5.54) | 4.68 to 5.30 (4.69 to 5.28) | model bench | met |
| phase_margin, every channel (°) | ≥ 45 | 59.0 (59.0) | 58.7 (58.9) | 56.8 (56.9) | model bench | met |
| jitter at 3.0 GHz, k = 15, model estimate (ps rms, 10 kHz to 50 MHz) | ≤ 8 at slow (stretch 5) | | 3.45 (4.65) | | model bench at slow | met, stretch met |
| spur, largest reference sideband (dBc) | ≤ −32 (stretch −35) | −65.8 | −70.4 | −69.7 | loop, transistor run | met, stretch met |
| power, both supplies, eight buffers loaded (mW) | ≤ 75 at tt | 40.2 (40.2) | 47.3 (44.2) | 39.8 (39.8) | loop, transistor run | met |
| lock_typical, drift over the last 20 reference cycles (ps) | ≤ 2 at tt | 1.027 (0.548) | | | loop, settling run | met |
| lock_corners (ps) | ≤ 2 | 1.027 (0.548) | 1.198 (0.601) | 0.509 (0.144) | loop, settling run | met |
| model_agreement, phase-step response against the model fitted in the same run (%) | ≤ 20 | 9.1 (10.5) | 14.0 (13.2) | 8.4 (7.0) | loop, settling run and model | met |
| phase_spacing, worst of 10 mismatch samples (°) | ≤ 3 at slow | | 2.66 (2.67) | | spacing bench, in ring.toml and pll.toml | met |
| logic_bench, failed checks of 271 | 0 | 0 | | | logic bench (cocotb, pll_ctrl around the model) | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic bench (Icarus reset test) | met |
| setup_slack, worst over the flow's slow and fast Liberty corners, 5 % derate (ns) | ≥ 0 | 0.464 | | | flow (stock OpenROAD flow of pll_ctrl) | met |
| hold_slack (ns) | ≥ 0 | 0.104 | | | flow | met |
| route_violations, detailed routing | 0 | 0 | | | flow | met |

The spur row now reads the transistor run, in lock. The run at 068d269 read it from the settling run (−74.6, −74.5 and −71.8 dBc), whose ring and dividers are behavioural, and that run's ten cycles on transistors were a pull-in that gave −54.6, −63.5 and −67.0 dBc. The settling run's spur is printed as settling_spur_dbc (−78.2, −78.4 and −72.1 dBc). The drift over the last 20 cycles grew because the settling run now keeps 45 live cycles instead of 50, so those cycles sit closer to its start. The power at slow and fast is given for information, since the row binds at tt. At slow the ring now holds 3.0 GHz in band 14, where the transistor deck runs, instead of band 13, and draws about 3 mW more there. signoff/ring.toml judged the drawn ring alone: zero DRC errors in the kit's deck, an LVS match, 50,828 µm² and 1,993 fF of extracted wiring in all, and the same phase_spacing row (1.01 to 2.66° over the ten samples at slow).

Rows of the project's own configuration, each holding a repair of a design review (doc/design_review.rst):

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| transistor_lock_deg, largest sampled error from the pump's null over the last five of ten live cycles (°) | ≤ 4 | 0.56 | 0.94 | 0.86 | loop, transistor run |
| fit_error_pct, first free run at the fitted VTUNE against 3.0 GHz (%) | ≤ 0.3 | 0.025 (1.0) | 0.037 (3.0) | 0.013 (0.2) | loop, transistor run |
| stand_in_cells, behavioural cells in the transistor run | 0 | 0 | 0 | 0 | loop, transistor run |
| range_low_margin (GHz) | ≤ 1.44 | 1.217 | 1.021 | 1.387 | ring bench |
| range_high_margin (GHz) | ≥ 3.3 | 4.281 | 3.427 | 5.377 | ring bench |
| band_step_spread, band step at VMID against the mean step (%) | ≤ 30 | 18.33 | 28.74 | 19.43 | ring bench |
| kvco_spread, largest over smallest Kvco/f at VMID | ≤ 1.5 | 1.171 | 1.181 | 1.146 | ring bench |
| ph_swing_low / ph_swing_high (V) | 0.3 to 0.45 | 0.342 / 0.389 | 0.368 / 0.426 | 0.326 / 0.368 | ring bench |
| tap_swing_low / tap_swing_high (V) | 0.3 to 0.45 | 0.340 / 0.398 | 0.349 / 0.426 | 0.341 / 0.382 | ring bench |
| tuning_monotonic, smallest step over VTUNE 0 to 2.5 V (MHz) | ≥ −1 | 39.08 | 43.61 | 18.15 | ring bench |
| band_order, bands out of order | 0 | 0 | 0 | 0 | ring bench |
| band_drift, band frequency −40 to 125 °C at VMID (%) | ≤ 7 | 3.54 (3.14) | 4.16 (3.76) | 3.74 (3.71) | ring_drift bench |
| kvco_drift, Kvco/f at VMID against 27 °C (%) | ≤ 15 | 10.05 (9.90) | 10.39 (10.30) | 9.83 (10.77) | ring_drift bench |
| pw_range, τpul at PW 15 over PW 0 | ≥ 3 | 4.62 | 4.05 | 3.91 | pulser bench |
| bias_start, supply ramp to settled bias (µs) | ≤ 1 | 0.641 | 0.578 | 0.637 | bias_start bench |
| dead_zone_low, dead zone at the pump (ns) | ≥ 0.83 | 1.245 | 1.580 | 0.944 | pfd_chain bench |
| dead_zone_ratio, dead zone over the εL window | ≤ 0.9 | 0.805 | 0.833 | 0.809 | pfd_chain bench |
| chain_flags, wrong WIDE or LEAD | 0 | 0 | 0 | 0 | pfd_chain bench |
| lead_setup, LEAD change to the next REF edge (ns) | ≥ 4 | 4.75 | 4.68 | 4.82 | window_timing bench |
| wide_setup, WIDE change to the next REF edge (ns) | ≥ 4 | 4.76 | 4.69 | 4.83 | window_timing bench |

The bias_start deck now caps its time step at 2 ns, because at one crossing of the corners its ramp lost the time step at the 10 ns cap, and the coarse steps had also moved the settling times it reads. It read 0.661, 0.585 and 0.605 µs before. The ring bench rows are unchanged from the run at 068d269, because the bench now only stops each run earlier. The ring_drift bench now times every run of a band with one step and reads VMID from the VMID ± 0.1 V runs, which corrected a 27 °C reference that the old bench read about 0.4 % low (failure note on the coarse-step reference), so its figures moved. In the transistor run the first free run at the fitted VTUNE ran within 0.04 % of 3.0 GHz, one VTUNE correction brought the free run before the live cycles to −0.002, −0.006 and −0.006 % (tt, slow, fast), and the ring ran at 3.0002, 3.0001 and 3.0002 GHz over the ten live cycles. A probe REF edge shaped like a live edge read the phase 13.4, −2.0 and 5.2° from the pump's null, the first live edge then sampled −2.9, −2.7 and −2.9° from it, the divider counted 15 in every period, and every judged correction had the right sign (4, 10 and 4 judged). The FLD handed off at about 155 ns in every settling run, 3 cycles before its start at 185 ns.

Planted faults, each a patch that signoff applies to a copy and whose first lines say that it is a deliberate test bug:

| fault | must fail | result in the CI run |
|---|---|---|
| lol_consecutive, loss of lock counted on consecutive cycles only | logic_bench | caught, 8 failed checks |
| pfd_short_ramp, the pfd's dead-zone ramp resistor drawn half as long | dead_zone_low | caught, 0.481 ns at fast |
| r1_tenth, R1 of loop_filter drawn a tenth as long | phase_margin | caught, 8.9 to 11.6° over every channel and corner (56.8 to 59.7° without) |
| buffer_three_instances (ring.toml), one side of every phase buffer's pair drawn with three instances | lvs | caught, emitters 3 in the layout against 4 in the schematic |

The plots in doc/ are drawn by doc/plots.py from the run folders of the CI run at feaf87d: the tuning curves of every band at tt (ring bench), bandwidth and phase margin against channel at each corner (model bench), the phase noise by source at slow (model bench, an estimate), the lock transient of the model's cold start at k = 15 and tt with its slowest starting phase (model bench), and the phase step of model and transistors at tt (loop bench, settling run). The layout plot is drawn from the GDS that `make layout` builds.

![drawn ring_core](doc/ring_core_layout.png)

![tuning curves](doc/tuning_curves.png)

![bandwidth and phase margin](doc/loop_dynamics.png)

![phase noise by source](doc/phase_noise.png)

![lock transient](doc/lock_transient.png)

![phase step](doc/phase_step.png)

### Sweeps, crossings and open items

Every channel is swept at every corner, and every block's shortest bench is run at four crossings of the specification's ranges, by make targets outside CI (doc/sweeps/, and the datasheet under Sweeps and crossings). The model meets lock time, bandwidth and phase margin at every channel and corner. The settling run misses the drift limit at k = 8 to 10 at tt and at k = 8, 9, 10, 12 and 13 at slow, and at k = 8 and fast it did not lock, because its behavioural dividers put the FB edge 0.16 ns outside the εL window before the core loop starts. At the crossings the band step spread, the ring's swing at slow process and −40 °C, and the dead-zone ratio miss their rows, and three block runs found no operating point. Power-down leaves ring_core's replica and its buffers on (datasheet, Power). Each of these is on signoff/pending with its figure, and with its attempt where one was made, beside cpu_budget. Most of them have had no attempt yet.

### Release check

`signoff run signoff/pll.toml --release` holds the release bars, under which nothing may be open. It was run at commit 2e305eb, which holds the stock flow and the sweeps, in the project's checkout on 8 cores. Every one of the 40 rows passed, with the figures of the Results table (bias_start then read 0.661, 0.585 and 0.605 µs, before its deck capped the step at 2 ns), and the three faults were caught. Its last line was:

```
SIGNOFF PASS pll: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

signoff judges its own checks only, and signoff/pending no longer holds any of them. The items that stand in the way of a release are the project's own on that list: the CPU time of CI (cpu_budget), the misses and lost runs at the crossings, the settling sweep's low channels and k = 8 at fast, and power-down.

### CPU

The CI run at fd33571 took 2,545 s of wall time on 8 cores and 209.6 core-minutes of user and system time (208.3 and 1.3, all of CI, `/usr/bin/time` around `.ci/run`), against the 180 that the project allows so that CI finishes within 120 minutes on a 2-core machine. The runs at feaf87d and bda14d1 took 238 and 265 core-minutes of user time, on a machine that other jobs kept loaded, and this one ran alone, so part of the drop is the load. A second clean-clone run at 22cf2c9, after which only documents changed, gave the same figures in 2,573 s and 211.6 core-minutes. The stock flow adds about 15 core-minutes (doc/flow.md). The miss is on the pending list (cpu_budget) with its arithmetic, and the loop bench is the main cause (doc/loop_timing.md). The table gives each bench's time as the wall time of its single-threaded runs summed over corners, read from the run folders and the bench's own printed times.

| bench | corners | minutes in the CI run at fd33571 (at feaf87d) | line (architecture, CPU budget) |
|---|---|---|---|
| make test, make layout | | 2 (2) | 3 with DRC, LVS and extraction |
| ring.toml: DRC, LVS, extraction | | 0.4 (0.5) | |
| ring.toml: spacing, 10 samples | slow | 8.1 (10.8) | 36 with the other spacing run |
| spacing, 10 samples | slow | 10.9 (13.1) | |
| ring | 3 | 21.1 (26.0) | 30 with ring_drift, pfd_chain, pulser, bias_start and window_timing |
| ring_drift | 3 | 11.3 (10.4) | |
| pfd_chain | 3 | 4.4 (4.8) | |
| pulser | 3 | 1.6 (1.8) | |
| bias_start | 3 | 1.3 (0.4), its step now capped at 2 ns | |
| window_timing | 3 | 2.6 (2.6) | |
| model | 3 | 15.3 (19.7), of which the jitter estimate about 3.5 at slow | 20 |
| loop | 3 | 118.0 (152.6): fits 11.5, settling runs 45.8, transistor runs 60.7; 83.9 of wall, because each corner runs its settling and transistor runs side by side | 75 |
| logic | | 0.4 (0.3) | 10 with the flow |
| flow | | 9.3 of wall on 2 threads, about 15 core-minutes | |
| faults | | 16.6 (19.6): r1_tenth 13.9 (model bench at three corners), pfd_short_ramp 2.4, lol_consecutive 0.3 | 6 |

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with XSPICE and its Icarus co-simulation library, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow, for the flow bench) and Python 3.11 (the klayout module comes from requirements.txt). It also needs `signoff`, the sign-off command installed on the design machines, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

On a fresh machine these two commands do all the set-up (Python packages from requirements.txt, netlists from the schematics):

| command | what it does |
|---|---|
| `make lock` | the main job: the closed loop at k = 15 on the typical corner (`signoff sim signoff/pll.toml loop --corner tt`) and its plot of the phase step of model and transistors, doc/phase_step.png |
| `make test` | the tests: pytest over tests/ (measurement code, the loop and edge-by-edge models, fits, bench reports, cocotb cases of the FLD, registers and pll_ctrl) |

`.ci/run` runs `make test`, draws and extracts the ring (`make layout`), runs `signoff run signoff/ring.toml` (DRC, LVS and phase spacing of the drawn ring) and `signoff run signoff/pll.toml` whole, and prints signoff/pending. Other targets: `make netlists`, `make layout` (build/layout/ring_core.gds and the project's extraction), `make layout-plot` (doc/ring_core_layout.png), `make model` (the model bench at every corner, doc/loop_dynamics.png and the lock transient doc/lock_transient.png; its status comes from the slow corner, because `signoff sim` reports the slow-only jitter rows at tt and fast as not measured), `make model-design` (PW table, filter and FLD_M from the parameter sets), `make phase-noise` (the model bench at slow and doc/phase_noise.png), `make block-tables` (every block bench that no row reads, at the three corners, written to doc/block_tables.md), `make power-modes` (the supply currents of normal, FLL-only and power-down on the loop bench's transistor deck at the three corners, outside CI, written to doc/sweeps/power_modes.csv), `make flow` (pll_ctrl through the kit's stock OpenROAD flow, doc/flow.md), `make sweep-model` and `make sweep-settling` (the model bench and the loop bench's settling run at every channel and corner, outside CI, written to doc/sweeps/model.csv and settling.csv), `make crossings` (each block's shortest bench at the four crossings of the specification's ranges, outside CI, written to doc/sweeps/crossings.csv), `make logic` (the logic bench), `make rtl` (Yosys and Icarus read the logic), `make cosim` (the co-simulation image of pll_ctrl), `make cosim-check`, `make plots`, `make signoff`.

## Layout

| folder | contents |
|---|---|
| circuits/ | xschem leaf cells, one block a file, each the source of its netlist |
| spice/ | pll_analog.spice and pll_top.spice above the leaves, and the behavioural stand-ins of the settling run |
| benches/ | one plain ngspice deck for each block, the chain, timing and sign-off benches (ring, ring_drift, spacing, pfd_chain, window_timing, loop), the drivers of the model and loop benches and the reports of the others, the fit decks of the model (benches/fit/), the logic bench (benches/logic/) and the co-simulation wrapper |
| layout/ | the Magic script of ring_core, the resistor marker step, the extraction step and the layout plot |
| rtl/ | pll_ctrl (sequencer, band search, acquisition, FLD, loss of lock, registers) |
| model/ | the phase-domain and edge-by-edge models, their fits to block simulations, the typical, slow and fast parameter sets, the register reset values read from rtl/, the cocotb closure and the measurements; it never imports a bench |
| tests/ | pytest and cocotb cases, with tests/cases/ for inputs the project writes |
| signoff/ | pll.toml, ring.toml, the locked limits and the pending list |
| doc/ | datasheet, design review table, loop timing, design failure notes (doc/failures/) and plots |

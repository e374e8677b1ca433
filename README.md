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

ring_core is drawn in Magic (layout/ring_core.tcl, doc/ring_core_layout.png) and extracted, and every bench below simulates its extraction. The other blocks are schematics with estimated wire loads, so signoff labels these rows "met on the schematic". The figures come from the clean-clone CI run (`CI=true bash .ci/run`, empty HOME) at commit 068d269, which ended SIGNOFF PASS for signoff/ring.toml and SIGNOFF OPEN for signoff/pll.toml, where every row that failed is on the pending list (signoff/pending). The figures in brackets are those of the schematic ring with its wire estimates, from the CI run at commit a5d5756, before the ring was drawn and retuned.

The closed loop runs in the specification's two-run form at every corner, because the whole transistor deck takes 45 to 65 ms a time point (doc/loop_timing.md). The settling run has a behavioural ring and dividers fitted at the corner in the bench's own run and every other block on transistors, with pll_ctrl in co-simulation. The transistor run has every block on transistors, the extracted ring included, for ten reference cycles from a start in lock. Jitter is a model estimate from the extracted ring's impulse sensitivity and the blocks' .noise (datasheet, Jitter and phase noise), not a measurement.

| row (specification) | limit | tt | slow | fast | run | status |
|---|---|---|---|---|---|---|
| range_low, lowest band's low end (GHz) | ≤ 1.6 | 1.217 (1.181) | 1.021 (0.969) | 1.387 (1.381) | ring bench | met |
| range_high, highest band's high end (GHz) | ≥ 3.0 | 4.281 (4.580) | 3.427 (3.530) | 5.377 (5.979) | ring bench | met |
| band_overlap (%) | ≥ 20 | 52.2 (49.4) | 40.8 (41.4) | 56.7 (52.5) | ring bench | met |
| lock_time, worst of 8 starting phases, every channel (µs) | ≤ 15 | 5.93 (5.72) | 5.74 (5.47) | 5.82 (5.91) | model bench (cocotb cold starts of pll_ctrl) | met |
| bandwidth, every channel (MHz) | 3 to 8 | 5.01 to 5.58 (4.87 to 5.33) | 4.83 to 5.54 (4.86 to 5.48) | 4.69 to 5.28 (4.55 to 4.98) | model bench | met |
| phase_margin, every channel (°) | ≥ 45 | 59.0 (59.0) | 58.9 (59.0) | 56.9 (56.6) | model bench | met |
| jitter at 3.0 GHz, k = 15, model estimate (ps rms, 10 kHz to 50 MHz) | ≤ 8 at slow (stretch 5) | | 4.65 | | model bench at slow | met, stretch met |
| spur, largest reference sideband (dBc) | ≤ −32 | −74.6 (−73.6) | −74.5 (−73.9) | −71.8 (−72.4) | loop, settling run | met |
| power, both supplies, eight buffers loaded (mW) | ≤ 75 at tt | 40.2 (37.7) | 44.2 (40.5) | 39.8 (38.0) | loop, transistor run | met |
| lock_typical, drift over the last 20 reference cycles (ps) | ≤ 2 at tt | 0.548 (0.528) | | | loop, settling run | met |
| lock_corners (ps) | ≤ 2 | 0.548 (0.528) | 0.601 (0.695) | 0.144 (0.145) | loop, settling run | met |
| model_agreement, phase-step response against the model fitted in the same run (%) | ≤ 20 | 10.5 (10.0) | 13.2 (13.5) | 7.0 (7.0) | loop, settling run and model | met |
| phase_spacing, worst of 10 mismatch samples (°) | ≤ 3 at slow | | 2.67 (2.17) | | spacing bench, in ring.toml and pll.toml | met |
| logic_bench, failed checks of 271 | 0 | 0 | | | logic bench (cocotb, pll_ctrl around the model) | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic bench (Icarus reset test) | met |
| setup_slack, hold_slack, route_violations | | | | | flow | not built yet (pending) |

The power at slow and fast is given for information, since the row binds at tt. The ring retuned for its extracted wiring draws about 2.5 mW more at tt than the schematic ring. signoff/ring.toml judged the drawn ring alone: zero DRC errors in the kit's deck, an LVS match, 50,828 µm² and 1,993 fF of extracted wiring in all, and the same phase_spacing row (1.04 to 2.67° over the ten samples at slow).

Rows of the project's own configuration, each holding a repair of the design review (doc/design_review.rst):

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| range_low_margin (GHz) | ≤ 1.44 | 1.217 (1.181) | 1.021 (0.969) | 1.387 (1.381) | ring bench |
| range_high_margin (GHz) | ≥ 3.3 | 4.281 (4.580) | 3.427 (3.530) | 5.377 (5.979) | ring bench |
| band_step_spread, band step at VMID against the mean step (%) | ≤ 30 | 18.33 (7.28) | 28.74 (14.85) | 19.43 (7.98) | ring bench |
| kvco_spread, largest over smallest Kvco/f at VMID | ≤ 1.5 | 1.171 (1.124) | 1.181 (1.114) | 1.146 (1.146) | ring bench |
| ph_swing_low / ph_swing_high (V) | 0.3 to 0.45 | 0.342 / 0.389 (0.344 / 0.391) | 0.368 / 0.426 (0.366 / 0.430) | 0.326 / 0.368 (0.320 / 0.369) | ring bench |
| tap_swing_low / tap_swing_high (V) | 0.3 to 0.45 | 0.340 / 0.398 (0.356 / 0.409) | 0.349 / 0.426 (0.365 / 0.444) | 0.341 / 0.382 (0.342 / 0.384) | ring bench |
| tuning_monotonic, smallest step over VTUNE 0 to 2.5 V (MHz) | ≥ −1 | 39.08 (35.98) | 43.61 (39.21) | 18.15 (16.90) | ring bench |
| band_order, bands out of order | 0 | 0 (0) | 0 (0) | 0 (0) | ring bench |
| band_drift, band frequency −40 to 125 °C at VMID (%) | ≤ 7 | 3.14 (4.38) | 3.76 (5.13) | 3.71 (3.79) | ring_drift bench |
| kvco_drift, Kvco/f at VMID against 27 °C (%) | ≤ 15 | 9.90 (11.45) | 10.30 (10.54) | 10.77 (11.56) | ring_drift bench |
| pw_range, τpul at PW 15 over PW 0 | ≥ 3 | 4.62 | 4.05 | 3.91 | pulser bench |
| bias_start, supply ramp to settled bias (µs) | ≤ 1 | 0.661 | 0.585 | 0.605 | bias_start bench |
| dead_zone_low, dead zone at the pump (ns) | ≥ 0.83 | 1.245 | 1.580 | 0.944 | pfd_chain bench |
| dead_zone_ratio, dead zone over the εL window | ≤ 0.9 | 0.805 | 0.833 | 0.809 | pfd_chain bench |
| chain_flags, wrong WIDE or LEAD | 0 | 0 | 0 | 0 | pfd_chain bench |
| lead_setup, LEAD change to the next REF edge (ns) | ≥ 1 | 4.75 | 4.68 | 4.82 | window_timing bench |
| stand_in_cells, behavioural cells in the transistor run | 0 | 0 | 0 | 0 | loop, transistor run |

The pulser, bias_start, pfd_chain and window_timing benches hold no part of the ring, so their figures equal those of the run at a5d5756. In the transistor run the ring ran at 3.0006, 2.9994 and 3.0001 GHz over the ten live cycles (tt, slow, fast), the divider counted 15 in every period, every judged correction had the right sign, and the largest sampled error was 11.4, 13.5 and 0.9°, inside the S-curve's linear range (the bench fails otherwise). The FLD handed off at about 155 ns in every settling run. The extracted ring holds 3.0 GHz in band 11 at tt, 13 at slow and 8 at fast, so PW_TABLE was rederived from the model bench on the extracted ring (datasheet, Registers).

Planted faults, each a patch that signoff applies to a copy and whose first lines say that it is a deliberate test bug:

| fault | must fail | result in the CI run |
|---|---|---|
| lol_consecutive, loss of lock counted on consecutive cycles only | logic_bench | caught, 8 failed checks |
| pfd_short_ramp, the pfd's dead-zone ramp resistor drawn half as long | dead_zone_low | caught, 0.481 ns at fast |
| r1_tenth, R1 of loop_filter drawn a tenth as long | phase_margin | caught, 8.9 to 11.7° over every channel and corner (56.9 to 59.7° without) |
| buffer_three_instances (ring.toml), one side of every phase buffer's pair drawn with three instances | lvs | caught, emitters 3 in the layout against 4 in the schematic |

The plots in doc/ come from the CI run at 068d269: the tuning curves of every band at tt (ring bench), bandwidth and phase margin against channel at each corner (model bench), the phase noise by source at slow (model bench, an estimate), and the lock transient of the tt settling run with the phase step of model and transistors (loop bench). The tuning curves and the dynamics plot were drawn from `signoff sim` runs of the same code (commits 4096501 and 3cb7a3c), whose figures equal those of the CI run. The layout plot is drawn from the GDS that `make layout` builds.

![drawn ring_core](doc/ring_core_layout.png)

![tuning curves](doc/tuning_curves.png)

![bandwidth and phase margin](doc/loop_dynamics.png)

![phase noise by source](doc/phase_noise.png)

![lock transient](doc/lock_transient.png)

![phase step](doc/phase_step.png)

### CPU

The CI run at 068d269 took 3,309 s of wall time on 8 cores and 257 core-minutes of user time (all of CI, `/usr/bin/time` around `.ci/run`), against the 180 that the project allows so that CI finishes within 120 minutes on a 2-core machine. Its first half hour shared the machine with another model bench run. A second clean-clone run at 5bc6f2c, which changed only documents, gave the same figures in 3,100 s and 249 core-minutes on an otherwise idle machine. The loop bench is the main cause (doc/loop_timing.md), the drawn ring added about 17 core-minutes to the schematic's 240 (ring.toml's own spacing run, the extracted ring in the ring, ring_drift and spacing benches, and the jitter estimate), and the miss is on the pending list. The table gives each bench's time in the CI run as the wall time of its single-threaded runs, summed over corners, which overstates CPU time on this loaded machine (the sum is about 320 minutes). The benches read the project's extraction with merged MOS fingers, which takes about 40 % less time a point than Magic's netlist (datasheet, Drawn ring).

| bench | corners | minutes in the CI run | budget (architecture, CPU budget) |
|---|---|---|---|
| make test, make layout | | 2 | 5 |
| ring.toml: DRC, LVS, extraction | | 0.7 | |
| ring.toml: spacing, 10 samples | slow | 22.2 | 15 |
| ring | 3 | 40.0 | 25 with ring_drift, pfd_chain and pulser |
| ring_drift | 3 | 16.8 | |
| pfd_chain | 3 | 5.0 | |
| pulser | 3 | 2.4 | |
| bias_start | 3 | 0.5 | |
| window_timing | 3 | 3.4 | |
| spacing, 10 samples | slow | 21.8 | 15 |
| model | 3 | 28.6, of which the jitter estimate 3.3 at slow | 15 |
| loop | 3 | 161.7: fits 18.4, settling runs 59.2, transistor runs 84.1 (first slices 15.0, the runs with their secant free runs 69.1) | 87 |
| logic | | 0.4 | 12 with the flow |
| faults | | 21.2: r1_tenth 17.1 (model bench at three corners), pfd_short_ramp 3.8, lol_consecutive 0.3 | 20 |

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with XSPICE and its Icarus co-simulation library, xschem, Magic, Icarus Verilog, Yosys and Python 3.11 (the klayout module comes from requirements.txt). It also needs `signoff`, the sign-off command installed on the design machines, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

On a fresh machine these two commands do all the set-up (Python packages from requirements.txt, netlists from the schematics):

| command | what it does |
|---|---|
| `make lock` | the main job: the closed loop at k = 15 on the typical corner (`signoff sim signoff/pll.toml loop --corner tt`) and its plot of the phase step of model and transistors, doc/phase_step.png |
| `make test` | the tests: pytest over tests/ (measurement code, the loop and edge-by-edge models, fits, bench reports, cocotb cases of the FLD, registers and pll_ctrl) |

`.ci/run` runs `make test`, draws and extracts the ring (`make layout`), runs `signoff run signoff/ring.toml` (DRC, LVS and phase spacing of the drawn ring) and `signoff run signoff/pll.toml` whole, and prints signoff/pending. Other targets: `make netlists`, `make layout` (build/layout/ring_core.gds and the project's extraction), `make layout-plot` (doc/ring_core_layout.png), `make model` (the model bench at every corner, doc/loop_dynamics.png and the lock transient doc/lock_transient.png; its status comes from the slow corner, because `signoff sim` reports the slow-only jitter rows at tt and fast as not measured), `make model-design` (PW table, filter and FLD_M from the parameter sets), `make phase-noise` (the model bench at slow and doc/phase_noise.png), `make block-tables` (every block bench that no row reads, at the three corners, written to doc/block_tables.md), `make logic` (the logic bench), `make rtl` (Yosys and Icarus read the logic), `make cosim` (the co-simulation image of pll_ctrl), `make cosim-check`, `make plots`, `make signoff`.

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

# scout-phase

scout-phase is a receive-clock PLL IP for eight-lane serial receivers on IHP SG13G2. A four-stage HBT CML ring gives eight phases at 45° from 1.6 to 3.0 GHz in channels of 200 MHz, one phase pair for each lane. It is a sub-sampling PLL with a frequency-locked helper loop: a 100 MHz reference samples the ring's divide-by-2 output, so the core loop locks where f/2 = k·100 MHz (k = 8 to 15). A divider loop with a dead-zone PFD brings the ring near the channel, and a hysteretic frequency-lock detector (FLD) in the logic hands the loop from the divider loop to the sampler once the error has stayed inside a window for M reference cycles. The analog part runs from 2.5 V and the logic from 1.2 V, both ±5 %, over −40 to 125 °C.

The circuits are xschem leaf cells on the kit's devices (circuits/), with hand-written SPICE above them (spice/). The logic is SystemVerilog (rtl/), and the measurements and the loop model are Python (model/). The datasheet is doc/datasheet.md.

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

Every figure below is from the schematic with estimated wire loads, since nothing drawn is in the loop yet. Every figure comes from the clean-clone CI run (`CI=true bash .ci/run`, empty HOME) at commit a5d5756, which ended SIGNOFF OPEN: every row and fault that failed is on the pending list (signoff/pending).

The closed loop runs in the specification's two-run form at every corner, because the whole transistor deck takes 45 to 65 ms a time point (doc/loop_timing.md). The settling run has a behavioural ring and dividers fitted at the corner in the bench's own run and every other block on transistors, with pll_ctrl in co-simulation. The transistor run has every block on transistors for ten reference cycles from a start in lock. Jitter is a model estimate from the extracted ring (datasheet, Jitter and phase noise).

| row (specification) | limit | tt | slow | fast | run | status |
|---|---|---|---|---|---|---|
| range_low, lowest band's low end (GHz) | ≤ 1.6 | 1.181 | 0.969 | 1.381 | ring bench | met |
| range_high, highest band's high end (GHz) | ≥ 3.0 | 4.580 | 3.530 | 5.979 | ring bench | met |
| band_overlap (%) | ≥ 20 | 49.4 | 41.4 | 52.5 | ring bench | met |
| lock_time, worst of 8 starting phases, every channel (µs) | ≤ 15 | 5.72 | 5.47 | 5.91 | model bench (cocotb cold starts of pll_ctrl) | met |
| bandwidth, every channel (MHz) | 3 to 8 | 4.87 to 5.33 | 4.86 to 5.48 | 4.55 to 4.98 | model bench | met |
| phase_margin, every channel (°) | ≥ 45 | 59.0 | 59.0 | 56.6 | model bench | met |
| jitter at 3.0 GHz, model estimate (ps rms) | ≤ 8 at slow (stretch 5) | | 4.65 | | model bench at slow on commit eb9eb1a, extracted ring, not part of the CI run above | met, stretch met |
| spur, largest reference sideband (dBc) | ≤ −32 | −73.6 | −73.9 | −72.4 | loop, settling run | met |
| power, both supplies, eight buffers loaded (mW) | ≤ 75 at tt | 37.7 | (40.5) | (38.0) | loop, transistor run | met |
| lock_typical, drift over the last 20 reference cycles (ps) | ≤ 2 at tt | 0.528 | | | loop, settling run | met |
| lock_corners (ps) | ≤ 2 | 0.528 | 0.695 | 0.145 | loop, settling run | met |
| model_agreement, phase-step response against the model fitted in the same run (%) | ≤ 20 | 10.0 | 13.5 | 7.0 | loop, settling run and model | met |
| phase_spacing, worst of 10 mismatch samples (°) | ≤ 3 at slow | | 2.17 | | spacing bench (schematic, not yet extracted) | met on the schematic |
| logic_bench, failed checks of 271 | 0 | 0 | | | logic bench (cocotb, pll_ctrl around the model) | met |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic bench (Icarus reset test) | met |
| setup_slack, hold_slack, route_violations | | | | | flow | not built yet (pending) |

Rows of the project's own configuration, each holding a repair of the design review (doc/design_review.rst):

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| range_low_margin (GHz) | ≤ 1.44 | 1.181 | 0.969 | 1.381 | ring bench |
| range_high_margin (GHz) | ≥ 3.3 | 4.580 | 3.530 | 5.979 | ring bench |
| band_step_spread, band step at VMID against the mean step (%) | ≤ 30 | 7.28 | 14.85 | 7.98 | ring bench |
| kvco_spread, largest over smallest Kvco/f at VMID | ≤ 1.5 | 1.124 | 1.114 | 1.146 | ring bench |
| ph_swing_low / ph_swing_high (V) | 0.3 to 0.45 | 0.344 / 0.391 | 0.366 / 0.430 | 0.320 / 0.369 | ring bench |
| tap_swing_low / tap_swing_high (V) | 0.3 to 0.45 | 0.356 / 0.409 | 0.365 / 0.444 | 0.342 / 0.384 | ring bench |
| tuning_monotonic, smallest step over VTUNE 0 to 2.5 V (MHz) | ≥ −1 | 35.98 | 39.21 | 16.90 | ring bench |
| band_order, bands out of order | 0 | 0 | 0 | 0 | ring bench |
| band_drift, band frequency −40 to 125 °C at VMID (%) | ≤ 7 | 4.38 | 5.13 | 3.79 | ring_drift bench |
| kvco_drift, Kvco/f at VMID against 27 °C (%) | ≤ 15 | 11.45 | 10.54 | 11.56 | ring_drift bench |
| pw_range, τpul at PW 15 over PW 0 | ≥ 3 | 4.62 | 4.05 | 3.91 | pulser bench |
| bias_start, supply ramp to settled bias (µs) | ≤ 1 | 0.661 | 0.585 | 0.605 | bias_start bench |
| dead_zone_low, dead zone at the pump (ns) | ≥ 0.83 | 1.246 | 1.580 | 0.944 | pfd_chain bench |
| dead_zone_ratio, dead zone over the εL window | ≤ 0.9 | 0.805 | 0.833 | 0.809 | pfd_chain bench |
| chain_flags, wrong WIDE or LEAD | 0 | 0 | 0 | 0 | pfd_chain bench |
| lead_setup, LEAD change to the next REF edge (ns) | ≥ 1 | 4.75 | 4.68 | 4.82 | window_timing bench |
| stand_in_cells, behavioural cells in the transistor run | 0 | 0 | 0 | 0 | loop, transistor run |

In the transistor run the ring ran at 2.9996, 3.0005 and 3.0000 GHz over the ten live cycles (tt, slow, fast), the divider counted 15 in every period, every judged correction had the right sign, and the largest sampled error was 8.0, 11.0 and 0.7° against linear ranges of ±28.6, ±35.0 and ±24.6°. Power at slow and fast is given for information. The FLD handed off at about 155 ns in every settling run.

Planted faults, each a patch that signoff applies to a copy and whose first lines say that it is a deliberate test bug:

| fault | must fail | result in the CI run |
|---|---|---|
| lol_consecutive, loss of lock counted on consecutive cycles only | logic_bench | caught, 8 failed checks |
| pfd_short_ramp, the pfd's dead-zone ramp resistor drawn half as long | dead_zone_low | caught, 0.481 ns at fast |
| r1_tenth, R1 of loop_filter drawn a tenth as long | phase_margin | caught, 8.7 to 11.5° over every channel and corner (56.6 to 59.6° without) |

The tuning curves of every band at tt (ring bench), bandwidth and phase margin against channel at each corner (model bench), the lock transient of the tt settling run and the phase step of model and transistors are in doc/. The last two were drawn from `signoff sim signoff/pll.toml loop --corner tt` on the code of commit a5d5756, whose tt figures equal those of the CI run.

![tuning curves](doc/tuning_curves.png)

![bandwidth and phase margin](doc/loop_dynamics.png)

![lock transient](doc/lock_transient.png)

![phase step](doc/phase_step.png)

### CPU

The CI run took 3,341 s of wall time on 8 cores and 240 core-minutes of user time (all of CI, `/usr/bin/time` around `.ci/run`), against the 180 that the project allows so that CI finishes within 120 minutes on a 2-core machine. The last quarter of an hour of that run shared the machine with five other ngspice runs. The loop bench is the cause (doc/loop_timing.md), and the miss is on the pending list. The table gives each bench's time in the CI run as the wall time of its single-threaded runs, summed over corners, which overstates CPU time by about a tenth on this loaded machine.

| bench | corners | minutes in the CI run | budget (architecture, CPU budget) |
|---|---|---|---|
| make test | | 1 | 5 |
| ring | 3 | 21.3 | 25 with ring_drift, pfd_chain and pulser |
| ring_drift | 3 | 13.1 | |
| pfd_chain | 3 | 6.2 | |
| pulser | 3 | 2.2 | |
| bias_start | 3 | 0.5 | |
| window_timing | 3 | 3.6 | |
| spacing, 10 samples | slow | 17.6 | 15 |
| model | 3 | 15.2 | 15 |
| loop | 3 | 166.6: fits 12.2, settling runs 61.2, transistor runs 93.2 (first slices 13.1, the runs with their secant free runs 80.1) | 87 |
| logic | | 0.5 | 12 with the flow |
| faults | | 22.0: r1_tenth 16.7 (model bench at three corners), pfd_short_ramp 4.8, lol_consecutive 0.6 | 20 |

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with XSPICE and its Icarus co-simulation library, xschem, Magic, Icarus Verilog, Yosys and Python 3.11 (the klayout module comes from requirements.txt). It also needs `signoff`, the sign-off command installed on the design machines, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

On a fresh machine these two commands do all the set-up (Python packages from requirements.txt, netlists from the schematics):

| command | what it does |
|---|---|
| `make lock` | the main job: the closed loop at k = 15 on the typical corner (`signoff sim signoff/pll.toml loop --corner tt`) and its plot, doc/lock_transient.png |
| `make test` | the tests: pytest over tests/ (measurement code, the loop and edge-by-edge models, fits, bench reports, cocotb cases of the FLD, registers and pll_ctrl) |

`.ci/run` runs `make test`, draws and extracts the ring (`make layout`), runs `signoff run signoff/ring.toml` (DRC, LVS and phase spacing of the drawn ring) and `signoff run signoff/pll.toml` whole, and prints signoff/pending. Other targets: `make netlists`, `make layout` (build/layout/ring_core.gds and the project's extraction), `make layout-plot` (doc/ring_core_layout.png), `make model` (the model bench at every corner and doc/loop_dynamics.png), `make model-design` (PW table, filter and FLD_M from the parameter sets), `make phase-noise` (the model bench at slow and doc/phase_noise.png), `make logic` (the logic bench), `make rtl` (Yosys and Icarus read the logic), `make cosim` (the co-simulation image of pll_ctrl), `make cosim-check`, `make plots`, `make signoff`.

## Layout

| folder | contents |
|---|---|
| circuits/ | xschem leaf cells, one block a file, each the source of its netlist |
| spice/ | pll_analog.spice and pll_top.spice above the leaves, and the behavioural stand-ins of the settling run |
| benches/ | one plain ngspice deck for each block, the chain, timing and sign-off benches (ring, ring_drift, spacing, pfd_chain, window_timing, loop), the fit decks of the model (benches/fit/), the logic bench (benches/logic/) and the co-simulation wrapper |
| layout/ | the Magic script of ring_core, the resistor marker step, the extraction step and the layout plot |
| rtl/ | pll_ctrl (sequencer, band search, acquisition, FLD, loss of lock, registers) |
| model/ | the phase-domain and edge-by-edge models, their fits to block simulations, the typical, slow and fast parameter sets, the cocotb closure, measurements and bench reports |
| tests/ | pytest and cocotb cases, with tests/cases/ for inputs the project writes |
| signoff/ | pll.toml, ring.toml, the locked limits and the pending list |
| doc/ | datasheet, design review table, loop timing, design failure notes (doc/failures/) and plots |

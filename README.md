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

Every figure below is from the schematic with estimated wire loads (nothing is drawn yet), from the CI run of `signoff run signoff/pll.toml` on this commit unless the row says otherwise. The closed loop runs in the specification's two-run form at every corner, because a 20 ns slice of the whole transistor deck projected 130 minutes a corner (doc/loop_timing.md). The settling run has a behavioural ring and dividers fitted at the corner and every other block on transistors, with pll_ctrl in co-simulation; the transistor run has every block on transistors for ten reference cycles. Each loop figure names its run.

| row (specification) | limit | tt | slow | fast | run | status |
|---|---|---|---|---|---|---|
| range_low, lowest band's low end | ≤ 1.6 GHz | 1.085 | 0.948 | 1.286 | ring bench | met |
| range_high, highest band's high end | ≥ 3.0 GHz | 4.455 | 3.505 | 5.749 | ring bench | met |
| band_overlap | ≥ 20 % | 47.8 | 33.2 | 54.3 | ring bench | met |
| lock_typical, drift over the last 20 reference cycles | ≤ 2 ps at tt | 0.24 | | | loop, settling run | met |
| lock_corners | ≤ 2 ps | 0.24 | 24.7 | 2.76 | loop, settling run | missed at slow and fast (pending) |
| spur, largest reference sideband | ≤ −32 dBc | −68.3 | −52.5 | −76.1 | loop, settling run (ring behavioural) | met |
| power, both supplies, eight buffers loaded | ≤ 75 mW at tt | 48.3 | | | loop, transistor run | met |
| phase_spacing, worst of 10 mismatch samples | ≤ 3° at slow | | 2.39 | | spacing bench (schematic, not yet extracted) | met on the schematic |
| lock_time, bandwidth, phase_margin, jitter | | | | | model bench | not built yet (pending) |
| model_agreement | ≤ 20 % | | | | loop bench | not built yet (pending) |
| logic_bench, logic_reset, slack, route violations | | | | | logic and flow benches | not built yet (pending) |

Rows of the project's own configuration:

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| band_drift, band frequency change −40 to 125 °C at VMID | ≤ 7 % | 1.07 | 1.52 | 1.31 | ring_drift bench |
| tuning_monotonic, smallest step over VTUNE 0 to 2.5 V | ≥ −1 MHz | −0.01 | −0.01 | −0.06 | ring bench |
| band_order, bands out of order | 0 | 0 | 0 | 0 | ring bench |

Other loop figures at tt: the FLD handed off at 215.5 ns with a VTUNE step of −0.06 mV (settling run). In the transistor run the divider counted 15 in every period and every sampler correction had the right sign, but that run starts 0.9 % above the channel, because the ring fit reads the ring slightly slow, so it is near lock and not in it (doc/loop_timing.md). At slow the transistor run needed the behavioural prescaler, because the all-transistor deck found no operating point.

The tuning curves of every band at tt (ring bench) are in doc/tuning_curves.png, and the lock transient of the tt settling run is in doc/lock_transient.png.

![tuning curves](doc/tuning_curves.png)

![lock transient](doc/lock_transient.png)

The CI run of this commit (a clean clone, `CI=true bash .ci/run`, empty HOME) took 2,710 s of wall time on 8 cores, against the specification's aim of 30 minutes. The three loop corners set it: each settling run takes about 40 minutes, and they run side by side. On a 2-core machine the same run would take roughly three times as long and pass CI's 120-minute limit, so the settling run must get shorter before CI moves to such a machine (doc/loop_timing.md).

The verdict of the CI run is SIGNOFF OPEN: every row or part that is not met stands in signoff/pending with its reason. The model, the rest of the logic, the OpenROAD flow of pll_ctrl, the drawn ring and the four planted faults are not built yet.

## Set-up and use

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with XSPICE and its Icarus co-simulation library, xschem, Icarus Verilog, Yosys and Python 3.11. It also needs `signoff`, the sign-off command installed on the design machines, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

On a fresh machine these two commands do all the set-up (Python packages from requirements.txt, netlists from the schematics):

| command | what it does |
|---|---|
| `make lock` | the main job: the closed loop at k = 15 on the typical corner (`signoff sim signoff/pll.toml loop --corner tt`) and its plot, doc/lock_transient.png |
| `make test` | the tests: pytest over tests/ (measurement code, the loop and edge-by-edge models, fits, bench reports, cocotb cases of the FLD, registers and pll_ctrl) |

`.ci/run` runs `make test` and then `signoff run signoff/pll.toml` whole, and prints signoff/pending. Other targets: `make netlists`, `make model` (the model bench at every corner and doc/loop_dynamics.png), `make model-design` (PW table, filter and FLD_M from the parameter sets), `make logic` (the logic bench), `make rtl` (Yosys and Icarus read the logic), `make cosim` (the co-simulation image of pll_ctrl), `make cosim-check`, `make plots`, `make signoff`.

## Layout

| folder | contents |
|---|---|
| circuits/ | xschem leaf cells, one block a file, each the source of its netlist |
| spice/ | pll_analog.spice and pll_top.spice above the leaves, and the behavioural stand-ins of the settling run |
| benches/ | one plain ngspice deck for each block, the chain, timing and sign-off benches (ring, ring_drift, spacing, pfd_chain, window_timing, loop), the fit decks of the model (benches/fit/), the logic bench (benches/logic/) and the co-simulation wrapper |
| rtl/ | pll_ctrl (sequencer, band search, acquisition, FLD, loss of lock, registers) |
| model/ | the phase-domain and edge-by-edge models, their fits to block simulations, the typical, slow and fast parameter sets, the cocotb closure, measurements and bench reports |
| tests/ | pytest and cocotb cases, with tests/cases/ for inputs the project writes |
| signoff/ | pll.toml, the locked limits and the pending list |
| doc/ | datasheet, design review table, loop timing, design failure notes (doc/failures/) and plots |

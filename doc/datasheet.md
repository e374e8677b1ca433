# scout-phase datasheet

scout-phase is a receive-clock PLL for eight-lane serial receivers on IHP SG13G2. It is a sub-sampling PLL with a frequency-locked helper loop. A four-stage HBT CML ring oscillator gives eight phases 45° apart, one pair for each lane, and the loop locks the ring to 2·k·100 MHz for k = 8 to 15, which covers 1.6 to 3.0 GHz in 200 MHz channels. The analog part runs from VDDA = 2.5 V and the logic from VDDD = 1.2 V, both ±5 %, over −40 to 125 °C.

The core loop samples the ring's divide-by-2 output with the 100 MHz reference and turns the held voltage into a short current pulse on VTUNE. A sampler of this kind locks at any multiple of the reference, so a frequency loop (divider, PFD and charge pump) first brings the ring close to the channel. The handoff between the two is qualified by a frequency-lock detector (FLD) in the logic. A window comparator measures the time difference between the reference and divider edges in every reference cycle, and the FLD turns the frequency loop off only after M consecutive cycles inside a narrow window (εL). It turns it back on after K consecutive cycles outside a wider window (εU). The PFD also has a dead zone, so near lock the frequency pump stops pumping before the FLD removes it, and the charge pump goes to high impedance without a charge step. Before the frequency loop runs, the logic searches the sixteen oscillator bands for the one that holds the channel.

ring_core is drawn and extracted (see Drawn ring), and every bench that holds it simulates its extraction. The other blocks are schematics with estimated wire loads. Each table names its bench and says whether the ring in it was the schematic or the extraction. The loop's dynamics and lock time come from the Python model in model/, which is fitted to block simulations at each corner and ships with the IP (see Model). Random jitter and phase noise are a model estimate built from the extracted ring (see Jitter and phase noise).

Three corners are used throughout. Typical (tt) is typical MOS, HBT and passives at VDDA 2.5 V, VDDD 1.2 V and 27 °C. Slow is ss MOS with wcs HBT and passives at 2.375 V, 1.14 V and 125 °C, and fast is ff MOS with bcs HBT and passives at 2.625 V, 1.26 V and −40 °C. Runs at other combinations are named where they are quoted. A block bench run is named as `signoff sim signoff/pll.toml BENCH --corner CORNER` at the commit given in its table. The sign-off results are tabulated in the README under Results, and the block benches' figures at every corner in the generated Block tables.

## Block diagram

```
 REF ─► ref_buffer ─┬─ REF_A ───────────► sspd ◄─────────── div2 ◄── ring_core ─► PH0..PH7 P/N
                    │                      │ HOLD                       ▲       (8 lanes, 40 fF)
                    ├─ REF_A ─► pulser ─► gm_cp ─┐                      │ ITUNE
                    │                            ├─► VTUNE ─────────► vco_tune ◄─ BAND, VT_HOLD
                    │          fll_cp ───────────┘     │
                    │            ▲ UP, DN              ├─ loop_filter
                    │            │                     └─► vtune_monitor ─► VT_HIGH, VT_LOW
                    ├─ REF_D ─► pfd ─► window_comp ─► WIDE, LEAD
                    │            ▲ FB
                    │     swallow_counter ◄─ CLKO ─ prescaler ◄── div2
                    │
                    └─ REF_D ─► pll_ctrl ─► BAND, PW, WIN, P, S, SYNC, FLL_EN, SS_EN, DZ_EN, VT_HOLD, PD
```

UP and DN reach fll_cp through level_up cells. The bias cell feeds a 20 µA PTAT current to every analog block and supplies VMID (1.3 V) and the two VTUNE thresholds. SYNC restarts the swallow counter and clears the PFD.

## Pins

The IP is two parts that are connected at the integration level. The analog part is the SPICE subcircuit `pll_top`, and the logic is the SystemVerilog module `pll_ctrl`.

| pin | part | direction | level | function |
|---|---|---|---|---|
| VDDA | pll_top | supply | 2.5 V ±5 % | analog supply (ring, dividers, bias, pumps, level shifter outputs) |
| VDDD | pll_top | supply | 1.2 V ±5 % | logic supply (reference input, counter, PFD, window comparator, pll_ctrl) |
| VSS | both | ground | 0 V | single ground |
| REF | pll_top | in | 1.2 V CMOS, 100 MHz | reference, one lv inverter input (about 8 fF) |
| PH0_P ... PH7_N | pll_top | out | CML on VDDA (see Levels) | eight phases, PHk+1 lags PHk by 45° and PHk+4 is PHk inverted. PHk+4_P and PHk_N share a node through a 6 Ω strap inside ring_core, and so do PHk+4_N and PHk_P. Each pin is specified for a 40 fF lane load. |
| REF_D | pll_top | out | 1.2 V CMOS | buffered reference, the clock of `pll_ctrl` and of the register bus |
| VTUNE | pll_top | analog | 0.9 to 1.7 V in lock | loop filter node, for observation only |
| rst_n | pll_ctrl | in | 1.2 V | asynchronous active-low reset, released at the second REF_D rising edge after rst_n rises |
| addr[4:0] | pll_ctrl | in | 1.2 V | register address |
| wdata[7:0] | pll_ctrl | in | 1.2 V | write data |
| we | pll_ctrl | in | 1.2 V | write enable, sampled at the REF_D rising edge |
| rdata[7:0] | pll_ctrl | out | 1.2 V | read data, combinational from addr |

The register bus is synchronous to REF_D, so it only works while the reference is running. Any load on VTUNE adds to C2 (3.3 pF).

The following nets join the two parts. They are all 1.2 V CMOS. Inside `pll_top`, fourteen level_up cells carry BAND, PW, FLL_EN, SS_EN, VT_HOLD and PD (and the PFD outputs UP and DN) to 2.5 V. pll_ctrl samples WIDE, LEAD, VT_HIGH and VT_LOW at the REF_D rising edge, and its outputs change just after that edge.

| net | from | to | function |
|---|---|---|---|
| BAND0..BAND3 | pll_ctrl | pll_top | oscillator band, BAND0 is the LSB |
| PW0..PW3 | pll_ctrl | pll_top | pulser width code |
| WIN0..WIN3 | pll_ctrl | pll_top | window comparator code |
| P0..P2, S | pll_ctrl | pll_top | divider program (N = 2P + S) |
| SYNC | pll_ctrl | pll_top | high holds the counter and PFD in their restart state |
| FLL_EN | pll_ctrl | pll_top | frequency pump enable |
| SS_EN | pll_ctrl | pll_top | pulser enable (core loop on) |
| DZ_EN | pll_ctrl | pll_top | PFD dead zone on |
| VT_HOLD | pll_ctrl | pll_top | high ties VTUNE to VMID |
| PD | pll_ctrl | pll_top | power-down |
| WIDE, LEAD | pll_top | pll_ctrl | window comparator result, stable around each REF_D rising edge |
| VT_HIGH, VT_LOW | pll_top | pll_ctrl | VTUNE above 1.75 V or below 0.85 V, free-running |

### Levels

Every logic pin and every net between the two parts is 1.2 V CMOS on VDDD. The phase outputs are CML on VDDA. Each output's load resistor returns to VDDA, so its high level lies just below VDDA and its low level one swing below that. The swing is held by I·R in every band (see Oscillator).

| pin or group | supply | levels | run |
|---|---|---|---|
| rst_n, addr, wdata, we, rdata | VDDD | 0 V and VDDD, kit standard cells | |
| REF | VDDD | 0 V to VDDD into one lv inverter | ref_buffer bench (schematic) |
| REF_D | VDDD | 0 V to VDDD, rising edge 47, 66 and 35 ps (20 to 80 %) at tt, slow and fast into 20 fF | ref_buffer bench, Block tables (schematic) |
| PH0_P ... PH7_N | VDDA | high level just below VDDA, single-ended swing 0.342 to 0.389 V at tt, 0.368 to 0.426 V at slow and 0.326 to 0.368 V at fast over every band and VTUNE point, with 40 fF on each pin | ring bench in the clean-clone CI run at commit feaf87d (extracted ring_core) |
| VTUNE | VDDA | 0.9 to 1.7 V in lock, VT_HIGH above 1.75 V and VT_LOW below 0.85 V | |

The differential swing of a phase pair is twice the single-ended figure. At 3.0 GHz in the power run of normal mode, PH0 swung between the levels given in Power (2.485 and 2.131 V at tt).

## Registers

All registers are 8 bits wide on the bus. A write takes effect at the REF_D rising edge where `we` is high, and a write that changes the mode or restarts the loop acts at that same edge. Bits that are not listed read 0 and ignore writes. Addresses 0x0C to 0x0F read 0 and ignore writes, and so do the read-only registers.

| address | name | access | bits | reset | function |
|---|---|---|---|---|---|
| 0x00 | CTRL | RW | [1:0] mode, [7] restart | 0x00 | mode 0 normal, 1 FLL-only, 2 and 3 power-down. Writing 1 to bit 7 restarts, and bit 7 reads 0. |
| 0x01 | CHANNEL | RW | [2:0] | k = 8 | channel k. It is written and read as k (8 to 15). Only bits 2:0 are stored, so a write of 0 to 7 also selects k = 8 to 15. A write restarts. |
| 0x02 | BAND_OVR | RW | [7] enable, [3:0] band | 0x00 | band override. With bit 7 set there is no band search and no band step. |
| 0x03 | PW_OVR | RW | [7] enable, [3:0] code | 0x00 | pulser width override. Without it PW = PW_TABLE[BAND]. |
| 0x04 | WIN_L | RW | [3:0] | 7 | εL code, the window while FLL_EN is high |
| 0x05 | WIN_U | RW | [3:0] | 11 | εU code, the window while FLL_EN is low |
| 0x06 | FLD_M | RW | [7:0] | 160 | M, quiet cycles before the handoff. 0 acts as 1. |
| 0x07 | FLD_K | RW | [3:0] | 8 | K, wide cycles before the frequency loop is restored, and the loss-of-lock count. 0 acts as 1. A write clears the loss-of-lock history. |
| 0x08 | STATUS | RO | see below | 0x00 | |
| 0x09 | BAND | RO | [3:0] | 8 | band in use, which is the override band while BAND_OVR bit 7 is set |
| 0x0A | LOL_COUNT | RO | [7:0] | 0 | loss-of-lock events since the last restart. It stops at 255. |
| 0x0B | START | RW | [7:0] | 100 | start wait in reference cycles (1 µs at reset), counted after reset and after power-down ends |
| 0x10 to 0x1F | PW_TABLE[0..15] | RW | [3:0] | 3, 3, 3, 3, 3, 3, 4, 4, 4, 4, 5, 5, 6, 7, 7, 5 (band 0 first) | pulser width code for each band, entry 0 at 0x10 |

FLD_K is 4 bits wide, so K runs from 1 to 15. The specification's FLD description and the first register map had an 8-bit FLD_K. We cut it to 4 bits because the loss-of-lock detector keeps the last 2K WIDE samples, and K up to 15 keeps that history at 30 flip-flops. The default K = 8 is unchanged.

The reset values come from these runs. WIN_L = 7 and WIN_U = 11 are the codes at which the pfd_chain bench holds the dead zone at the pump between 0.83 ns and 0.9 of the εL window at every corner (commit b4938bd). FLD_M = 160 comes from the capture rule at k = 15 and the slow corner, which asks for at least 126 with the slow parameter set of the extracted ring (εL = 2.41 ns with REF first), and leaves about 20 % for the window fit's step. PW_TABLE holds one code a band from `python3 -m model.loop` on the model bench's sets of the extracted ring at tt, slow and fast (commit 4096501), chosen so that the loop gain stays within 0.89 to 1.16 of nominal over every channel and corner. Band 15 is not used by any channel at any corner.

| STATUS bit | meaning |
|---|---|
| 0 | lock: the FLD has handed off in normal mode (track) |
| 1 | FLL_EN as driven |
| 2 | band search failure |
| 3 | loss of lock (sticky until a restart) |
| 4 | VT_HIGH, through a two-stage synchroniser |
| 5 | VT_LOW, through a two-stage synchroniser |
| 7:6 | state: 0 start wait or power-down, 1 band search, 2 acquisition or FLL-only, 3 track |

Note that STATUS bit 0 is the FLD decision. It is not a phase-lock detector.

The logic bench (`signoff sim signoff/pll.toml logic` at commit adeba1c) ran its 271 checks with no failure and no unknown output in the reset test. Its `every_register` case writes and reads back every register, checks that STATUS, BAND, LOL_COUNT and 0x0C to 0x0F ignore writes, fills all sixteen PW_TABLE entries, and checks that PW follows PW_TABLE[BAND] and that PW_OVR takes precedence. Its other cases close pll_ctrl around the edge-by-edge model with the parameter sets now in model/corners.py: a cold start at every channel, k = 15 with the band centre 2.7 % slow and 2 % fast over eight divider phases, k = 8 at fast where only band 0 holds the channel, FLD_M = 128 at slow, an unreachable channel at each end, three wrong-harmonic locks, a channel change, power-down and FLL-only mode.

## Operation

### Channel selection

The divide-by-2 output feeds the sampler and a divide-by-2/3 prescaler. A pulse-swallow counter divides the prescaler output so that FB gives one pulse every N = 2P + S divide-by-2 cycles, and N = k. pll_ctrl derives P and S from CHANNEL.

| k | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| ring (GHz) | 1.6 | 1.8 | 2.0 | 2.2 | 2.4 | 2.6 | 2.8 | 3.0 |
| P, S | 4, 0 | 4, 1 | 5, 0 | 5, 1 | 6, 0 | 6, 1 | 7, 0 | 7, 1 |

A write to CHANNEL restarts the loop with the new P and S.

### Modes and sequence

pll_ctrl runs one sequence after every restart: start wait, band search, acquisition and track. A restart is a reset, a write of 1 to CTRL bit 7, a write to CHANNEL, or the end of power-down. The start wait runs only after reset and after power-down. A restart clears the search failure, the loss-of-lock flag and LOL_COUNT.

| step | SYNC | VT_HOLD | FLL_EN | SS_EN | DZ_EN | PD | STATUS[7:6] |
|---|---|---|---|---|---|---|---|
| power-down | 1 | 0 | 0 | 0 | 0 | 1 | 0 |
| start wait | 1 | 1 | 0 | 0 | 1 | 0 | 0 |
| band search | first cycle of each decision | 1 | 0 | 0 | 1 | 0 | 1 |
| acquisition | first cycle, and at each band step | 0 | 1 | 1 | 1 | 0 | 2 |
| track | 0 | 0 | 0 | 1 | 1 | 0 | 3 |
| FLL-only fallback | 0 | 0 | 1 | 0 | 0 | 0 | 2 |

The table is for normal mode (CTRL mode 0). In FLL-only mode (mode 1) SS_EN and DZ_EN stay low throughout and the band search runs as in normal mode. Acquisition then keeps FLL_EN high for good, so the divider loop alone holds the channel without the dead zone and the loop never reaches track. The band still steps on a VTUNE rail, and a search failure can still be reported, but the acquisition timer does not run. Modes 2 and 3 are power-down, which holds PD and SYNC high, turns off the bias cell and with it every block that draws a bias current from it, and keeps the registers. ring_core's phase buffers and taps stay on at about half their current, because its Vbe/R replica has no power-down input (see Power). Writing mode 0 or 1 again runs the start wait and the whole sequence. A channel change is a write to CHANNEL, and it runs the band search and acquisition at the new channel.

Every mode change acts at the REF_D rising edge that stores its write. The times below are in reference cycles of 10 ns. The lock times come from the model (the edge-by-edge model around pll_ctrl in Icarus). The logic bench figures come from `make logic` at commit b11ae21 with the typical parameter set in model/corners.py.

| change | write | what follows | time |
|---|---|---|---|
| reset release | rst_n rises | two cycles of the reset synchroniser, the start wait, band search, acquisition and handoff | lock within 5.74, 5.66 and 5.79 µs at tt, slow and fast, the worst of eight starts at every channel (model bench in the clean-clone CI run at commit 347184e; 5.72, 5.68 and 5.84 µs at feaf87d) |
| power-down | CTRL mode 2 or 3 | PD and SYNC high and every enable low from that edge, registers kept | see Power for the supply currents after the edge |
| leaving power-down | CTRL mode 0 or 1 | start wait of START cycles, then the whole sequence | lock 4.89 µs after the write at k = 14 with START = 50 (logic bench, power_down case). The bias cell is back within 0.024, 0.040 and 0.015 µs at tt, slow and fast (bias bench, Block tables), well inside the start wait. |
| channel change | CHANNEL | SYNC at that edge, band search, acquisition and handoff, with no start wait | lock 4.61 µs after the write from k = 12 to k = 9 (logic bench, channel_change case) |
| restart | CTRL bit 7 | as a channel change, at the same channel | as a channel change |
| normal to FLL-only | CTRL mode 1 | SS_EN and DZ_EN fall and FLL_EN rises at that edge, in the same band and without SYNC | at the write edge |
| FLL-only to normal | CTRL mode 0 | SS_EN and DZ_EN rise, and the FLD hands off after FLD_M quiet cycles | at least FLD_M cycles (1.6 µs at reset) |

The logic bench judges the channel change and the return from power-down against the 15 µs of the specification's lock time, at the typical parameter set only. The two rows between normal and FLL-only mode are read from pll_ctrl, and no case runs them from track. Only the cold starts of the model bench are run at every corner.

### Start wait

After reset, and after power-down ends, SYNC and VT_HOLD stay high for START reference cycles (100 at reset, 1 µs) while the bias cell and the ring start and VTUNE is preset to VMID. A START of 0 or 1 gives no wait, and a write of 0 to START during the wait ends it at the edge that stores the write. On the bias_start bench the bias cell settles within 0.64 µs after VDDA reaches 95 % at tt, slow and fast, and within 0.785 µs at slow process and −40 °C, so START should stay at 100 after reset.

### Band search

The band search runs with VT_HOLD high, so VTUNE sits at VMID, and with FLL_EN and SS_EN low. It is a successive approximation over BAND[3:0] from band 8, followed by a comparison of the result with its neighbour.

- Each decision starts with one cycle of SYNC, which restarts the counter and clears the PFD at a REF edge, so LEAD gives the sign of the frequency error from the first FB edge.
- A decision lasts 66 reference cycles. The first two are left for the new band to settle, and LEAD is counted over the other 64. A majority of LEAD (REF edge first, ring slow) keeps the bit under decision, and otherwise it is cleared.
- After four decisions the last trial band is odd. The fifth decision compares it with its neighbour, the band above if the last vote said slow (band 14 if it was band 15) and the band below if it said fast. The comparison keeps the band that took longer to reach WIDE in its own decision, which is the band with the smaller frequency error. On a tie the result of the successive approximation is kept. The comparison ends at the first WIDE of the neighbour or after 66 cycles.

The search therefore reaches bands 0 and 15 as well, and it takes at most 330 cycles (3.3 µs). With BAND_OVR bit 7 set there is no search, and acquisition starts at once in the override band.

### Acquisition

Acquisition starts with one cycle of SYNC. FLL_EN and SS_EN are high, so the frequency loop and the core loop both act, and the window is εL. The FLD clears FLL_EN at the REF_D edge that samples the M-th consecutive cycle without WIDE, and the loop is then in track. Two things step the band during acquisition:

- VT_HIGH or VT_LOW, after the synchroniser, high for 32 consecutive cycles. BAND steps by one toward that rail (up for VT_HIGH).
- The acquisition timer, which counts the cycles with WIDE since the acquisition started and fires at the 300th (3 µs). Cycles without WIDE, which are the cycles the FLD counts, do not advance it, so a large FLD_M (up to 255) never turns a good acquisition into a timeout. On a timeout the step direction is taken from LEAD (up when the REF edge came first). The timer runs in normal mode only.

Each band step raises SYNC for one cycle and starts acquisition again in the new band. There is no band step while BAND_OVR bit 7 is set.

A search failure is reported only when a step would leave bands 0 to 15, that is a step down from band 0 or up from band 15. pll_ctrl then sets STATUS bit 2 and holds the FLL-only fallback at the edge band, with FLL_EN high and SS_EN and DZ_EN low, until the next restart.

Because the FLD hands off only after M quiet cycles inside ±εL, the relative frequency error left at the handoff is at most 2εL / ((M − 1) · Tref). This must lie inside the core loop's lock-in range at the lowest loop gain. With M = 160 and the 2.41 ns of WIN = 7 at slow it is 0.30 %, inside the 0.39 % lock-in range at that corner's loop gain (band 13, PW 7, extracted ring). The model's cold starts check the rule at every channel and corner: 64 starts a corner (eight divider phases at each channel) gave no loss-of-lock event and no band step during acquisition (model bench, schematic fits, `make model` at commit b4c746f).

The steps of a cold start add up as follows, in reference cycles of 10 ns.

| step | cycles |
|---|---|
| reset synchroniser | 2 |
| start wait | START, 100 at reset |
| band search | at most 330 (five decisions of 66) |
| acquisition | until the handoff, with a band step after 32 cycles at a VTUNE rail or 300 cycles with WIDE |
| handoff | M quiet cycles in a row, 200 at reset |

The lock time of each channel and corner comes from the model's cold starts, which also cover the acquisition and the core loop's settling. The budget below gives the bound of each step from the design and the worst figure of the cold starts (model bench, schematic fits, commit b4c746f).

| step | bound (µs) | model worst (µs) |
|---|---|---|
| start wait, START = 100, after the reset synchroniser | 1.0 | 1.03 |
| band search, five decisions of up to 66 cycles | 3.3 | 3.29 (fast, k = 9) |
| FLL acquisition to the first quiet cycle | 3 µs timer per band step | 0.17 |
| FLD, M = 160, restarted by a WIDE cycle | 1.6 | 2.26 (fast, k = 9, one restart) |
| core loop settling to 0.1 rad | | 0.37 |
| total, limit 15 | | 5.93 |

### Track and loss of lock

In track the core loop alone holds the ring, FLL_EN is low and the window is εU. The FLD restores FLL_EN after K consecutive cycles with WIDE.

Loss of lock is detected separately, on K cycles with WIDE within any 2K cycles since the handoff. This catches a core loop that has locked on a wrong harmonic, where the divider edges walk through the window and WIDE is seldom set in K consecutive cycles. On loss of lock, pll_ctrl restores FLL_EN at the edge that samples the K-th wide cycle, sets the sticky STATUS bit 3, adds one to LOL_COUNT and starts the acquisition timer again in the same band, without SYNC. K consecutive wide cycles are also K within 2K, so every return of FLL_EN after a handoff is counted. The history is cleared at each handoff, at each event and by a write to FLD_K.

### Frequency loop and windows

The PFD compares REF_D with FB. Its UP and DN outputs carry only the difference between the two flip-flop outputs, and with DZ_EN high they are shortened by a dead zone that acts on |T_UP − T_DN|. The dead zone that matters is the one at the pump, after level_up and fll_cp. It must be at least 0.83 ns (half a divide-by-2 period at k = 8 plus 0.2 ns left between the divider and sampler paths) and at most 0.9 of the εL window at every corner, or the frequency loop stops pumping while the FLD still sees WIDE. The pfd_chain bench holds both bounds as project rows (see pfd and level_up below). fll_cp pumps about 0.5 mA while EN (FLL_EN) is high, and it is off and at high impedance while EN is low.

The window comparator reports WIDE when |T_UP − T_DN| exceeds the window set by WIN, and LEAD when the reference edge came first. Both are registered once per reference cycle. WIN follows WIN_L while FLL_EN is high and WIN_U while it is low. The windows for each code are in the Block tables (window_comp). Both come from the same pair of edges around one REF_D rising edge. They change only while REF_D is low and are sampled at the next REF_D rising edge, at least 4.6 ns after they change at every corner (window_timing bench, row lead_setup: 4.75, 4.68 and 4.82 ns at tt, slow and fast, schematic).

## Power

Each mode's power was measured on the loop bench's transistor deck, which holds every block on transistors, the extracted ring_core and 40 fF on each of the sixteen phase pins, at k = 15. The runs were made one ngspice process at a time by `make power-modes` (benches/power_modes.py) at commit 0166420, and power-down at slow and fast again by `python3 benches/power_modes.py --modes power_down --corners slow fast --power-down-ns 122.5` at commit 8e47028 (see below). doc/sweeps/power_modes.csv holds every figure with its command and commit. Each run starts from the deck's operating point in the locked bus state with VTUNE preset for 3.0 GHz in the band of the model's parameter set (band 11, 14 and 8 at tt, slow and fast), steps the bus to the mode's levels at 1 ns and runs a 100 MHz reference from 2 ns. The ring is started by the deck's kick in every mode. The figures are the mean supply currents over the last whole reference period of the run. The preset switch holds VTUNE throughout, and its current is not counted.

pll_ctrl's standard cells are not in the deck, so the logic's own power is not in these figures. Its leakage is estimated in the table from the kit's Liberty files, and its switching power comes with the flow's figures under Control logic implementation.

| mode | figure | tt | slow | fast |
|---|---|---|---|---|
| normal | power in lock, loop bench transistor run, clean-clone CI run at commit feaf87d (mW) | 40.2 | 47.3 | 39.8 |
| normal | power (mW) | 40.25 | 47.33 | 39.83 |
| normal | VDDA / VDDD current (mA) | 15.88 / 0.450 | 19.72 / 0.424 | 14.96 / 0.453 |
| normal | ring over the period read (GHz) | 2.999 | 3.001 | 3.000 |
| normal | PH0 high / low level (V) | 2.485 / 2.131 | 2.367 / 1.968 | 2.609 / 2.267 |
| FLL-only | power (mW) | 41.42 | 47.34 | 39.95 |
| FLL-only | VDDA / VDDD current (mA) | 16.35 / 0.451 | 19.72 / 0.445 | 15.00 / 0.454 |
| FLL-only | mean pump current into VTUNE, pump_up_ma (mA) | 0.485 | 0.055 | 0.059 |
| FLL-only | power without the pump, estimate (mW) | 40.21 | 47.21 | 39.79 |
| power-down, 122.5 ns run at b8e5d99 | period read (ns from the start, PD rises at 1 ns) | 112.0 to 122.0 | 112.0 to 122.0 | 112.0 to 122.0 |
| power-down, 122.5 ns run at b8e5d99 | VDDA current, last / previous period (mA) | 4.48 / 4.55 | 4.04 / 4.18 | 5.48 / 5.53 |
| power-down, 122.5 ns run at b8e5d99 | VDDD current, last / previous period (µA) | −9.6 / −8.7 | 3.9 / 5.0 | −29.0 / −28.0 |
| power-down, 122.5 ns run at b8e5d99 | power over the last period (mW) | 11.20 | 9.59 | 14.34 |
| power-down, 122.5 ns run at b8e5d99 | settled within 5 % over the last two periods | no | no | yes, still falling 1 % a period |
| power-down, bias, vco_tune and ring_core alone | VDDA current 5 µs after PD, one-point deck at b8e5d99 (µA) | 3.2 | 8.3 | 8.3 |
| power-down | pll_ctrl leakage, estimate from the Liberty files (µW) | 0.24 | 1.05 | 0.53 |

- Normal mode runs with SS_EN high, FLL_EN low and DZ_EN high, as in track. At tt it gives 40.25 mW, against the 40.2 mW that the loop bench's transistor run measured over its ten live cycles in lock (README, Results), so a free-running ring at the preset VTUNE draws what the locked loop draws.
- In FLL-only mode the FB edge is not aligned with the reference in so short a run, so fll_cp pumps into the preset switch for part of each cycle, most of it at tt (pump_up_ma in the table). In lock the PFD's outputs, which carry only the difference of its flip-flops, stay nearly idle. The row "without the pump" subtracts VDDA times the mean pump current, which is an estimate of FLL-only power in lock.
- A channel change runs the band search (FLL_EN and SS_EN low, VTUNE held at VMID) and then acquisition (FLL_EN and SS_EN high) for about 5 µs. Its bus states lie between the two modes above, so its power lies between the normal figure and the normal figure plus VDDA times the pump current of about 0.55 mA (1.4 mW at tt). It was not run as a mode of its own.
- Power-down holds PD and SYNC high and every enable low from 1 ns, with the reference still running for the register bus. The bias cell turns off, and the ring and the dividers stop within about 50 ns at tt and 80 ns at slow, so the runs last 122.5 ns (`python3 benches/power_modes.py --modes power_down --corners tt slow fast --power-down-ns 122.5` at commit b8e5d99). The bias cell's mirrors take 0.5 to 1 µs to turn off, so these runs end with the currents still falling, and they give the current on the way down, not the settled one. ring_core's Vbe/R replica is enabled by the tuning currents since b8e5d99, so it turns off with vco_tune and needs no PD pin. A deck of bias, vco_tune and ring_core alone, stepped into power-down from its normal operating point, draws 3.2, 8.3 and 8.3 µA from VDDA 5 µs after PD at tt, fast and slow (see the note on ring_core's replica in power-down). A settled figure of the whole deck was not obtained: its operating point with every bias off does not converge, and a long run with a coarse step loses its time step before PD rises (note on the power-down operating point). In these runs SS_EN rose at 30 ns as in the deck's locked state, where pll_ctrl holds it low in power-down, which does not matter once the bias cell is off. VDDD takes current back in power-down, 9.6 µA at tt and 29 µA at fast, from level_up's B reference, which stays on and returns about 4.5 µA a cell at fast through VDDD (14 cells, note on the VDDD reverse current). The tt and fast figures were read from the waveform, and the power is VDDA times its current less VDDD times the current that VDDD takes back.

## Integration

The integrator supplies the reference, both supplies and their decoupling, the lane loads, and the wiring between pll_top and pll_ctrl (the nets in Pins). Every figure of this datasheet holds for the conditions below, which are those of the benches. Conditions outside them were not simulated.

### Reference

| item | as simulated | note |
|---|---|---|
| frequency | 100 MHz | The channels are 2·k·100 MHz. |
| levels | 0 V to VDDD | REF drives one lv inverter of ref_buffer (about 8 fF). |
| source | 50 Ω, edges of 100 ps from 0 to 100 % | every bench that drives REF |
| duty cycle | 50 % at the middle of the edges (4.9 ns flat top, 100 ps edges) | REF_A stays high 5.15, 5.22 and 5.09 ns at tt, slow and fast (ref_buffer bench). The longest pulser code ends 2.24, 1.71 and 2.59 ns before REF_A falls (pulser bench), so at PW 15 the high time could shrink by no more than that before a pulse is cut. The sampler tracks while REF_A is low, and no bench varied the low time. |
| phase noise | −115.9, −131.9 and −148.9 dBc/Hz at 10 kHz, 100 kHz and 1 MHz, flat beyond | the reference the jitter estimate assumes (see Jitter and phase noise). It adds 0.53 ps rms of the 3.45 ps estimate at slow. |

The sampling instant follows the REF edge through ref_buffer, so any jitter of the reference edge reaches the ring inside the loop bandwidth. A slower edge than the benches' lets the inverter's own noise move the crossing more, and that was not estimated.

### Supplies and decoupling

pll_top holds no supply decoupling of its own. Both supplies must stay inside their ±5 % with ripple included, because every figure here was simulated at the ends of that range and not beyond. In power-down at fast the VDDD pin took back about 29 µA from the VDDA side (see Power), so the VDDD supply must be able to sink that or carry other loads. Supply ripple rejection was not simulated. The bias cell's output current moves by 2.06 % over VDDA from 2.375 to 2.625 V at tt (bias bench), and every analog current follows it.

The table gives the mean current of each supply in normal mode and the charge that it swings about that mean within one reference period. A decoupling capacitance of that charge over the allowed ripple keeps the supply pin at its mean current. The rows for 1 % of the nominal supply (25 mV on VDDA, 12 mV on VDDD) give that quotient from the normal-mode power runs (Power). The capacitance must sit close to the pins, because it supplies the swing within each reference period.

| supply | figure | tt | slow | fast |
|---|---|---|---|---|
| VDDA | mean current, normal mode (mA) | 15.883 | 19.724 | 14.956 |
| VDDA | charge swing in one reference period (pC) | 0.84 | 0.74 | 0.98 |
| VDDA | decoupling for 1 % of the nominal supply (pF) | 33 | 30 | 39 |
| VDDD | mean current, normal mode (mA) | 0.450 | 0.424 | 0.453 |
| VDDD | charge swing in one reference period (pC) | 0.64 | 0.23 | 0.84 |
| VDDD | decoupling for 1 % of the nominal supply (pF) | 53 | 19 | 70 |

### Lane loads

Each of the sixteen phase pins (PH0_P to PH7_N) is specified for a lane load of 40 fF to VSS, and every bench that holds ring_core puts exactly that on each pin (ring, ring_drift, spacing, spacing_band, loop and the power runs). The wire from ring_core's Metal3 phase tracks to the lane is part of those 40 fF. The phase spacing, swing and power figures hold for equal loads of that size only. The strap between PHk+4_P and PHk_N means that a lane which uses PHk_N and another which uses PHk+4_P load the same node pair.

### Connecting pll_top and pll_ctrl

pll_ctrl is clocked by REF_D and must see the nets of Pins with no more delay than leaves WIDE and LEAD their setup time (at least 4.68 ns before the next REF_D rising edge at every corner, window_timing bench). The ref_buffer bench loads REF_D with 20 fF, so the clock tree of pll_ctrl must be driven from its own buffer. The loop bench drives each control net through 2 kΩ and loads each input of pll_ctrl with 3 fF.

## Control logic implementation

pll_ctrl is synthesised, placed and routed by the kit's stock OpenROAD flow (`make flow`, or the flow bench of signoff/pll.toml), timed at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners with a 5 % derate. flow/pll_ctrl.sdc clocks it with REF_D at 100 MHz and sets the port budgets, and doc/flow.md gives the settings and the constraints with their reasons. The figures come from the routed layout with the flow's own extraction, in the flow bench of the clean-clone CI run at commit 43d278b, with the routing settings of commit eb2bd43 (one free site beside each cell, Metal2 and Metal3 derated for global routing, detailed routing on the global router's access points), which cut the flow's CPU time from about 10 to about 4.5 minutes.

| figure | slow | fast |
|---|---|---|
| setup slack (ns) | 0.587 | 1.850 |
| hold slack (ns) | 0.314 | 0.099 |
| detailed routing violations | 0 | |
| power at 100 MHz, OpenSTA's default switching activity, an estimate (mW) | 2.46 | 3.79 |

The block holds 1,583 standard cells (fill cells left out) with 26,211 µm² of cell area, on a die of 241.4 by 241.4 µm. The worst setup path runs from addr[0] through the read multiplexer to rdata[0] at slow, and the worst path from `wide` keeps 0.96 ns there (a report_checks on the final database at eb2bd43). The SDC gives WIDE and LEAD an input delay of 6 ns, which the lead_setup and wide_setup rows (at least 4 ns from a change to the next REF edge) hold on the window_timing bench. The flow's own LVS fails as installed and was not run, and no DRC deck was run on the flow's GDS.

## Oscillator

The ring has four interpolating CML stages. Each stage holds an amplifier pair and a latch pair on a shared load, and the frequency rises as current moves from the latch tail to the amplifier tail. vco_tune sets both tails through ITUNE_A and ITUNE_L, which ring_core mirrors five times into every stage.

vco_tune places the bands and sets the tuning gain:

- The band DAC has one NMOS sink for each band (31.3 µA for band 0 up to 225.3 µA for band 15), each sized on its own, and a one-hot tree of switches driven by BAND[3:0] connects exactly one of them. The band current grows faster than geometrically from band to band, which no DAC with a fixed weight for each bit could follow, and so the bands are evenly spaced in log frequency.
- A binary latch DAC takes current from a latch reference set by an rppd to rhigh ratio. The latch current therefore rises faster than PTAT, and the low bands, which run with a high latch share, keep their frequency when cold. Part of the carry to band 8 and part of the BAND0 bit mirror IB like the band sinks (since commit faf2669), so the uneven part of the DAC keeps its ratio to the sinks where fast passives and 125 °C move the latch reference apart from them (note on uneven band steps at 125 °C).
- A degenerated NMOS pair compares VTUNE with VMID and drives a translinear cell of four npn13G2. The cell's tail is 0.285 of the band current, and it divides that tail in the ratio of the pair's drain currents, so the share steered by VTUNE is a fixed fraction of each band's operating point with no thermal voltage in it. Kvco/f is then about equal in every band. The degeneration is rhigh, whose resistance falls when hot, so the steered share rises with temperature.
- The pair is fully steered beyond about 0.55 V either side of VMID, so the tuning current is clamped and the frequency is monotonic for any VTUNE from 0 V to VDDA.
- VT_HOLD closes a transmission gate of about 0.7 kΩ from VMID to VTUNE.

ring_core holds the phase swing by I·R. Each phase buffer runs 0.58 mA into 600 Ω rppd loads, from a tail that mirrors the 20 µA PTAT input plus 18.5 µA of Vbe/R made by a replica in the same rppd. The stage loads are 256 Ω rppd in parallel with 1.85 kΩ rhigh (225 Ω, 12 % of the conductance in rhigh), which falls when hot and holds each band's frequency over temperature. The divide-by-2 tap has 715 Ω loads, so that its swing stays under 0.45 V at slow. Three dummy taps, each with 30 fF in place of the div2 input, give every stage the same load.

The figures below come from the ring bench and the ring_drift bench on the extracted ring in the clean-clone CI run at commit 43d278b, with vco_tune's IB latch bits and ring_core's replica enable, and those of the CI run at commit 068d269 in brackets. The ring bench runs every band at VTUNE = 0.9 V, VMID ± 0.1 V and 1.7 V, and sweeps bands 0, 8 and 15 from 0 to 2.5 V. Each setting is a run of its own from the operating point, because the ring's frequency follows a VTUNE step with a mean delay of about 6 ns, and a ramp slow enough to read the static curve would cost far more (see the note on the VTUNE ramp). The ring_drift bench runs bands 0, 8 and 15 at VMID ± 0.1 V at −40, 27 and 125 °C, and takes each band's frequency at VMID as the geometric mean of its two runs.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| range, band 0 at 0.9 V to band 15 at 1.7 V (GHz) | 1.217 to 4.281 (1.217 to 4.281) | 1.028 to 3.427 (1.021 to 3.427) | 1.389 to 5.377 (1.387 to 5.377) | 1.6 to 3.0 with 10 % margin (at most 1.44, at least 3.3) |
| smallest overlap of neighbouring bands (%) | 52.2 (52.2) | 42.9 (40.8) | 56.5 (56.7) | at least 20 |
| largest band step from the mean step in log frequency (%) | 18.4 (18.3) | 25.0 (28.7) | 19.5 (19.4) | at most 30 |
| Kvco/f at VMID, largest over smallest of the 16 bands | 1.172 (1.171) | 1.176 (1.181) | 1.145 (1.146) | at most 1.5 |
| PH swing, single-ended (V) | 0.342 to 0.389 (0.342 to 0.389) | 0.367 to 0.426 (0.368 to 0.426) | 0.326 to 0.368 (0.326 to 0.368) | 0.3 to 0.45 |
| divide-by-2 tap swing, single-ended (V) | 0.340 to 0.398 (0.340 to 0.398) | 0.347 to 0.426 (0.349 to 0.426) | 0.341 to 0.382 (0.341 to 0.382) | 0.3 to 0.45 |
| Kvco/f drift at −40 or 125 °C against 27 °C (%) | 10.05 (9.9) | 10.40 (10.3) | 9.79 (10.8) | at most 15 |
| band frequency drift at VMID, −40 or 125 °C against 27 °C (%) | 3.61 (3.1) | 4.22 (3.8) | 3.15 (3.7) | at most 7 |

The extracted ring's band steps bow, about 10 % wider than the mean in the lower bands and about 25 % narrower at the top (see the note on the extracted ring's band range). The IB latch bits took band_step_spread at slow from 28.7 to 25.0 %, because the carry to band 8 now keeps its ratio to the band sinks. The drift figures in brackets come from the earlier ring_drift bench, whose 27 °C reference of bands 8 and 15 ran with a coarser step and read about 0.4 % low (see the note on the drift bench's time step). The swing ranges cover every band at the four VTUNE points. The tuning curves of every band at tt are in doc/tuning_curves.png (ring bench at tt with the band law, before the IB latch bits, which leave the latch current at tt within 0.01 µA of before in every band).

Band edges and Kvco/f at tt on the extracted ring, from `signoff sim signoff/pll.toml ring --corner tt` at commit 4096501, whose circuits and benches are those of the CI run. The mean band step at VMID is 7.38 %, Kvco/f at VMID averages 22.70 %/V over the bands, and the smallest step of the rail-to-rail sweeps is +39.1 MHz.

| band | 0.9 V (GHz) | 1.7 V (GHz) | Kvco/f at VMID (%/V) |
|---|---|---|---|
| 0 | 1.217 | 1.459 | 23.7 |
| 1 | 1.320 | 1.582 | 23.5 |
| 2 | 1.418 | 1.704 | 23.8 |
| 3 | 1.536 | 1.846 | 23.8 |
| 4 | 1.645 | 1.982 | 24.0 |
| 5 | 1.781 | 2.144 | 24.0 |
| 6 | 1.911 | 2.301 | 23.9 |
| 7 | 2.068 | 2.483 | 23.8 |
| 8 | 2.252 | 2.695 | 23.2 |
| 9 | 2.435 | 2.904 | 22.6 |
| 10 | 2.608 | 3.096 | 22.0 |
| 11 | 2.803 | 3.322 | 21.5 |
| 12 | 2.985 | 3.521 | 20.5 |
| 13 | 3.189 | 3.774 | 20.8 |
| 14 | 3.385 | 4.006 | 20.7 |
| 15 | 3.592 | 4.280 | 21.5 |

Bands that hold each channel inside the VTUNE window at tt, from the same run:

| k | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| bands | 2, 3 | 3, 4, 5 | 5, 6 | 6, 7 | 7, 8 | 8, 9 | 9, 10 | 10, 11, 12 |

Every channel has two or three bands at tt, and the channels use bands 2 to 12. The band that the search settles on at each corner is given in Core loop (model bench).

Phase spacing is measured on the extracted ring at the slow corner and 3.0 GHz, with the kit's mismatch drawn in seeded samples, on two benches. The spacing bench (benches/spacing.spice, in CI through signoff/ring.toml and signoff/pll.toml) draws 10 samples in the band that its search keeps, starting at band 14, and times the eight crossings in the period that follows the first PH0 rise after 1.5 ns. Its worst sample gave 2.84° from 45° in the clean-clone CI run at commit 347184e, within the 3° of the specification (Phase spacing). At slow both band 13 and band 14 hold 3.0 GHz inside the VTUNE window, and the band search may settle in either. The spacing_band bench (benches/spacing_band.spice, signoff/spacing.toml, `make spacing-bands`, outside CI) holds each band, tunes VTUNE until the ring runs within 0.2 % of 3.0 GHz, drives div2 from the tap as in pll_clock and draws 30 samples in each band. In its run at commit c0d7835 (doc/sweeps/spacing_bands.csv) the worst error was 3.755° in band 13 (sample 17, PH6 to PH7) and 3.082° in band 14 (sample 29, PH3 to PH4), and 4 of the 60 samples exceeded 3°, so the phase spacing fails the specification at slow. The mean of the samples' worst errors was 2.12° in band 13 and 1.77° in band 14. The error is the duty-cycle error of the node pairs: PHk+4 is PHk inverted through the strap, and the HBT offsets of the stages and the buffers shift the crossings of a node pair against the 6.6 to 6.9 mV/ps slope of the stage outputs (scratch decks on the extraction, outside the benches). Every switching pair is built from four separate HBT instances, and every stage sees the same load. Each phase output is tied to its complement by a short rsil strap (PH0_N to PH4_P and so on), so two buffers drive every node pair and their offsets average. Before the straps the HBT area spread of the phase buffers gave 3.31° on the 10-sample bench.

### Drawn ring

ring_core is drawn by layout/ring_core.tcl, a Magic script that `make layout` runs. It measures 275 × 185 µm (51,323 µm² in the sign-off's LVS figure since the replica's enable of commit b8e5d99, 50,828 before). The HBTs are the kit's npn13G2 cells, read into Magic after `gds readonly true`, and the MOS, resistors and cap_cmim come from the kit's generators. A KLayout step adds the EXTBlock and nSD markers that Magic leaves out of the resistors.

- Rows from top to bottom: the four stages, the ring channel, buffers 0 to 3, buffers 4 to 7, the four taps and the bias.
- The slices stand in the order 0, 3, 1, 2. Every ring node then reaches the next stage within two slices, each node track spans exactly two slices (a node whose stages are neighbours carries a stub), and every drop is alike, so each phase sees the same wire.
- Every switching pair has its four instances a side in ABBAABBA order, and the amplifier and latch rows of a stage share one band of guard rings around the collector channel.
- The divide-by-2 tap and the three dummy taps are one cell. The dummies carry 30 fF cap_cmim on each output in place of the div2 input.

The sign-off extracts capacitance only. The extraction carries 66.6 to 70.4 fF of wire on each ring node, against the 20 fF that the schematic had estimated, and 10.0 to 12.3 fF on each phase output (every capacitor on the node summed, in the extraction of the clean-clone CI run at commit 5bc6f2c). That load cost the top bands about a quarter of their frequency, so the stage loads went from 345 Ω to 225 Ω and the tails rose by about the same factor (vco_tune mirrors 1:1.37 and 1:1.45, see the note on the extracted ring's band range). The schematic now carries no wire estimate of its own, and every bench of signoff/pll.toml and signoff/ring.toml simulates the extraction.

The benches read the project's extraction (build/layout/ring_core.spice), which is Magic's flat netlist with each group of parallel MOS fingers written as one instance with m. It gives the same ring period to 1 part in 10^5 and takes about 40 % less time a point. The HBTs stay separate, because the kit draws an HBT's area mismatch once an instance whatever its m, and a merged pair would show twice the spread in the spacing bench.

Pins, all labelled in the top cell, from the lower left corner of the cell (µm). The places and the cell's bounding box (275.0 × 184.8 µm) were read from the GDS that `make layout` builds at commit b11ae21.

| pin | metal | x | y |
|---|---|---|---|
| ITUNE_A, ITUNE_L, VDDA, VSS | Metal4 | 3.0, 2.0, 5.0, 7.0 | 172.6, 142.6, 172.6, 172.6 |
| IB | Metal4 | 1.0 | 65.1 |
| PH0, PH3, PH1, PH2 (P / N) | Metal3 | 19.0, 85.0, 151.0, 217.0 | 107.5 / 109.0 |
| PH4, PH7, PH5, PH6 (P / N) | Metal3 | 19.0, 85.0, 151.0, 217.0 | 69.5 / 71.0 |
| DIV_P / DIV_N | Metal3 | 19.0 | 44.0 / 45.5 |

The lanes connect on the Metal3 phase tracks, and the supplies enter at the left edge.

### Drawn div2 and sspd

div2 and sspd are drawn in the same way, by layout/div2.tcl and layout/sspd.tcl with the drawing procedures they share with ring_core in layout/draw.tcl, and `make layout` builds and extracts both. Each has its own configuration, which judges DRC, LVS and the extraction and one row on the extracted cell. Their wire estimates in the schematics carry lvs_ignore, so LVS compares the layout with a netlist written without them, and the simulation netlists are unchanged. signoff/pll.toml still simulates both schematics (see Known limitations).

| figure | tt | slow | fast |
|---|---|---|---|
| div2 cell (µm) | 63.4 × 31.3, 1,982 µm² | | |
| div2_f_max: highest input that the extracted div2 divides by exactly 2, loaded by sspd and prescaler (GHz, at least 5.92) | 23 | 18 | 26 |
| div2 output swing at 3 GHz in (V) | 0.370 | 0.451 | 0.317 |
| div2 VDDA current (mA) | 2.12 | 2.45 | 1.93 |
| sspd cell (µm) | 19.2 × 17.3, 332 µm² | | |
| sspd_slope_ratio: sampled slope of the extracted sspd over the schematic's (0.64 to 1.46) | 1.167 | 1.101 | 1.142 |
| sspd offset at the zero, balanced inputs (mV / °) | 0.670 / 0.059 | 0.616 / 0.064 | 0.711 / 0.056 |

The div2 figures come from `signoff run signoff/div2.toml -j 1` at commit e4c2a03 and the sspd figures from `signoff run signoff/sspd.toml -j 1` at commit c710ac1, both SIGNOFF PASS, and both configurations were run again with the same verdict after their merge at commit 7828dd0. div2_f_max holds the ring's highest top, 5.377 GHz at fast, plus 10 % at every corner (scout-phase architecture, Frequency plan). sspd_slope_ratio takes its limits from the loop-gain budget of 0.57 to 1.70 of nominal (scout-phase architecture, Core loop) and the schematic sampler's spread of 0.893 to 1.162, since the slope enters the loop gain once. The slow div2 swing of 0.451 V lies 1 mV above the 0.45 V CML level, which no row judges. Layout notes: doc/div2_layout.md and doc/sspd_layout.md.

## Core loop

The sampler (sspd) tracks the divide-by-2 output while REF_A is low and holds from the REF_A rising edge on 10 fF cap_cmim holds, with half-size dummy switches. The pulser starts PULSE a few hundred picoseconds after the sampling edge and ends it after τpul, which the PW code sets. During PULSE, gm_cp drives a current proportional to the held difference onto VTUNE, and between pulses its output is parked on a dump node that a follower holds at V(VTUNE). The phase of the loop is that of the divide-by-2 output.

The loop filter is R1 in series with C1, with C2 in parallel, from VTUNE to VSS. It was sized by equation (7) of the phase-domain analysis of a sub-sampling PLL with an FLD-qualified handoff (IDEC Journal of Integrated Circuits and Systems, October 2026, Section III) for a crossover of 5 MHz and ζ = 0.9 at the geometric middle of the loop-gain spread that the model found over the corners and channels, with C2 = C1/16. The schematic holds R1 = 2.06 kΩ (one rppd of 2 µm by 15.70 µm), C1 = 50.8 pF (31 units of 33 µm by 33 µm cap_cmim) and C2 = 3.3 pF (2 units of the same), with wire estimates of 10 fF on the node between R1 and C1 and 30 fF on VTUNE. C1 was chosen so that the PW table sits near the geometric middle of the pulser's range (codes 3 to 5, about 1.16 ns), which leaves about a factor of 2 to trim a band either way. C1 is made of the same unit as C2, so fp/fz holds at every corner.

The loop_filter bench reads the filter's impedance from 1 kHz to 10 GHz: C1 + C2 at the low end, C2 at the high end and R1 from the real part of the admittance at 300 MHz. At tt it reads R1 = 2.06 kΩ, C1 = 50.8 pF and C2 = 3.31 pF, which puts the zero at 1.52 MHz and the pole at 24.9 MHz. R1 moves to 2.30 and 1.84 kΩ and C1 to 55.9 and 45.7 pF at slow and fast (Block tables, loop_filter).

The loop gain βcp·Kvco sets the bandwidth. Kvco/f is held within 1.19:1 over the sixteen bands on the extracted ring and within 12 % over temperature by vco_tune (see Oscillator), so the band that holds a channel at a given corner no longer moves the loop gain much. The sampler's gain per radian falls as 1/k at a fixed slope of the divide-by-2 edge, and Kvco rises as f, so the two cancel across the channels. The PW table trims what is left, one code for each band, and the pulser spans about 4:1 over the codes. Its reset values come from the typical fit (see Registers). With them the loop gain spans 0.893 to 1.162 of its nominal 3.10·10⁴ A/(V·s) over every channel and corner on the extracted ring, a spread of 1.30:1.

gm_cp's charge per held volt is measured with the hold nodes stepped through the real sampler at each sampling edge, because the output is still settling during the pulse and a static hold input reads about 20 % high. At PW = 8 this gives 240, 254 and 230 fC/V at tt, slow and fast (Block tables, gm_cp). At tt the charge per held volt rises 6.1 times from PW = 0 to 15 while τpul rises 4.6 times, because the output is still settling in the first part of each pulse and the short codes lose the largest share. The model bench fits the sampler slope behind the real div2 and βcp at each corner (schematic, commits 6b53ba3, 831b0e8 and 78e6c1c):

| figure | tt | slow | fast |
|---|---|---|---|
| Kvco/f at VMID, bands 0 to 14, extracted ring (%/V) | 18.5 to 25.0 | 15.7 to 21.1 | 23.9 to 30.6 |
| τpul at PW 3 / 4 / 5 (ns) | 0.958 / 1.097 / 1.235 | 1.192 / 1.346 / 1.499 | 0.923 / 1.042 / 1.161 |
| βcp at k = 15, PW 3 / 4 / 5 (µA/rad) | 6.06 / 6.94 / 7.81 | 7.39 / 8.33 / 9.28 | 5.41 / 6.10 / 6.80 |
| S-curve slope at a divide-by-2 of 0.8 / 1.5 GHz (V/rad) | 0.97 / 0.429 | 0.851 / 0.475 | 0.823 / 0.377 |
| dead zone at the pump (ns) | 1.30 | 1.625 | 0.96 |
| WIN 7 window, REF / FB first (ns) | 1.925 / 1.625 | 2.41 / 2.03 | 1.54 / 1.30 |
| WIN 11 window, REF / FB first (ns) | 2.60 / 2.20 | 3.25 / 3.00 | 2.08 / 1.76 |

The model bench then gives, for every channel (extracted ring_core, model bench of the clean-clone CI run at commit feaf87d, with the ring fit scaled onto its settled run):

| k | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| band, tt / slow / fast | 2 / 5 / 0 | 4 / 7 / 2 | 5 / 8 / 3 | 7 / 9 / 4 | 8 / 11 / 6 | 9 / 12 / 7 | 10 / 13 / 7 | 11 / 14 / 8 |
| bandwidth, tt (MHz) | 5.16 | 5.12 | 4.94 | 5.51 | 5.54 | 5.29 | 5.42 | 5.09 |
| bandwidth, slow (MHz) | 4.69 | 5.24 | 5.38 | 5.13 | 5.46 | 5.49 | 5.66 | 5.61 |
| bandwidth, fast (MHz) | 5.00 | 5.17 | 5.11 | 4.68 | 5.30 | 5.21 | 4.81 | 4.90 |
| phase margin, tt (°) | 59.2 | 59.2 | 59.1 | 59.1 | 59.1 | 59.1 | 59.1 | 59.0 |
| phase margin, slow (°) | 59.7 | 59.3 | 59.2 | 59.4 | 59.1 | 59.0 | 58.7 | 58.7 |
| phase margin, fast (°) | 57.3 | 57.6 | 57.5 | 56.8 | 57.6 | 57.6 | 57.0 | 57.2 |
| lock time, tt (µs) | 5.58 | 5.71 | 5.33 | 5.62 | 5.42 | 5.33 | 5.47 | 5.33 |
| lock time, slow (µs) | 5.39 | 5.33 | 5.63 | 5.34 | 5.66 | 5.53 | 5.34 | 5.67 |
| lock time, fast (µs) | 5.83 | 5.63 | 5.59 | 5.75 | 5.72 | 5.66 | 5.62 | 5.37 |

The plot below is drawn by `doc/plots.py dynamics` from the logs of the same three runs.

![bandwidth and phase margin against channel](loop_dynamics.png)

### Reference spur

The reference spur is the largest sideband of the ring at 100 MHz and its next two harmonics. It is fitted by least squares to the ring's edge times in lock as a phase modulation at each harmonic (`model.measure.spur_dbc`). The figure of the specification's spur row comes from the loop bench's transistor run, which has every block on transistors and the extracted ring, over its ten live cycles. The settling run, whose ring and dividers are behavioural, gives it over its last 20 cycles for comparison. Both are from the clean-clone CI run at commit feaf87d.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| spur_dbc, transistor run (dBc) | −65.8 | −70.4 | −69.7 | at most −32 (stretch −35) |
| settling_spur_dbc, settling run (dBc) | −78.2 | −78.4 | −72.1 | |

## Jitter and phase noise

The jitter at 3.0 GHz is a model estimate, made by the model bench at the slow corner from the extracted ring's impulse sensitivity function (ISF) and from .noise of the ring's devices and of the loop's blocks. ngspice has no periodic noise analysis and its devices are silent in transient, so no simulated waveform carries random jitter, and the figure is not a measurement.

At k = 15 (band 14, PW 7) the estimate is 3.45 ps rms from 10 kHz to 50 MHz, within the specification's 8 ps and its 5 ps stretch (3.44 ps in the clean-clone CI run at commit 347184e, an estimate as well, whose breakdown by source was not tabulated here). It comes from the model bench at slow in the clean-clone CI run at commit feaf87d, with ring_core from its project extraction, and the jitter part took 191 s of ngspice CPU. The ring fit now puts 3.0 GHz at slow in band 14, where the transistor deck runs, and no longer in band 13 (failure note on the ring fit off the loop deck). The same estimate in band 13, where the earlier fit put 3.0 GHz, was 4.65 ps (CI run at commit 068d269). In band 14 the ring runs at a lower VTUNE (1.27 V) with a Kvco of 473 MHz/V, and the tuning path's share fell from about 83 to 79 % of the jitter power.

| source | enters as | jitter (ps rms) | share of the jitter power (%) |
|---|---|---|---|
| vco_tune (tuning) | frequency noise through the tail currents | 2.62 | 57.8 |
| bias (tuning) | frequency noise through the tail currents | 1.41 | 16.7 |
| ring amplifier pairs | current into the ring's nodes, through the ISF | 0.99 | 8.2 |
| ring loads | current into the ring's nodes, through the ISF | 0.83 | 5.8 |
| ring tail mirrors (tuning) | frequency noise through the tail currents | 0.74 | 4.6 |
| ring tails | current into the ring's nodes, through the ISF | 0.58 | 2.8 |
| reference | phase at the sampler, through the closed loop | 0.53 | 2.3 |
| ring latch pairs | current into the ring's nodes, through the ISF | 0.36 | 1.1 |
| next stage and buffers | current into the ring's nodes, through the ISF | 0.17 | 0.3 |
| ring stage tails (tuning) | frequency noise through the tail currents | 0.17 | 0.2 |
| R1 | voltage at VTUNE, through the loop's complement | 0.10 | 0.1 |
| sampler kT/C | phase at the sampler, through the closed loop | 0.09 | 0.1 |
| gm_cp | charge on VTUNE, through the closed loop | 0.07 | 0.0 |
| other (tuning) | frequency noise through the tail currents (the bench's BAND resistors and the ring's other devices) | 0.01 | 0.0 |

![phase noise at 3.0 GHz by source, slow corner](phase_noise.png)

The tuning path dominates. vco_tune and the bias cell set the tail currents of every stage at once, so their noise moves the frequency directly, with the ring's measured sensitivity to its tail currents. Above the loop bandwidth nothing suppresses it, and below it the loop does, which leaves the reference in front below about 100 kHz. The ring's own devices come next, and the sampler, gm_cp and R1 are far below.

### How the estimate is built

- ISF. One transient of the bias cell, vco_tune and the extracted ring, loaded as in the ring bench, at the band of k = 15. A 3 ns free run at the fitted VTUNE first moves VTUNE by the fitted Kvco onto 3.0 GHz. Twenty kicks of 1 fC (50 µA for 20 ps) across stage 0, 1.618 periods apart, land at phases spread by the golden ratio. Each kick's time advance is the step it leaves in the edges of all four stages, fitted together with a fifth-degree drift of the free run, and edges within 0.25 ns after a kick are left out. A Fourier series of five harmonics is fitted over the cycle. At slow in band 14 (CI run at commit feaf87d) the advance has an rms of 0.625 ps per fC and a mean of +0.004 ps per fC, nil as a differential ring's should be, with an edge residual of 9.2 fs. Normalised by q_max, the node's extracted wiring capacitance times half its swing (11.8 fC), the ISF Γ of Hajimiri and Lee has an rms of 0.14.
- Ring devices. Stage 0, its load stage 1 and the two phase buffers on its nodes are held at the extracted ring's node and gate voltages at 16 points of the cycle, and .noise at the oscillation frequency gives each device's noise current into stage 0 along the kick's direction. The phase noise of each group is 4·ω0²·⟨h²·S⟩/(2πf)², with h the advance per charge and S the noise density at the held points, which is the linear time-variant theory of "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee) with the held points in place of its noise-modulating function.
- Tuning path. A .noise deck at the ring's own operating point weights the noise at ITUNE_A and ITUNE_L by each node's conductance and by the ring fit's sensitivity to each tail current, which gives frequency noise, flicker included. Each stage's own tail devices mirror the diodes five times and move a quarter of the ring, so the four of them add a twentieth of the diodes' part.
- Loop. The sampler's kT/C on its hold capacitance (16.6 fF a side at slow, cap_cmim and its 5 fF wire estimate) is divided by the fitted sampler slope. gm_cp's output noise comes from .noise with PULSE high and the held pair balanced, its white part times the pulse duty and its slow part times the square of the duty. R1's 4kTR1 reaches VTUNE through C2 against R1 and C1. The sampler, gm_cp and the reference pass through the closed loop, and the ring and R1 through its complement, both from the model's sampled loop of the fitted slow parameter set.
- Reference. The 100 MHz reference is taken at the phase-noise mask for a 156.25 MHz reference clock in the Versal HBM Series Data Sheet: DC and AC Switching Characteristics (table "GTM Transceiver Reference Clock Oscillator Selection Phase Noise Mask": −112, −128 and −145 dBc/Hz at 10 kHz, 100 kHz and 1 MHz), scaled to 100 MHz and held flat beyond 1 MHz. A crystal oscillator that meets that mask adds no more than this row.

Two checks were run on the run folder of the model bench at slow on commit 0eb4d49, outside the bench. Kicks of 2 fC gave the same advance per charge within 0.018 ps per fC (rms 0.790 against 0.789 ps per fC), so 1 fC is within the ring's linear range. Holding the ring at 32 points of its cycle in place of 16 moved the ring's white phase noise by 0.05 dB, and 8 points moved it by 0.6 dB.

`python3 -m model.noise RUN` repeats the estimate on the run folder of a model bench at slow (its parameters.json, fit/, cells.spice and header.spice) and writes its decks to RUN/noise. `make phase-noise` runs the model bench at slow and redraws doc/phase_noise.png from the phase_noise.csv that it writes.

### Limits of the estimate

- The noise of the phase buffers' outputs and of the lanes is not included. The buffers enter only as loads on the ring's nodes.
- The held-point deck uses the schematic stage and buffer cells, because the whole extracted ring held at a point of its cycle found no operating point. The extraction adds capacitance alone, so the devices are the same.
- At a held point the HBT model's self-heating (VBIC) sets each device's temperature from its DC power there, not from its mean over the cycle.
- Ring noise that the sampler aliases from above 50 MHz is not included.
- The ring's own flicker noise enters through the tail currents only, and the ISF's mean is taken as nil.

## Sweeps and crossings

Every channel is swept at every corner by two make targets outside CI, and every block's shortest bench is run at four crossings of the specification's ranges. The tables are generated into doc/sweeps/ with the run that made them, failures included (doc/sweeps/README.md and doc/sweeps/crossings.md).

### Channels

The model sweep (`make sweep-model`, doc/sweeps/model.csv) is the model bench at tt, slow and fast, run at commit b11ae21: the model fitted at each corner on the extracted ring, not a closed-loop simulation. Every channel meets the lock time, bandwidth and phase margin rows.

| corner | lock time, worst of 8 starting phases (µs) | bandwidth (MHz) | phase margin (°) |
|---|---|---|---|
| tt | 5.33 to 5.72 | 4.94 to 5.54 | 59.0 to 59.2 |
| slow | 5.34 to 5.68 | 4.69 to 5.66 | 58.7 to 59.7 |
| fast | 5.37 to 5.84 | 4.68 to 5.30 | 56.9 to 57.7 |

The settling sweep (`make sweep-settling`, doc/sweeps/settling.csv) runs the loop bench's settling run, with its ring and dividers a behavioural stand-in fitted at the corner and every other block on transistors, at every channel and corner (bench code of commit f6b39b8). The rows that read its figures are judged at k = 15, where they hold, and the sweep holds every channel to the same limits.

| corner | drift over the last 20 cycles (ps) | model agreement (%) | settling spur (dBc) | channels that miss |
|---|---|---|---|---|
| tt | 0.97 to 3.73 | 9.1 to 21.3 | −82.5 to −76.9 | k = 8, 9, 10 |
| slow | 1.20 to 3.61 | 14.0 to 19.9 | −78.4 to −75.0 | k = 8, 9, 10, 12, 13 |
| fast, k = 9 to 15 | 0.51 to 1.33 | 6.0 to 12.0 | −81.9 to −72.1 | |
| fast, k = 8 | 571, no lock | 209 | −44.0 | k = 8 |

At the low channels the settling run corrects more slowly than the model, because the sampler's linear range narrows to about 3° of the divide-by-2 at k = 8 (8.8° at k = 15), and a degree is 1.9 times as many picoseconds at 1.6 GHz. At fast and k = 8 the frequency detector had not handed off when the core loop started, because the stand-in's dividers lacked about 0.33 ns of the transistor dividers' delay. Since commit 3c042f4 the stand-in's FB takes that delay from a fit deck of prescaler and swallow_counter at the corner and channel, and that point locks with the 20° start (drift 2.0003 ps against 2, model agreement 6.87 %). With the delay, k = 15 gave 0.941, 1.264 and 0.568 ps and 9.1, 13.8 and 8.3 % at tt, slow and fast. The channels that missed at tt and slow were rerun with the delay and the 20° start at commit 5d5b0fd: the drift is 3.02 and 2.79 ps at k = 8 and 9 at tt and 3.12, 2.09 and 2.09 ps at k = 8, 9 and 12 at slow, k = 10 at tt and k = 10 and 13 at slow now meet 2 ps, and the model agreement is 23.5 and 21.4 % at k = 8 and 9 at tt and 20.2 % at k = 8 at slow (doc/sweeps/README.md). A start fixed at 37 ps was also run and not taken. The model's cold starts lock at every channel and corner. The drift and model agreement at the low channels are open on the pending list with their attempts.

### Crossings

The crossings are run by `make crossings` (sweeps/crossings.toml adds four corners to the sign-off configuration) at commit 8590fea, with the extracted ring and schematics of the other blocks.

| crossing | MOS | HBT | res, cap | temperature | VDDA, VDDD |
|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | −40 °C | 2.375, 1.14 V |
| fast_hot_low | ff | bcs | bcs | 125 °C | 2.375, 1.14 V |
| ss_bcs | ss | wcs | bcs | 125 °C | 2.375, 1.14 V |
| ff_wcs | ff | bcs | wcs | −40 °C | 2.625, 1.26 V |

The first run of the tables missed four rows and lost five runs. After the fixes of commits 596b2c5 to faf2669 (doc/sweeps/crossings.md) every row of the ring, pfd_chain, window_timing, pulser and bias_start benches holds at every crossing except one:

| row | crossing | value | limit |
|---|---|---|---|
| tap_swing_low (V) | slow_cold | 0.287 (band 1, below the lowest channel there) | ≥ 0.3 |

- band_step_spread was 39.9 and 39.3 % at fast_hot_low and ss_bcs, from vco_tune's binary latch DAC between bands 7 and 8 with fast passives at 125 °C. With part of the carry and of the BAND0 bit mirrored from IB it is 25.7 and 29.1 %, and 10.3 and 19.1 % at slow_cold and ff_wcs.
- ph_swing_low at slow_cold rose from 0.296 to 0.303 V with the same change. tap_swing_low is 0.287 V there, and 0.314 V with VDDA at its high end. The stage of band 1 swings only 61 mV single-ended at −40 °C, so the tap switches to about 0.85 of I·R.
- dead_zone_ratio was 0.935 at ss_bcs on the bench's 0.1 ns steps (about 0.87 on 0.01 ns steps). window_comp's ramp capacitor now widens every window by about 0.1 ns, and the ratio is 0.876 at ss_bcs and 0.760, 0.794 and 0.752 at tt, slow and fast.
- The prescaler counts correctly up to 2.2 GHz at slow_cold on the bench's steps, which covers the ring's top plus 10 % there (1.93 GHz at the divide-by-2), and at ss_bcs finer steps of a scratch copy of the deck counted up to 2.58 GHz against the 2.33 GHz needed.
- The five lost runs now run: bias_start at ss_bcs settles in 0.565 µs, prescaler_count at fast_hot_low counts to 3.2 GHz, core_gain gives βcp 8.40 and 12.49 µA/rad at ss_bcs and ff_wcs, and gm_cp gives 167.7 µS at ff_wcs, each deck with a solver setting that leaves its tt, slow and fast figures unchanged.

The range holds at every crossing (lowest band 0.991 to 1.420 GHz, highest 3.51 to 5.24 GHz).

## Blocks

Every block has its own bench in benches/, and the figures of each block bench that no row reads are in the generated Block tables, one table a block with a column for tt, slow and fast. `make block-tables` writes those tables from `signoff sim signoff/pll.toml BENCH --corner CORNER` runs outside CI and names the commit of the runs. The figures quoted below come from the runs at commits b8d0901 and 83bd8aa unless the text names another run. The run was stopped once and resumed for the benches it had not reached, and the benches and circuits are the same at each of those commits. In those runs ring_core is the extraction and every other block is its schematic. The tables left in this section belong to the row benches (bias_start, pfd_chain and pulser), which CI runs, and each names its run. Supply currents of the blocks that take a bias input include their own 20 µA, which the bias figure also counts, so the columns must not be summed.

### bias

The bias cell is a ΔVbe/R reference (npn13G2 1:8) with a start-up circuit, mirrored to eight 20 µA PTAT outputs. It also makes VMID (1.3 V) with a buffer that can preset the loop filter, and the two VTUNE thresholds from a ladder. The core NMOS are 24u/6u so that the current moves little with VDDA. In power-down every mirror and the buffer are off and VMID is pulled to ground.

The bias bench loads four outputs with consumer-like diodes, the thresholds with comparator inputs and VMID with the 45 pF and 3 kΩ of the VTUNE preset path. The output current is 20.04, 23.97 and 17.30 µA at tt, slow and fast, and it moves by 2.06 % at tt over VDDA 2.375 to 2.625 V.

The bias_start bench ramps VDDA from 0 V in 0.1, 0.3, 1, 3 and 10 µs and measures, for the worst ramp, the time from VDDA at 95 % to every output current within 2 % of its final value. This is a project row, held at 1 µs because the lock-time budget gives 1 µs to the start wait. The table is from the bias_start bench in the clean-clone CI run at commit fd33571, with the bench's time step capped at 2 ns. With a 10 ns cap the run at one crossing of the corners lost its time step, and the row read 0.661, 0.585 and 0.605 µs.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| bias_start, output currents settled (µs) | 0.641 | 0.578 | 0.637 | at most 1 |
| VMID settled (µs) | 0.581 | 0.606 | 0.569 | |

### vco_tune

vco_tune turns BAND and VTUNE into the two tail currents of the ring (see Oscillator). The bench loads ITUNE_A and ITUNE_L with the ring_core diodes, feeds IB from a PTAT source and sweeps VTUNE from 0 to 2.5 V in bands 0, 8 and 15. ITUNE_A − ITUNE_L never falls as VTUNE rises over the sweeps at any corner (the smallest step is −0.3 fA, which is numerical noise).

The bench presets 45 pF, and the loop filter holds C1 + C2, about 54 pF, so the preset of the filter takes somewhat longer than the bench's 365 ns at tt.

### ring_core

ring_core holds the four stages, the eight phase buffers, the divide-by-2 tap and three dummy taps (see Oscillator). Its bench simulates the extraction. It runs band 8 with VTUNE at VMID through the real vco_tune, with IB from a PTAT source, 40 fF on every phase node and 30 fF on each tap node, and starts the ring with a 0.5 mA, 40 ps pulse across the tap. The drift runs hold band 8 and VMID and change only the temperature. Band 8 runs at 2.476 GHz at tt, 2.142 GHz at slow and 2.796 GHz at fast, and ring_core with vco_tune draws 10.44 mA from VDDA at tt.

At fast the bench runs at −40 °C, so its frequency is the cold one. The drift here is with an ideal PTAT IB, and the ring_drift bench, which has the bias cell, gives the drift row in the Oscillator table.

### div2

div2 is a CML master-slave divide-by-2 between the ring's tap and the sampler and prescaler. The bench drives it with sines at the CML common mode through 50 Ω, loads it with the sampler estimate (50 fF a side) and the real prescaler dividing by 2, and sweeps the input up to 8 GHz, the top of the sweep. The master latch is not preset (see the div2 failure note, bench operating point lost with the master preset). It divides correctly up to 8 GHz at every corner. The output swings 0.373, 0.460 and 0.319 V single-ended, above the 0.45 V of the CML levels at slow.

### prescaler

The prescaler is a CML divide-by-2/3 of four latches with a CML to CMOS converter on its output (CLKO) and a modulus input (MC) from the swallow counter. Its clock followers are unequal (Nx = 1 and 4), so that a balanced input at the operating point leaves the latches in one clock phase. The bench drives it from pulse sources at the div2 output levels through the div2 load resistance and sweeps the input up to 3.6 GHz. The modulus timing is the latest MC change after a CLKO rising edge for which the next cycle already takes the new modulus, at the input frequency given. It divides by 2 and by 3 up to 3.6 GHz, the top of the sweep, at every corner. The latest MC change is 0.62 ns at tt, 0.59 ns at slow and 0.59 ns at fast at 1.85 GHz, 0.40 ns at tt and 0.44 ns at fast at 2.35 GHz (no delay works at slow), and 0.29 ns at fast at 2.9 GHz (no delay works at tt and slow). The swallow counter's own delay from CLK to MC (Block tables, swallow_counter) lies inside these figures at the top frequency that the extracted ring reaches at tt (2.14 GHz at the prescaler input), at slow (1.71 GHz) and at fast (2.69 GHz).

The prescaler_count bench runs the prescaler with the real swallow counter at k = 15 and finds the highest input frequency below which every FB period holds exactly 15 input periods. Its runs for the Block tables were stopped before they ended, because a corner takes well over ten minutes on a loaded machine (three of its eight sweep points in eight minutes at tt). The runs at commit adeba1c counted correctly up to 2.92 GHz at tt, 2.2 GHz at slow and 3.2 GHz at fast (the top of the sweep), above the extracted ring's top halved plus 10 % (2.35, 1.89 and 2.96 GHz).

### swallow_counter

swallow_counter holds the program and swallow counters in kit cells and gives one FB pulse every N = 2P + S divide-by-2 cycles, with MC to the prescaler. SYNC holds it in its restart state. The bench runs every channel from k = 8 to 15 in turn with a behavioural divide-by-2/3 that reads MC as the CML prescaler does, at the corner's highest clock rate. At 1.20, 0.95 and 1.45 GHz (tt, slow and fast) every FB period and every first FB after SYNC held N cycles, and the delay from CLK to FB is 0.227, 0.315 and 0.161 ns.

A CLK edge shortly after SYNC falls is not counted, and counting then starts at the next edge. The bench counts that case apart, and it does not change N.

### ref_buffer

ref_buffer receives REF on one lv inverter and makes REF_D at VDDD for the logic and the PFD and REF_A at VDDA for the sampler and the pulser. The bench drives REF from 50 Ω and loads REF_D with the PFD input and the logic clock and REF_A with the sampler switches and the pulser input. The REF_A rising edge lags the REF_D one by 0.40 to 0.83 ns over the corners, so the sampling edge follows the REF_D edge at which pll_ctrl acts by that much. The REF_A edge (20 to 80 %) is 57, 80 and 43 ps at tt, slow and fast, so it misses its 60 ps aim at slow.

### pfd and level_up

The pfd is a tri-state PFD with hand-drawn flip-flops and a reset delay. UP_RAW and DN_RAW are the flip-flop outputs, which window_comp reads. UP and DN carry only the difference between them, and with DZ_EN high each waits for a ramp (rppd discharging a cap_cmim) started by its own flip-flop, so the dead zone acts on |T_UP − T_DN| and not on the pulse widths. The two NOR3 outputs each drive a buf_2, so the level_up load does not narrow the pulses.

level_up carries UP, DN and the control bits from VDDD to VDDA. Its hv NMOS are switched at their sources by 1.2 V inverters while their gates sit one threshold above VDDD, so they get about 1.9 V of gate drive even at slow, and both output edges start on the same device. A 40 µm hv PMOS header on the latch is off until the bias node is up, so every output stays low at power-up and while the operating point is found (doc/failures/level_up-latch-floats-up-in-operating-point.md). With the header the rise delay is 93 ps at tt and 129 ps at slow, and a 100 ps pulse comes out 4.7 ps short at tt and 11.8 ps short at slow (level_up bench). The chain rows below are from the CI run at commit b615ec4 and agree with the runs before the header within 1 ps.

The pfd_chain bench runs pfd, level_up and fll_cp together with window_comp at WIN_L = 7, with FB late in even cycles and early in odd cycles by an error that grows in 0.1 ns steps, and reads the charge that fll_cp delivers in each cycle. The dead zone is where the level_up output pulse extrapolates to zero width, and the onset is the first step that pumped. Its three figures are project rows.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| dead_zone_low, smaller dead zone at the pump (ns) | 1.246 | 1.580 | 0.943 | at least 0.83 |
| dead zone at the pump, REF first / FB first (ns) | 1.264 / 1.246 | 1.580 / 1.627 | 0.943 / 0.960 | |
| first step that pumped, REF first / FB first (ns) | 1.364 / 1.346 | 1.680 / 1.727 | 1.043 / 1.061 | |
| WIN_L = 7 window, REF first / FB first (ns) | 1.815 / 1.696 | 2.235 / 2.076 | 1.395 / 1.311 | |
| dead_zone_ratio, later onset over the smaller window | 0.804 | 0.832 | 0.809 | at most 0.9 |
| pump current past the dead zone, up / down (µA) | 439 / 449 | 481 / 525 | 442 / 412 | |
| charge at the onset of pumping, up / down (fC) | 197 / 136 | 175 / 134 | 166 / 134 | |
| chain_flags, cycles with a wrong WIDE or LEAD, a lost pulse or WIDE without pumping | 0 | 0 | 0 | 0 |

The pfd bench steps the error from −4.75 to +4.75 ns in 0.25 ns steps, with the level_up input on UP and DN and the window_comp inputs on UP_RAW and DN_RAW. The pfd's own dead zone is 1.064, 1.346 and 0.824 ns at tt, slow and fast, and no pulse leaves it inside the dead zone. The fast figure lies below 0.83 ns, but the bound applies at the pump, where the pfd_chain bench reads 0.943 ns.

The level_up bench drives A from 200 Ω with 40 ps edges and loads Y with the UP input of fll_cp, enabled and biased, with its output held at VMID. Pulse widths are read as areas over the supply, so a swallowed pulse reads as a width error equal to the input width.

### window_comp

window_comp times |T_UP − T_DN| from UP_RAW and DN_RAW with an RC ramp (rppd into a binary cap_cmim DAC that WIN[3:0] switches in) started by the first edge, and registers WIDE and LEAD once per reference cycle. The ramp is of the same kind as the pfd's dead-zone ramp, so window and dead zone move together over the corners. Every latch takes its data on gates only, and only the slaves have keepers.

The window_comp bench drives the cell from the real pfd, with FB either late (REF first) or early (FB first) in every cycle by an error that grows 0.1 ns a cycle, and reads each window as the midpoint between the last narrow and the first wide step. It covers every WIN code. No cycle had WIDE out of order or LEAD wrong at any corner. The windows step by about 0.19 ns a code at tt, 0.23 ns at slow and 0.15 ns at fast, and at WIN = 4 the window with REF first is 1.23, 1.52 and 0.92 ns. Its post script, the same report as the window_timing bench's, finds that LEAD changed at least 4.77, 4.69 and 4.83 ns before the next REF rising edge. A corner took 22 to 26 minutes on a loaded machine, which is why the lead_setup row reads the shorter window_timing bench.

### fll_cp

fll_cp is the frequency pump, sized for about 0.55 mA in each direction (64 up and 67 down units of its mirrors). With EN low its source switches are off and OUT is at high impedance, and EN switches without a charge step. The bench holds OUT at 1.3 V and drives UP, DN and EN through 50 Ω with 50 ps edges. It pumps 0.545, 0.544 and 0.546 mA up and 0.535, 0.552 and 0.515 mA down at tt, slow and fast (mismatch 1.7, −1.4 and 5.8 %).

The charge beyond current times width means that the pump's charge is not proportional to the pulse width below about 1 ns. The model takes it as a fixed charge per pulse.

### vtune_monitor

vtune_monitor holds two comparators on VTUNE against VTH_HI and VTH_LO from the bias cell, with about 20 mV of hysteresis, and brings VT_HIGH and VT_LOW down to VDDD. The cell has an IB port after VT_LOW, fed from the bias output IB_MON. VT_HIGH turns on at 1.753, 1.753 and 1.753 V and VT_LOW at 0.848, 0.848 and 0.849 V (tt, slow and fast), with 20 to 25 mV of hysteresis.

### pulser

The pulser charges a binary capacitor DAC (unit 2.5 µm × 2.5 µm, about 10 fF, no fixed capacitor) from five times IB and compares the ramp with VTH = IB × RTH, made by a copy of IB in an rppd resistor. Ramp current and threshold follow the same PTAT current, so τpul = C·RTH/5 follows the R·C corner and stays nearly flat over temperature. PULSE rises at the sampling edge through a NAND of REF_A and SS_EN and ends when the comparator trips. With SS_EN low the ramp stays reset and no pulse starts. The table is from the pulser bench at commit adeba1c, and the CI run at commit 068d269 gave the same pw_range figures (README, Results).

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| τpul at PW = 0 / 8 / 15 (ns) | 0.541 / 1.626 / 2.500 | 0.722 / 1.926 / 2.920 | 0.569 / 1.495 / 2.226 | |
| pw_range, τpul at PW = 15 over PW = 0 | 4.62 | 4.05 | 3.91 | at least 3 |
| step per code, smallest / largest (ps) | 122 / 142 | 140 / 155 | 102 / 123 | |
| REF_A to PULSE start (ps) | 257 | 372 | 186 | |
| longest pulse ends before REF_A falls by (ns) | 2.24 | 1.71 | 2.59 | |
| pulse area with SS_EN low (ps) | below 0.02 | below 0.02 | below 0.02 | |
| VDDA current, with IB (µA) | 226 | 256 | 210 | |

The pulse area is the integral of PULSE over VDDA. At PW = 8 and tt the pulser failure note (PW spanned only 2:1) gives τpul as 1.789, 1.626 and 1.592 ns at −40, 27 and 125 °C (+10 % and −2 %), and at least 3.36:1 of range at the crossing corners, the lowest at fast, 125 °C and 2.375 V. The residue over temperature is the comparator delay, which follows the PTAT tail as 1/T.

### sspd

sspd is a track-and-hold on each side of the divide-by-2 output, with 8 µm PMOS switches, 10 fF cap_cmim holds and half-size dummy switches. It tracks while REF_A is low and holds from the REF_A rising edge, and the switches are driven straight from REF_A so that the sampling instant follows that edge. The bench drives it from a CML pair with rppd loads at 1.5 GHz plus 1/64 of a cycle per reference period, so 64 samples walk once through the divide-by-2 period, with REF_A from 50 Ω and the gm_cp input and wiring as load. The held difference falls through the locking zero at 0.55, 0.49 and 0.67 V/rad at tt, slow and fast.

The slope is set by the tracking time constant of the divider's source resistance, the switch and the hold node, not by the input edge. Behind the real div2 it is lower, and the model's sampler fit takes it from the real divider at each corner.

### gm_cp

gm_cp is a degenerated differential pair (10u/0.5u, so each hold node sees about 13 fF) folded into a single-ended output. During PULSE the output current goes onto VTUNE through a transmission gate, and between pulses it is parked on a dump node that a 50 µA follower holds at V(VTUNE). The degeneration R1 is rppd 1 µm × 10 µm, and the mirror, cascodes and folding sources are short so that the output settles early in the pulse.

The stepped-hold figures drive the holds through the real sampler and pulser from a walking divide-by-2 stand-in, and fit the charge per reference cycle against the held difference 0.6 ns after the sampling edge, over the cycles within ±0.12 V. The static figures hold the inputs and PULSE from sources.

With stepped holds at PW = 8 the charge per held volt is 240, 254 and 230 fC/V at tt, slow and fast. The static offset rose to 11.1 mV at tt when the mirror was shortened for settling, but with stepped holds the charge at zero held difference is within 1.32 fC (a few millivolts). At slow the stepped fit used only 4 cycles inside ±0.12 V, against 7 at tt and 10 at fast.

## Model

model/ is a Python package (numpy, scipy, python-control, cocotb) that ships with the IP. It has two models of the loop, the fits that give them their parameters from block simulations, and a cocotb closure that runs pll_ctrl around the time-domain model. Its figures are estimates of the schematic's behaviour and are labelled as model figures wherever they are quoted.

| module | contents |
|---|---|
| model/params.py | `Parameters`, one frozen set of every fitted figure of one corner, with the band curves, the S-curve, the pulse widths and the loop gain derived from them |
| model/corners.py | `TYPICAL`, `SLOW` and `FAST`, typed in from the model bench, each with a comment naming its run |
| model/loop.py | the phase-domain model: filter sizing, the sampled open loop with its pulse delay, bandwidth and phase margin, the PW table and the FLD capture rule |
| model/edge.py | the edge-by-edge model: `Loop`, `Controls`, `Status` and `phase_step` |
| model/fit.py | one reader for each fit deck in benches/fit/, and `parameters(corner, folder)` that runs them all |
| model/closure.py | `close_loop` and `cold_start`, which close pll_ctrl in Icarus around a `Loop` |
| model/measure.py | the measurements of the benches (lock time, drift, spur, band overlap, phase spacing, model error) |
| model/noise.py | the jitter estimate: the ring's ISF from charge kicks, device noise at held points of its cycle, tuning noise, the loop's sources and their integration (see Jitter and phase noise) |

The parameter sets in model/corners.py (TYPICAL, SLOW and FAST) come from `signoff sim signoff/pll.toml model` at tt, slow and fast at commit 3cb7a3c, on the extracted ring_core. The model's figures for every channel and corner are in Core loop.

### Phase-domain model

`model.loop.core_loop(params, channel, pw)` builds the open loop of one channel in the band that the search settles on. It takes the loop gain βcp·Kvco from the parameter set and the R1-C1-C2 filter, and it is the exact sampled-data form of that loop: the charge of each reference cycle lands as an impulse at the middle of the pulse, a pulse delay plus half of τpul after the sampling edge, and the divide-by-2 phase is read at the next edge. Bandwidth is the unity-gain frequency of this open loop. `python3 -m model.loop` (or `make model-design`) prints the PW table with the least loop-gain spread, the filter for the middle of that spread, the bandwidth and phase margin of every channel at each corner and the least FLD_M of the capture rule, all from the parameter sets in model/corners.py.

### Edge-by-edge model

`Loop` steps the PLL once per REF_D edge. It takes pll_ctrl's outputs as they stand just after the edge (`Controls`) and returns what pll_ctrl samples at the next edge (`Status`). Inside one reference period it samples the divide-by-2 waveform through the fitted S-curve, injects the gm_cp charge and the fll_cp current into the exact R1-C1-C2 response, moves the ring along its fitted band curve, runs the counter and the PFD with its dead zone from the divide-by-2 phase, and reports WIDE and LEAD from the fitted windows and VT_HIGH and VT_LOW from the fitted thresholds. Its state (time, vtune, ring_hz, phase_error) can be read after each step, and `force_ring_hz` pins the ring to a frequency for wrong-harmonic cases. `phase_step(params, channel, start_deg, cycles)` runs the start of the loop bench's settling run (right band, ring on the channel, FLL_EN high inside the dead zone, FLD_M = 8) and returns the divide-by-2 phase error at each sampling edge. The loop bench compares that series with the transistors.

The following lines run as they stand from the project's root, with model/ importable (for example `PYTHONPATH=.`). They were run on the parameter sets now in model/corners.py.

```python
from model.corners import TYPICAL
from model.edge import Controls, Loop, phase_step
from model.loop import bandwidth_mhz, core_loop, phase_margin_deg
from model.params import channel_hz

band = TYPICAL.band_for(15)
open_loop = core_loop(TYPICAL, channel=15, pw=8, band=band)
print(bandwidth_mhz(open_loop), phase_margin_deg(open_loop))

loop = Loop(TYPICAL, channel=15, vtune=TYPICAL.lock_vtune(band, channel_hz(15)))
track = Controls(band=band, pw=8, win=10, p=7, s=1, sync=False, fll_en=False,
                 ss_en=True, dz_en=True, vt_hold=False, pd=False)
for _ in range(200):
    status = loop.step(track)
print(loop.ring_hz, loop.vtune, loop.phase_error, status)

print(phase_step(TYPICAL, channel=15, start_deg=20, cycles=60))
```

### Fits

Each fit deck in benches/fit/ is a plain ngspice deck that includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and takes its settings as .param lines. `model.fit.parameters(corner, folder)` runs them at one corner and returns a `Parameters`. Outside signoff it writes a header for the corner itself from the kit under $PDK_ROOT and reads the netlists from build/netlist/ (after `make netlists`). It takes one ngspice process at a time.

| deck | fit | figures |
|---|---|---|
| vco_tune | `fit.vco_tune` | both tail currents into ring_core for every band over VTUNE 0 to 2.5 V |
| ring | `fit.ring` | ring frequency as a polynomial in the two tail currents, from short transients of ring_core, which with the above gives every band's curve |
| ring_settled | `fit.settled_ring` | ring_core with div2 on its tap for 19 ns at 5 ps, at the tail currents where the ring fit puts 3.0 GHz, onto which that fit is scaled |
| sampler | `fit.sampler`, `fit.div2` | S-curve behind the real div2 at k = 8 and 15, divide-by-2 swing and edge |
| gm | `fit.gm` | charge per held volt with the sampler walked once round the divide-by-2 cycle |
| pulser | `fit.pulser` | τpul for every PW code, REF_A to PULSE and REF_D to REF_A |
| frequency | `fit.frequency` | pump currents, dead zone at the pump and the windows of two WIN codes, through pfd, level_up, fll_cp and window_comp |
| vtune | `fit.vtune` | VMID, the VT_HOLD preset, the vtune_monitor thresholds and R1, C1 and C2 |

At the slow corner the model bench also runs four noise decks from benches/fit/ through `model.noise.estimate`.

| deck | figures |
|---|---|
| isf | a 3 ns free run at 100 points a period that sets VTUNE for 3.0 GHz, then the ring's time advance at 20 charge kicks across stage 0 at 200 points a period |
| ring_noise | each device's noise current into stage 0, with stage 0 and its loads held at one of 16 points of the cycle |
| tune_noise | the ring's frequency noise from vco_tune, the bias cell and ring_core's tail mirrors |
| gm_noise | gm_cp's output noise current with PULSE high and the held pair balanced |

The counter's delay from its clock to FB (0.227 ns) and the PFD reset pulse (0.5 ns) are typed into the fit from the tt block benches and are not fitted at each corner.

### Closing pll_ctrl in cocotb

`model.closure.close_loop(dut, loop, cycles, on_edge=None)` drives wide, lead, vt_high and vt_low of pll_ctrl from `loop.step` at every ref_d rising edge, 1 ns after the edge, and calls `on_edge(loop, dut)` after each step. `cold_start(params, channel, divider_phase)` runs one cold start of pll_ctrl in Icarus (through cocotb_tools.runner, in a folder of its own under build/cold_start/) with the loop filter discharged, and returns the lock time in µs (None if it never locked) with a record of every edge. Register writes after reset can be passed as `writes=[(address, value), ...]`. The lock time is measured from the release of reset to the REF edge from which FLL_EN stays low and the divide-by-2 phase error stays within 0.1 rad, and the start must hold that for 200 edges. The model bench takes the worst of eight starting phases of the divider at each channel, and the logic bench builds its cases on `close_loop`.

One cold start at k = 12 runs as follows (it takes a few seconds), and prints the lock time in µs, the number of FLL_EN rises after the handoff and LOL_COUNT.

```python
from model.closure import CHANNEL, cold_start
from model.corners import TYPICAL

result = cold_start(TYPICAL, channel=12, divider_phase=0.25, writes=[(CHANNEL, 12)])
print(result["lock_time_us"], result["relocks"], result["lol_count"])
```

### Model bench

`python3 benches/loop.py model` is the model bench of signoff/pll.toml. It runs on one core at one corner in this order:
1. every fit deck, one after another (Fits);
2. bandwidth and phase margin of every channel from the phase-domain model, in the band that the search settles on and with that band's PW_TABLE code;
3. 64 cold starts in one Icarus run, eight divider phases at each channel from k = 8 to 15, each ending 200 edges after lock or at 25 µs;
4. at slow alone, the jitter estimate (Jitter and phase noise).

lock_time is the worst of the eight starts at each channel, and relock_events counts FLL_EN rising after a handoff over every start. Each fit deck, the cold starts and the jitter estimate print their wall and CPU time on stderr, which signoff keeps in the run's command.log.

The slowest of the eight starts at k = 15 is written to lock_transient.csv in the run folder at every corner, one row a REF_D edge. `make model` copies it out of each corner's run and draws doc/lock_transient.png from the tt table with `doc/plots.py lock`.

| column | contents |
|---|---|
| time_s | time of the edge from the release of reset |
| vtune_v | VTUNE at the edge |
| band | BAND |
| fll_en, vt_hold | FLL_EN and VT_HOLD, 0 or 1 |
| phase_error_deg | divide-by-2 phase error at the sampling edge |

The plot below comes from the model (the edge-by-edge model around pll_ctrl in Icarus), fitted at tt on the extracted ring_core by the model bench of the clean-clone CI run at commit feaf87d, and shows the slowest of the eight starts at k = 15. The band search holds VTUNE at VMID (shaded) and tries bands 8, 12, 10 and 11, compares band 11 with its neighbour 10 and keeps band 11 at 3.72 µs. The frequency loop then brings VTUNE to 1.22 V, the phase error stays within 0.1 rad from 4.67 µs, and the FLD hands off at 5.33 µs, which is this start's lock time.

![cold start at k = 15, tt](lock_transient.png)

The transient decks of the fits step at the longest step at which their figures hold, which each deck states beside its tran line. The CPU time of each deck that was shortened, run before and after back to back with the same settings (gm, pulser and vtune at tt, the frequency check at slow):

| deck | step before | CPU before (s) | step after | CPU after (s) | largest change of a fitted figure |
|---|---|---|---|---|---|
| gm | 12 ps, 2 warm-up cycles | 36.2 | 16 ps, 1 warm-up cycle | 25.4 | 0.17 % (charge per radian) |
| pulser | 10 ps | 7.7 | 20 ps | 3.9 | 0.6 ps (REF_A to PULSE) |
| vtune | 5 ns | 11.2 | 10 ns | 5.2 | 5 mV (VT_HIGH threshold) |
| isf, frequency check | 200 points a period | 29.5 | 100 points a period | 16.0 | 0.025 % (ring frequency) |

A 20 ps step in gm moved its slopes by 1 %, a 250 ps step ceiling in the frequency deck moved its dead zone from 1.3 to 1.2 ns and a lag window by 0.35 ns, and a sampler deck that settled for 1 ns instead of 2 ns moved the divide-by-2 edge by 0.9 %, so those were kept. Caching pll_ctrl's port handles and writing its inputs only when the status changed saved about 6 % of the cold starts' CPU time, and waiting on one timer a cycle instead of an edge and a timer saved no more than the spread between runs, so neither was kept.

The whole bench was run before the cuts at commit e3881c4 and after them at commits 33c52f1 (tt), 2715ab4 (slow) and e525ad0 (fast), which hold the same decks, each as `signoff sim signoff/pll.toml model --corner X` with two runs side by side and 9 to 15 other processes on the 8 cores. The tt runs before and after ran side by side with each other. Under that load the same deck took up to 50 % longer from one run to the next, as vco_tune and ring show, so only the CPU totals and the deck table above compare the cuts. The times are the wall times that the bench prints, in seconds.

| part | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| vco_tune and ring fits | 137 | 197 | 262 | 184 | 306 | 249 |
| sampler fits, k = 8 and 15 | 30 | 26 | 26 | 18 | 26 | 28 |
| gm fit | 47 | 30 | 44 | 19 | 62 | 39 |
| pulser fit | 12 | 5 | 14 | 6 | 16 | 8 |
| frequency fit | 70 | 48 | 73 | 44 | 84 | 86 |
| vtune fit | 17 | 9 | 23 | 11 | 27 | 25 |
| loop dynamics | below 1 | below 1 | below 1 | below 1 | below 1 | below 1 |
| 64 cold starts | 61 | 42 | 87 | 44 | 86 | 98 |
| jitter estimate | | | 372 | 213 | | |
| whole bench, wall | 374 | 357 | 901 | 539 | 609 | 533 |
| whole bench, CPU (user time of signoff sim) | 307 | 289 | 576 | 493 | 372 | 338 |

The figures of the same runs hold. lock_time is unchanged at every channel but two at slow and three at fast, which moved by 0.01 µs.

| figure | tt before / after | slow before / after | fast before / after |
|---|---|---|---|
| bandwidth, every channel (MHz) | 5.013 to 5.579 / 5.003 to 5.567 | 4.826 to 5.539 / 4.810 to 5.520 | 4.688 to 5.277 / 4.704 to 5.295 |
| phase_margin, worst channel (°) | 59.03 / 59.03 | 58.90 / 58.92 | 56.86 / 56.89 |
| lock_time, worst channel (µs) | 5.925 / 5.925 | 5.735 / 5.745 | 5.815 / 5.825 |
| relock_events | 0 / 0 | 0 / 0 | 0 / 0 |
| sampler slope at 1.5 GHz (V/rad) | 0.4289 / 0.4283 | 0.4748 / 0.4734 | 0.3775 / 0.3799 |
| βcp at 1.5 GHz and PW 8 (µA/rad) | 10.49 / 10.48 | 12.19 / 12.16 | 8.83 / 8.87 |
| jitter, model estimate (ps rms) | | 4.653 / 4.658 | |

With the planted r1_tenth fault applied to a copy of the tree at commit e525ad0, the bench at tt gave a phase margin of 10.20 to 10.75° over the channels, so phase_margin still catches it. Bandwidth (2.75 to 2.93 MHz) and lock_time (up to 25 µs, where a start at k = 15 never locked) missed too, and its cold starts took 79 s of CPU against 42 s without the fault, because most starts ran longer.

## Simulation notes

These apply to decks that include `pll_top` or its leaves.

- The ring rests at its balance point after the operating point and does not start by itself. A short differential current pulse across the divider tap or a phase pair starts it (the benches use 0.5 mA for 40 ps). An `.ic` on the ring stage nodes made the operating point end in NaN at 125 °C, and `.ic` or `.nodeset` crashed ngspice 45 in decks with XSPICE code models.
- Decks with HBTs print "The temperature limiting function received NaN" once, from an HBT thermal node in the first Newton iteration. ngspice then goes on with gmin stepping, which converges wherever every cell has one well-posed operating point, so the message can be ignored.
- The prescaler's clock followers are unequal (Nx = 1 and 4), so that a balanced divide-by-2 input at the operating point leaves its latches in one clock phase. Decks that hold the prescaler and swallow_counter converge by dynamic gmin stepping at every corner.
- The bias cell needs up to 300 Newton iterations from the all-zero start, so `.option itl1=400` lets it converge directly.
- Decks with the kit's or the hand-drawn flip-flops (pfd, window_comp, swallow_counter) ramp VDDD from 0 V over 2 ns, so the operating point is the trivial one and SYNC or the first edge pair sets the state.
- The divider latches can lose the time step when a simulation starts at their balanced point with steps above 10 ps. Cap the step or preset the master latch.
- The ring decks use the Sparse 1.3 solver and change BAND and VTUNE with alter, because with KLU the operating point of one setting depended on the runs before it.
- The XSPICE bridges into pll_ctrl must have in_low equal to in_high (VDDD/2). A gap between them passes an unknown state, which Icarus counts as a second clock edge.

## Known limitations

- WIN_L must not be written below 7. At code 4 the window was 1.23 ns at tt on the window_comp bench before commit 596b2c5 widened every window by about 0.1 ns (that bench was not rerun since), below the 1.36 ns at which the pump starts, so the dead-zone bound of 0.9 would not hold and acquisition could stall.
- window_comp has no reset and holds its last result while SYNC holds the PFD, so the first LEAD that pll_ctrl samples after SYNC falls comes from before SYNC. The edge-by-edge model reports LEAD low there.
- In power-down level_up's B reference stays on and returns about 4.5 µA a cell through VDDD at fast, so the VDDD supply must sink up to about 30 µA there (29 µA measured at 122.5 ns). The settled power-down current of the whole IP is not measured; bias, vco_tune and ring_core alone settle at 3 to 8 µA (Power).
- ring_core, div2 and sspd are drawn, and signoff/pll.toml simulates only ring_core's extraction. div2 and sspd are judged on their own extractions (signoff/div2.toml and signoff/sspd.toml), the loop benches still simulate their schematics with estimated wire loads, and the wiring between the blocks is not extracted.
- Jitter and phase noise are model estimates (see Jitter and phase noise), not measurements.
- The ring fit is a polynomial in the two tail currents that misses the ring between the bands it is run at by up to 3 % at slow. It is scaled onto a settled run at 3.0 GHz, so it holds there within about 0.1 %, but the bands far from 3.0 GHz carry the polynomial's error and the scale together (band 15 at VTUNE 0.3 V about 3 % low at slow).
- At the crossings of the specification's ranges (Sweeps and crossings) the tap swing falls to 0.287 V in band 1 at slow process, −40 °C and 2.375 V, below the lowest channel there, against 0.3 V. Every other row holds at the four crossings after this round's fixes, and the dead-zone ratio at ss_bcs (0.876) keeps little margin.
- The phase spacing fails at slow: over 30 mismatch samples in each of bands 13 and 14, 4 of 60 samples exceed 3°, at 3.755° worst (Oscillator, above). The 10 samples of the CI's spacing bench read 2.84° at worst.
- With the architecture's 20° start, the settling run leaves up to 3.7 ps of drift in its last 20 cycles at k = 8 to 10 at tt and at k = 8 to 13 at slow, against 2 ps, and its model agreement is 20.1 and 21.3 % at k = 8 and 9 at tt. At k = 8 and fast it locks since the stand-in takes the dividers' delay, and misses the drift limit by 0.0003 ps (Sweeps and crossings).
- Only the spacing and spacing_band benches draw mismatch. Offsets of gm_cp, vtune_monitor and bias are systematic only.
- The band sinks of vco_tune are single wide devices mirrored from a diode of two 10 µm fingers. Splitting the sinks moved the band edges by 1 to 3 % at slow and fast, so a layout must keep the finger width of the diode and the sinks alike.
- swallow_counter supports P = 4 to 7 only.
- VTH_HI is an unbuffered node and may only drive gates.
- window_comp has no reset, and its outputs are unknown until the first edge pair has passed. LEAD is an arbiter for errors under about 0.1 ns.
- The div2 output swings 0.460 V at slow, above the 0.45 V of the CML levels, and the REF_A edge is 80 ps at slow against its 60 ps aim.
- The pfd's own dead zone is 0.824 ns at fast, below 0.83 ns. Only the dead zone at the pump is bound, and it is 0.943 ns there.
- The prescaler_count bench takes well over ten minutes a corner, and its runs for the Block tables were stopped before they ended at tt and slow and not started at fast. Its figures here are those of the runs at commit adeba1c (Blocks, prescaler). On the Sparse solver it now runs through at tt and counts to 2.92 GHz there (crossing note, attempt 1).
- The closed loop on transistors is shown in the specification's two-run form (doc/loop_timing.md), and the loop bench spent 50 to 52 minutes a corner (wall of its single-threaded runs summed) in the clean-clone CI run at commit feaf87d, far past its budget of 25. Its figures at every corner are in the README under Results.

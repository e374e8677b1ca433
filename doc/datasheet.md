# scout-phase datasheet

scout-phase is a receive-clock PLL for eight-lane serial receivers on IHP SG13G2. It is a sub-sampling PLL with a frequency-locked helper loop. A four-stage HBT CML ring oscillator gives eight phases 45° apart, one pair for each lane, and the loop locks the ring to 2·k·100 MHz for k = 8 to 15, which covers 1.6 to 3.0 GHz in 200 MHz channels. The analog part runs from VDDA = 2.5 V and the logic from VDDD = 1.2 V, both ±5 %, over −40 to 125 °C.

The core loop samples the ring's divide-by-2 output with the 100 MHz reference and turns the held voltage into a short current pulse on VTUNE. A sampler of this kind locks at any multiple of the reference, so a frequency loop (divider, PFD and charge pump) first brings the ring close to the channel. The handoff between the two is qualified by a frequency-lock detector (FLD) in the logic. A window comparator measures the time difference between the reference and divider edges in every reference cycle, and the FLD turns the frequency loop off only after M consecutive cycles inside a narrow window (εL). It turns it back on after K consecutive cycles outside a wider window (εU). The PFD also has a dead zone of about 1 ns, so near lock the frequency pump stops pumping before the FLD removes it, and the charge pump goes to high impedance without a charge step. The core loop runs through the whole sequence.

Every measured figure in this datasheet comes from a bench on the schematic with estimated wire loads, and each table names its bench. Nothing has been drawn or extracted yet. Random jitter and phase noise have not been estimated, so they are not given here.

Three corners are used throughout. Typical (tt) is typical MOS, HBT and passives at VDDA 2.5 V, VDDD 1.2 V and 27 °C. Slow is ss MOS with wcs HBT and passives at 2.375 V, 1.14 V and 125 °C, and fast is ff MOS with bcs HBT and passives at 2.625 V, 1.26 V and −40 °C. Runs at other combinations are named where they are quoted. The sign-off results are tabulated in the README under Results.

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

UP and DN reach fll_cp through level_up cells. The bias cell feeds a 20 µA PTAT current to every analog block and supplies VMID (1.3 V) and the two VTUNE thresholds.

## Pins

The IP is two parts that are connected at the integration level. The analog part is the SPICE subcircuit `pll_top`, and the logic is the SystemVerilog module `pll_ctrl`.

| pin | part | direction | level | function |
|---|---|---|---|---|
| VDDA | pll_top | supply | 2.5 V ±5 % | analog supply (ring, dividers, bias, pumps, level shifter outputs) |
| VDDD | pll_top | supply | 1.2 V ±5 % | logic supply (reference input, counter, PFD, window comparator, pll_ctrl) |
| VSS | both | ground | 0 V | single ground |
| REF | pll_top | in | 1.2 V CMOS, 100 MHz | reference, one lv inverter input (about 8 fF) |
| PH0_P ... PH7_N | pll_top | out | CML, high level VDDA | eight phases, PHk+1 lags PHk by 45° and PHk+4 is PHk inverted. Each node is specified for a 40 fF lane load. |
| REF_D | pll_top | out | 1.2 V CMOS | buffered reference, the clock of `pll_ctrl` and of the register bus |
| VTUNE | pll_top | analog | 0.9 to 1.7 V in lock | loop filter node, for observation only |
| rst_n | pll_ctrl | in | 1.2 V | asynchronous active-low reset, released at the second REF_D rising edge after rst_n rises |
| addr[4:0] | pll_ctrl | in | 1.2 V | register address |
| wdata[7:0] | pll_ctrl | in | 1.2 V | write data |
| we | pll_ctrl | in | 1.2 V | write enable, sampled at the REF_D rising edge |
| rdata[7:0] | pll_ctrl | out | 1.2 V | read data, combinational from addr |

The register bus is synchronous to REF_D, so it only works while the reference is running. Any load on VTUNE adds to C2 (2.5 pF).

The following nets join the two parts. They are all 1.2 V CMOS. Inside `pll_top`, fourteen level_up cells carry BAND, PW, FLL_EN, SS_EN, VT_HOLD and PD (and the PFD outputs UP and DN) to 2.5 V.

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
| VT_HIGH, VT_LOW | pll_top | pll_ctrl | VTUNE above 1.75 V or below 0.85 V |

## Registers

All registers are 8 bits wide. Writes take effect at the REF_D rising edge. Unused addresses read 0.

| address | name | access | bits | reset | function |
|---|---|---|---|---|---|
| 0x00 | CTRL | RW | [1:0] mode, [7] restart | 0x00 | mode 0 normal, 1 FLL-only, 2 and 3 power-down. Writing 1 to bit 7 restarts (it reads 0). |
| 0x01 | CHANNEL | RW | [2:0] | k = 8 | channel k = 8 to 15, written and read as k. A write restarts. |
| 0x02 | BAND_OVR | RW | [7] enable, [3:0] band | 0x00 | band override |
| 0x03 | PW_OVR | RW | [7] enable, [3:0] code | 0x00 | pulser width override. Without it PW = PW_TABLE[BAND]. |
| 0x04 | WIN_L | RW | [3:0] | 4 | εL code, window while FLL_EN is high |
| 0x05 | WIN_U | RW | [3:0] | 10 | εU code, window while FLL_EN is low |
| 0x06 | FLD_M | RW | [7:0] | 64 | quiet cycles before handoff (0 acts as 1) |
| 0x07 | FLD_K | RW | [7:0] | 8 | wide cycles before the FLL is restored (0 acts as 1) |
| 0x08 | STATUS | RO | see below | | |
| 0x09 | BAND | RO | [3:0] | 8 | band in use |
| 0x0A | LOL_COUNT | RO | [7:0] | 0 | loss-of-lock events |
| 0x10 to 0x1F | PW_TABLE[0..15] | RW | [3:0] | 8 | pulser width code for each band |

| STATUS bit | meaning |
|---|---|
| 0 | lock (normal mode and FLL_EN low) |
| 1 | FLL_EN |
| 2 | band search failure |
| 3 | loss of lock (sticky) |
| 4 | VT_HIGH, through a two-stage synchroniser |
| 5 | VT_LOW, through a two-stage synchroniser |
| 7:6 | state: 0 idle or power-down, 2 acquire, 3 track |

The register file, the FLD, the mode decoding and the divider codes are built. Their cocotb tests in Icarus cover the FLD and the registers, including a check for unknown outputs during and after reset. The following functions are not built yet:

- band search (BAND is 8 unless BAND_OVR is enabled, and STATUS bit 2 is always 0)
- start-up sequencer (VT_HOLD is always low, and the loop starts acquisition directly after reset)
- loss-of-lock detection (STATUS bit 3 and LOL_COUNT are always 0)
- PW calibration (PW_TABLE keeps what is written to it)

Note that STATUS bit 0 is the FLD decision. It is not a phase-lock detector.

## Operation

### Channel selection

The divide-by-2 output feeds the sampler and a divide-by-2/3 prescaler. A pulse-swallow counter divides the prescaler output so that FB gives one pulse every N = 2P + S divide-by-2 cycles, and N = k. pll_ctrl derives P and S from CHANNEL.

| k | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| ring (GHz) | 1.6 | 1.8 | 2.0 | 2.2 | 2.4 | 2.6 | 2.8 | 3.0 |
| P, S | 4, 0 | 4, 1 | 5, 0 | 5, 1 | 6, 0 | 6, 1 | 7, 0 | 7, 1 |

A write to CHANNEL raises SYNC for one reference cycle, which restarts the counter and clears the PFD, and the FLD starts again with FLL_EN high. Until the band search exists, the band for the channel must be written to BAND_OVR. The bands that hold each channel are listed under the oscillator.

### Frequency loop

The PFD compares REF_D with FB. Its UP and DN outputs carry only the difference between the two flip-flop outputs, and with DZ_EN high they are shortened by a dead zone that acts on |T_UP − T_DN|. The dead zone must exceed half a divide-by-2 period at k = 8 plus 0.2 ns left between the divider and sampler paths, which is 0.83 ns. It measures 1.09 ns at tt, 1.40 ns at slow and 0.84 ns at fast. fll_cp pumps about 0.55 mA for the length of UP or DN while EN (FLL_EN) is high, and it is off and at high impedance while EN is low.

### Frequency-lock detector and handoff

The window comparator reports WIDE when |T_UP − T_DN| exceeds 0.5 ns + 0.2 ns × WIN, and LEAD when the reference edge came first. Both are registered once per reference cycle and are stable around each REF_D rising edge, where pll_ctrl samples them. WIN follows WIN_L while FLL_EN is high and WIN_U while it is low.

| parameter | register | default | window |
|---|---|---|---|
| εL | WIN_L | 4 | 1.3 ns |
| εU | WIN_U | 10 | 2.5 ns |
| M | FLD_M | 64 cycles | |
| K | FLD_K | 8 cycles | |

FLL_EN falls at the REF_D edge that samples the M-th consecutive cycle without WIDE, and rises at the K-th consecutive cycle with WIDE. Because the time difference stayed within ±εL over M − 1 cycles, the relative frequency error at handoff is at most 2εL / ((M − 1) · Tref), which is 0.41 % with the defaults. This must lie inside the core loop's capture range. We have not checked that yet, because the edge-by-edge model does not exist yet.

In the cosimulation check (benches/cosim/check.spice) with FLD_M = 16, the handoff came on the 16th quiet cycle at tt, slow and fast, and FLL_EN fell 0.18 to 0.22 ns after the REF_D edge.

### Modes

| CTRL mode | name | SS_EN | DZ_EN | FLL_EN | PD |
|---|---|---|---|---|---|
| 0 | normal | 1 | 1 | from the FLD | 0 |
| 1 | FLL-only | 0 | 0 | 1 | 0 |
| 2, 3 | power-down | 0 | 0 | 0 | 1 |

In normal mode the core loop is always active and the FLD decides whether the frequency loop acts with it. FLL-only mode turns the sampler's pulse off and runs the frequency loop alone without the dead zone. Power-down turns off the bias cell and with it every block that draws a bias current, and the registers keep their contents. A channel change is a write to CHANNEL in normal mode.

### Start-up and acquisition (not built yet)

The sequencer, band search and acquisition come with the rest of pll_ctrl. They must follow these rules, which include the fixes of the plan's reviews.

- Each band-search decision starts with SYNC, so LEAD gives the sign of the frequency error from the first cycle. Four successive-approximation decisions on the majority of LEAD over 64 cycles are followed by a comparison of the final band with its neighbour, which keeps the band that takes longer to reach WIDE. Bands 0 and 15 are tested too.
- Acquisition runs with FLL_EN high until the FLD hands off. If VT_HIGH or VT_LOW holds for 32 cycles, BAND steps by one toward that rail and acquisition restarts.
- The 3 µs acquisition timer is held while the FLD is counting quiet cycles, so a large FLD_M (up to 255) never turns a good acquisition into a timeout. On a timeout with neither VT flag high, the step direction is taken from LEAD.
- A search failure is reported only when the step would leave bands 0 to 15. The status then shows it and the loop holds FLL-only mode.
- Loss of lock counts K cycles with WIDE within any 2K cycles, so a core loop locked on the wrong harmonic is caught. It restores FLL_EN, sets a sticky flag and counts the event in LOL_COUNT.

## Oscillator

The ring has four interpolating CML stages. Each stage holds an amplifier pair and a latch pair on a shared load, and the frequency rises as current moves from the latch tail to the amplifier tail. vco_tune sets both tails. A 4-bit band DAC adds amplifier current and removes latch current with each step, and a degenerated pair steers a further share with VTUNE. The pair is fully steered below about 0.75 V and above about 1.95 V, so the tuning current is clamped and the frequency is monotonic for any VTUNE from 0 V to VDDA.

Band edges in GHz at VTUNE = 0.9 V and 1.7 V, ring bench on the schematic (benches/ring.spice):

| band | tt 0.9 V | tt 1.7 V | slow 0.9 V | slow 1.7 V | fast 0.9 V | fast 1.7 V |
|---|---|---|---|---|---|---|
| 0 | 1.085 | 1.865 | 0.948 | 1.423 | 1.286 | 2.407 |
| 1 | 1.492 | 2.175 | 1.265 | 1.689 | 1.799 | 2.776 |
| 2 | 1.841 | 2.437 | 1.542 | 1.916 | 2.231 | 3.089 |
| 3 | 2.135 | 2.661 | 1.780 | 2.109 | 2.598 | 3.359 |
| 4 | 2.381 | 2.852 | 1.977 | 2.273 | 2.903 | 3.595 |
| 5 | 2.594 | 3.025 | 2.152 | 2.420 | 3.171 | 3.813 |
| 6 | 2.780 | 3.184 | 2.304 | 2.551 | 3.403 | 4.014 |
| 7 | 2.943 | 3.333 | 2.436 | 2.672 | 3.610 | 4.207 |
| 8 | 3.079 | 3.468 | 2.543 | 2.774 | 3.788 | 4.386 |
| 9 | 3.214 | 3.609 | 2.653 | 2.884 | 3.959 | 4.572 |
| 10 | 3.339 | 3.747 | 2.755 | 2.991 | 4.119 | 4.756 |
| 11 | 3.459 | 3.886 | 2.851 | 3.095 | 4.273 | 4.942 |
| 12 | 3.573 | 4.020 | 2.942 | 3.197 | 4.419 | 5.127 |
| 13 | 3.685 | 4.161 | 3.032 | 3.299 | 4.563 | 5.319 |
| 14 | 3.796 | 4.304 | 3.121 | 3.402 | 4.705 | 5.520 |
| 15 | 3.905 | 4.455 | 3.208 | 3.505 | 4.846 | 5.749 |

| corner | range (GHz) | smallest overlap of neighbours |
|---|---|---|
| tt | 1.085 to 4.455 | 47.8 % |
| slow | 0.948 to 3.505 | 33.2 % |
| fast | 1.286 to 5.749 | 54.3 % |

The range was also run at the crossings (band 0 at 0.9 V and band 15 at 1.7 V). With ss and wcs at −40 °C and 2.375 V it is 0.80 to 3.61 GHz, and with ff and bcs at 125 °C and 2.375 V it is 1.49 to 5.51 GHz. The second case still covers 1.6 GHz, but with less than the 10 % margin (1.45 GHz). With mixed process and passive corners the range was 1.19 to 4.35 GHz (ss, bcs, 125 °C) and 1.03 to 4.51 GHz (ff, wcs, −40 °C).

Bands that hold each channel inside the VTUNE window, from the table above:

| k | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| tt | 0, 1 | 0, 1 | 1, 2 | 2, 3 | 2 to 4 | 3 to 5 | 4 to 6 | 5 to 7 |
| slow | 1, 2 | 2, 3 | 3, 4 | 4, 5 | 5, 6 | 7, 8 | 9, 10 | 11, 12 |
| fast | 0 | 0, 1 | 0, 1 | 0, 1 | 0 to 2 | 1 to 3 | 2, 3 | 2 to 4 |

The bands are not evenly spaced in log frequency. At tt band 0 is 72 % wide over the window and bands 8 and 15 are 13 to 14 % wide, and the top steps are about 3 % apart. The channels therefore use only the lower half of the codes at tt and fast.

| figure | tt | slow | fast |
|---|---|---|---|
| Kvco/f at VMID, band 0 (%/V) | 69 | 49 | 90 |
| Kvco/f at VMID, band 8 (%/V) | 16 | 11 | 22 |
| Kvco/f at VMID, band 15 (%/V) | 17 | 11 | 24 |
| drift, band 8 at VMID, −40 °C against 27 °C (%) | −1.1 | −2.0 | −1.4 |
| drift, band 8 at VMID, 125 °C against 27 °C (%) | +0.4 | −0.2 | +1.4 |
| PH swing, single-ended (V) | 0.35 | 0.44 | 0.25 |

Drift is from the ring_core bench on the schematic (benches/ring_core.spice), and Kvco/f is from the vco_tune and ring benches on the schematic (benches/vco_tune.spice, benches/ring.spice).

Phase spacing was measured on the spacing bench on the schematic (benches/spacing.spice) at the slow corner and 3.0 GHz, with the kit's mismatch drawn in 10 seeded samples. The largest error of an adjacent spacing from 45° was 0.91 to 1.98° over the samples, against the 3° of the specification (Phase spacing), which applies to the extracted ring. Every switching pair is built from four separate HBT instances, and every stage sees the same load (two phase buffers and either the divider tap or a dummy tap with 30 fF).

## Core loop

The filter was sized for a crossover of 5 MHz and ζ = 0.9 at tt, with βcp·Kvco ≈ 2.4·10⁴ A/(V·s) and C2 = C1/16. In the model's sampled-data form, bandwidth stays within 3 to 8 MHz while the loop gain stays between 0.57 and 1.70 of that value.

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| R1 (kΩ) | 2.586 | 2.892 | 2.313 | benches/loop_filter.spice |
| C1 (pF) | 40.07 | 44.08 | 36.07 | benches/loop_filter.spice |
| C2 (pF) | 2.536 | 2.787 | 2.286 | benches/loop_filter.spice |
| fz / fp (MHz) | 1.54 / 25.8 | 1.25 / 21.0 | 1.91 / 32.0 | benches/loop_filter.spice |
| gm of gm_cp (µS) | 171.8 | 138.2 | 200.1 | benches/gm_cp.spice |
| charge per 1 ns pulse (fC/V) | 178.9 | 156.7 | 200.3 | benches/gm_cp.spice |
| sampler slope behind the real div2, 1.5 GHz (V/rad) | 0.47 | 0.44 | 0.48 | scratch runs of benches/sspd.spice |
| βcp with a 1 ns pulse (µA/rad) | 8.4 | 6.9 | 9.6 | slope × charge / 10 ns |
| τpul at PW = 8 (ns) | 1.036 | 1.044 | 1.020 | benches/pulser.spice |

All are block benches on the schematic. The phase is that of the divide-by-2 output.

The chain from div2 to gm_cp was run as a whole on the core_gain bench on the schematic (benches/core_gain.spice). It holds the real bias, ref_buffer, div2 with the prescaler as its load, sspd, pulser at PW = 8 and gm_cp, with OUT held at 1.3 V. div2 is driven at 3.0 GHz plus 12.5 MHz, so the sampling edge walks once round the divide-by-2 cycle in 16 reference cycles, and βcp is the slope of the charge per reference cycle at its zero. Kvco/f is that of the band which holds 3.0 GHz at each point, from scratch runs of ring_core and vco_tune with the real bias. The product βcp·Kvco/f is given relative to tt at 27 °C.

| point | band | Kvco/f (%/V) | βcp (µA/rad) | slope (V/rad) | τpul (ns) | product |
|---|---|---|---|---|---|---|
| tt, −40 °C | 7 | 20.8 | 2.64 | 0.44 | 1.26 | 1.03 |
| tt, 27 °C | 7 | 16.4 | 3.26 | 0.46 | 1.09 | 1.00 |
| tt, 125 °C | 7 | 12.6 | 2.95 | 0.51 | 0.97 | 0.70 |
| slow | 10 | 11.4 | 2.82 | 0.43 | 1.14 | 0.60 |
| fast | 4 | 29.1 | 3.19 | 0.51 | 1.05 | 1.74 |
| slow, −40 °C | 10 | 19.7 | 2.71 | 0.31 | 1.51 | 1.00 |
| fast, 125 °C, 2.375 V | 4 | 18.2 | 2.64 | 0.55 | 0.79 | 0.90 |

In the chain βcp is about 0.4 of the 8.4 µA/rad taken from the block figures, because the gm_cp output is still settling during the pulse after the held input steps at the sampling edge. Its charge gain there is 70 fC/V at tt against 179 fC/V with static hold inputs. βcp stays within 0.81 to 1.00 of its tt value at every point, so the spread of the product comes mostly from Kvco/f, and its fast end from the low band that holds 3.0 GHz there. Read βcp to about 5 %, because the zero is fitted through samples 22.5° apart.

In the settling run of the loop bench on the schematic (benches/loop.py), which has a behavioural ring and dividers and every other block on transistors, the loop at tt handed off at 215.5 ns and locked with a drift of 0.24 ps over the last 20 reference cycles. At the end of the 80-cycle run the drift was still 24.7 ps at slow, where the loop gain at the band that holds 3.0 GHz is about 0.6 of tt, and 2.76 ps at fast.

## Blocks

Supply currents are at tt. Currents of the blocks that take a bias input include their own 20 µA, which the bias figure also counts, so the column must not be summed.

| cell | function | VDDA (mA) | VDDD (mA) | MOS | HBT |
|---|---|---|---|---|---|
| bias | ΔVbe/R reference with start-up, eight 20 µA PTAT outputs, VMID, VTH_HI, VTH_LO | 0.456 (0.295 own) | | 33 | 4 |
| vco_tune | V-to-I, 4-bit band DAC, VT_HOLD switch | 0.23 to 0.55 (band 0 to 15) | | 38 | 0 |
| ring_core | four CML stages, eight phase buffers, divider tap and three dummy taps | 15.3 with vco_tune (band 8) | | 23 | 144 |
| div2 | CML master-slave divide-by-2 | 2.13 | | 6 | 16 |
| prescaler | CML divide-by-2/3 with 1.2 V output | 1.45 | 0.29 | 25 | 32 |
| swallow_counter | program and swallow counter | | 0.203 (1.2 GHz clock) | 236 | 0 |
| ref_buffer | reference receiver with 1.2 V and 2.5 V copies | 0.121 | 0.024 | 18 | 0 |
| pfd | tri-state PFD with dead zone | | 0.049 | 118 | 0 |
| window_comp | WIDE and LEAD once per reference cycle | | 0.023 | 128 | 0 |
| fll_cp | 0.55 mA frequency pump | 0.041 idle, 0.55 while pumping | | 24 | 0 |
| vtune_monitor | VTUNE window comparators | 0.088 | below 0.001 | 25 | 0 |
| pulser | pulse after the sampling edge, width set by PW | 0.172 | | 25 | 0 |
| sspd | track-and-hold phase detector | none static | | 6 | 0 |
| gm_cp | differential gm onto VTUNE during PULSE | 0.168 | | 24 | 0 |
| loop_filter | R1, C1 and C2 | | | 0 | 0 |
| level_up | 1.2 V to 2.5 V shifter, 14 in pll_top | below 0.001 | below 0.001 | 10 each | 0 |

`pll_top` holds 868 MOS and 196 HBT in all. `pll_ctrl` is logic and has not been simulated on transistors.

### bias

Block bench on the schematic (benches/bias.spice).

| figure | tt | slow | fast |
|---|---|---|---|
| output current at the corner temperature (µA) | 20.04 | 23.97 | 17.30 |
| VMID (V) | 1.302 | 1.318 | 1.283 |
| VTH_HI / VTH_LO (V) | 1.756 / 0.853 | 1.777 / 0.864 | 1.731 / 0.841 |
| VMID change over −40 to 125 °C (mV p-p) | 7.6 | 7.5 | 17.6 |
| output current change over VDDA 2.375 to 2.625 V (%) | 2.06 | 2.05 | 2.32 |
| start-up after a 2 µs VDDA ramp (µs) | 2.06 | 2.03 | 2.12 |
| VMID preset of 45 pF through 3 kΩ, up / down (ns) | 885 / 859 | 913 / 859 | 880 / 885 |

With PD high the outputs carry under 1 nA and the cell draws under 0.1 µA.

### vco_tune

Block bench on the schematic (benches/vco_tune.spice).

| figure | tt | slow | fast |
|---|---|---|---|
| VDDA current, band 0 to 15 at VMID (mA) | 0.23 to 0.55 | 0.30 to 0.71 | 0.18 to 0.44 |
| VT_HOLD preset of 45 pF from 2.5 V to VMID + 10 mV, 1 kΩ source (ns) | 365 | 471 | 301 |

### ring_core

Block bench on the schematic (benches/ring_core.spice), band 8 with VTUNE at VMID.

| figure | tt | slow | fast |
|---|---|---|---|
| frequency (GHz) | 3.26 | 2.69 | 4.06 |
| PH swing, single-ended (V) | 0.35 | 0.44 | 0.25 |
| DIV tap swing, single-ended (V) | 0.37 | 0.49 | 0.26 |
| VDDA current with vco_tune (mA) | 15.3 | 18.8 | 12.2 |
| highest HBT Vce (V) | 0.93 | 0.89 | 0.94 |

The phase swing at fast misses the 0.3 V floor of the CML levels, and the tap swing misses it at fast and exceeds 0.45 V at slow.

### div2

Block bench on the schematic (benches/div2.spice), loaded by the sampler estimate and the real prescaler.

| figure | tt | slow | fast |
|---|---|---|---|
| divides correctly, input (GHz) | 1.2 to 8 | 1.2 to 8 | 1.2 to 8 |
| output swing, single-ended (V) | 0.37 | 0.46 | 0.32 |
| zero-crossing slope at 1.5 GHz out (V/ps) | 0.0118 | 0.0133 | 0.0109 |
| VDDA current (mA) | 2.13 | 2.46 | 1.93 |
| highest HBT Vce (V) | 1.16 | 1.09 | 1.21 |
| self-oscillation with no input (GHz, input-equivalent) | 13.0 | 10.4 | 16.2 |

8 GHz is the top of the sweep. The swing is 0.46 V at slow and 0.47 V at fast, 125 °C and 2.375 V, above the 0.45 V of the CML levels, and 0.29 V at slow and −40 °C, below their 0.3 V.

### prescaler

Block bench on the schematic (benches/prescaler.spice).

| figure | tt | slow | fast |
|---|---|---|---|
| divides by 2 and by 3, input (GHz) | 0.8 to 3.6 | 0.8 to 3.6 | 0.8 to 3.6 |
| latest MC change after CLKO rising (ns) | 0.46 at 2.35 GHz | 0.59 at 1.85 GHz | 0.31 at 2.9 GHz |
| CLKO rise / fall, 10 to 90 % (ps) | 104 / 135 | 113 / 186 | 100 / 117 |
| VDDA / VDDD current (mA) | 1.45 / 0.29 | 1.66 / 0.27 | 1.33 / 0.30 |
| highest HBT Vce (V) | 1.16 | 1.18 | 1.22 |

3.6 GHz is the top of the sweep. The crossing runs are not reported.

### swallow_counter

Block bench on the schematic (benches/swallow_counter.spice), with a behavioural divide-by-2/3 in the bench.

| figure | tt | slow | fast |
|---|---|---|---|
| clock rate in the bench (GHz) | 1.20 | 0.95 | 1.45 |
| FB period errors over k = 8 to 15 | 0 | 0 | 0 |
| first FB after SYNC not N cycles later | 0 | 0 | 0 |
| CLK to FB / CLK to MC rising (ns) | 0.227 / 0.232 | 0.315 / 0.319 | 0.161 / 0.163 |
| VDDD current (µA) | 203 | 149 | 266 |

### ref_buffer

Block bench on the schematic (benches/ref_buffer.spice), REF from 50 Ω with 100 ps edges.

| figure | tt | slow | fast |
|---|---|---|---|
| REF to REF_D delay, rising (ps) | 151 | 204 | 118 |
| REF to REF_A delay, rising (ps) | 707 | 1034 | 515 |
| REF_A 20 to 80 % rise (ps) | 57 | 80 | 43 |
| VDDA / VDDD current (µA) | 121 / 24 | 111 / 22 | 135 / 26 |

The REF_A edge misses its 60 ps target at slow (80 ps) and at fast, 125 °C and low supply (65 ps).

### pfd

Block bench on the schematic (benches/pfd.spice).

| figure | tt | slow | fast |
|---|---|---|---|
| dead zone, UP / DN (ns) | 1.092 / 1.094 | 1.397 / 1.399 | 0.839 / 0.840 |
| UP width at 0.25 ns lead, DZ_EN low (ns) | 0.286 | 0.296 | 0.279 |
| UP_RAW width at zero error, the reset pulse (ns) | 0.555 | 0.785 | 0.403 |
| output of the wrong sign (ns) | 0 | 0 | 0 |
| VDDD current (µA) | 48.5 | 46.7 | 51.0 |

### window_comp

Block bench on the schematic (benches/window_comp.spice), driven by the pfd.

| figure | tt | slow | fast |
|---|---|---|---|
| WIN = 4 window, REF leading / lagging (ns) | 1.35 / 1.25 | 1.65 / 1.55 | 1.05 / 0.95 |
| WIN = 10 window, REF leading / lagging (ns) | 2.45 / 2.45 | 3.15 / 3.05 | 1.95 / 1.95 |
| WIDE or LEAD errors, output changes near a REF edge | 0 | 0 | 0 |
| VDDD current (µA) | 23.4 | 22.4 | 24.8 |

Windows are read in 0.1 ns steps. Against the targets of 1.3 and 2.5 ns the spread is about +23 % at slow and −23 % at fast. At slow and −40 °C it is +31 % and +28 %, outside the ±25 % aim.

### fll_cp

Block bench on the schematic (benches/fll_cp.spice), OUT held at 1.3 V.

| figure | tt | slow | fast |
|---|---|---|---|
| up / down current (mA) | 0.545 / 0.535 | 0.544 / 0.552 | 0.546 / 0.515 |
| up−down mismatch (%) | 1.7 | −1.4 | 5.8 |
| charge of a 0.3 ns pulse, up / down (fC) | 274 / 242 | 136 / 176 | 288 / 243 |
| charge step on EN, and charge with EN low (fC) | below 0.001 | below 0.001 | below 0.001 |
| OUT compliance for 10 % current change (V) | 0.24 to 2.30 | 0.26 to 2.14 | 0.24 to 2.44 |
| leakage with EN low, OUT 0.9 to 1.7 V (nA) | 0.003 | 2.6 | 0.000 |
| VDDA current, idle (µA) | 40.7 | 40.4 | 41.2 |

### vtune_monitor

Block bench on the schematic (benches/vtune_monitor.spice).

| figure | tt | slow | fast |
|---|---|---|---|
| VT_HIGH on / off (V) | 1.753 / 1.731 | 1.753 / 1.728 | 1.753 / 1.732 |
| VT_LOW on / off (V) | 0.848 / 0.870 | 0.848 / 0.872 | 0.849 / 0.868 |
| decision time at 100 mV overdrive, high / low (ns) | 5.7 / 3.9 | 6.2 / 4.8 | 5.4 / 3.2 |
| VDDA current (µA) | 88 | 87 | 90 |

The cell has an IB port after VT_LOW, fed from the bias output IB_MON.

### pulser

Block bench on the schematic (benches/pulser.spice), with the bias cell supplying IB.

| figure | tt | slow | fast |
|---|---|---|---|
| τpul at PW = 0 / 8 / 15 (ns) | 0.689 / 1.036 / 1.332 | 0.634 / 1.044 / 1.380 | 0.738 / 1.020 / 1.265 |
| step per code, min / max (ps) | 41.4 / 44.5 | 47.4 / 53.4 | 34.3 / 36.2 |
| REF_A to PULSE start (ps) | 370 | 525 | 274 |
| margin to the REF_A falling edge (ns) | 3.30 | 3.09 | 3.46 |
| pulse area with SS_EN low (ps) | 2.8 | 4.4 | 1.9 |
| VDDA current, with IB (µA) | 172 | 193 | 158 |

The ramp is compared with a threshold made by a copy of IB in an rppd resistor, so ramp current and threshold follow the same PTAT current and τpul tracks R·C. The width is meant to stay flat over temperature, because the sampler slope does not rise with temperature while Kvco/f falls with it. At tt, τpul at PW = 8 is 1.215 ns at −40 °C and 0.898 ns at 125 °C (+17 % and −13 % on 27 °C), and the cause of this residue is not known. VREF is no longer connected inside the cell and may stay on VMID. The start delay is later than the 0.3 ns aim, most of all at slow.

### sspd

Block bench on the schematic (benches/sspd.spice), input from a CML pair with 400 Ω loads at 1.5 GHz, REF_A with 80 ps edges.

| figure | tt | slow | fast |
|---|---|---|---|
| S-curve slope at the locking zero (V/rad) | 0.55 | 0.49 | 0.67 |
| same, behind the real div2 (V/rad) | 0.47 | 0.44 | 0.48 |
| held differential, peak to peak (mV) | 672 | 739 | 594 |
| common-mode pedestal (mV) | −33.7 | −20.6 | −53.5 |
| differential kick on the input (mV) | 39.6 | 32.3 | 48.7 |

The slope is about a third of the 1.7 V/rad first estimate, because the tracking time constant of the div2 load and the switch limits it. Differential droop over 9 ns is below 0.01 mV.

### gm_cp

Block bench on the schematic (benches/gm_cp.spice), OUT held at 1.3 V, 1 ns pulses.

| figure | tt | slow | fast |
|---|---|---|---|
| gm (µS) | 171.8 | 138.2 | 200.1 |
| charge gain (fC/V) | 178.9 | 156.7 | 200.3 |
| gain at ±0.3 V against small signal (%) | 71 | 80 | 64 |
| static input offset, systematic (mV) | 1.5 | 1.5 | 1.6 |
| charge at zero input (fC) | −1.10 | −0.73 | −1.43 |
| OUT compliance for 10 % change (V) | 0.32 to 2.08 | 0.38 to 1.86 | 0.28 to 2.26 |
| leakage with PULSE low, OUT 0.9 to 1.7 V (pA) | 0.001 | 6.9 | 0.006 |
| disturbance of the hold nodes (mV) | 0.26 | 0.27 | 0.26 |
| VDDA current (µA) | 168 | 167 | 169 |

The degeneration resistor R1 is rppd 1 µm × 10 µm. Compliance and the hold-node disturbance were measured with the earlier 40 µm R1 and have not been rerun.

### loop_filter

Block bench on the schematic (benches/loop_filter.spice). The figures are in the core loop table. R1 is rppd, and C1 is exactly 16 units of the C2 cap_cmim, so fp/fz stays at 16.8 at every corner. The MIM area is about 0.028 mm².

### level_up

Block bench on the schematic (benches/level_up.spice), A from 200 Ω with 50 ps edges, Y into 20 fF.

| figure | tt | slow | fast |
|---|---|---|---|
| delay, rising / falling (ps) | 260 / 572 | 408 / 864 | 178 / 392 |
| output width for a 300 ps input pulse (ps) | 567 | 427 | 505 |
| output width for a 250 ps input pulse (ps) | 487 | 76 | 448 |

## Simulation notes

These apply to decks that include `pll_top`.

- The ring rests at its balance point after the operating point and does not start by itself. A short differential current pulse across the divider tap or a phase pair starts it (the benches use 0.5 mA for 40 ps). An `.ic` on the ring stage nodes made the operating point end in NaN at 125 °C.
- The bias cell needs up to 300 Newton iterations from the all-zero start, so `.option itl1=400` lets it converge directly. A deck with the whole of `pll_top` on transistors has ended in NaN at its operating point, and the cause inside the cells has not been found.
- The divider latches can lose the time step when a simulation starts at their balanced point with steps above 10 ps. Cap the step or preset the master latch.
- The pulser prints "dynamic gmin stepping failed" and then converges, and its first pulse after the operating point is short while the bottom plates of the unused capacitor units settle.

## Known limitations

- Kvco/f at VMID is 69 %/V in band 0 against 16 to 17 %/V in bands 8 and 15 at tt, and it is about 3 times larger at the 1.6 GHz channel than at 3.0 GHz, because the DAC steps are linear in current while the ring is steep at low current. τpul spans only about 2:1 over the PW codes, so the PW table can absorb at most that much of it.
- The band that holds 3.0 GHz moves with process, so Kvco/f at 3.0 GHz is about 10 %/V at slow and 27 to 40 %/V at fast. On the core_gain bench the product βcp·Kvco/f at 3.0 GHz spans 0.60 (slow) to 1.74 (fast) of its tt value, and the loop had not settled within 80 reference cycles at slow.
- The sampler slope is 0.47 V/rad at tt behind the real div2, about a third of the first estimate. gm_cp was raised to 172 µS for loop gain, but in the chain its output is still settling during the pulse, so βcp is 3.26 µA/rad at tt. The expected rise of the slope at lower channels has not been simulated.
- The phase swing is 0.25 V at fast, below the 0.3 V floor of the CML levels. The div2 output swings 0.29 to 0.47 V over the crossings.
- At ff, bcs, 125 °C and 2.375 V, band 0 starts at 1.49 GHz, which covers 1.6 GHz with less than the 10 % margin.
- level_up falls 0.3 to 0.46 ns later than it rises, so every UP and DN pulse is widened by that much (both sides use the same cell, so they match). A 0.25 ns pulse is mostly lost at slow.
- fll_cp delivers 80 to 150 fC per pulse beyond current times width, so its charge is not proportional to width below about 1 ns. Up and down currents differ by 5.8 % at fast.
- gm_cp gives −1.1 fC per pulse at zero input, which moves the lock point by about 13 mrad of divide-by-2 phase. Its charge gain is 0 to 13 % above gm × 1 ns.
- The REF_A edge is 80 ps at slow and 65 ps at fast, 125 °C and low supply, against 60 ps. REF_A lags REF_D by 0.40 to 0.83 ns over the corners, so the divider path must match the REF_A delay of the same corner.
- The window_comp windows spread by +23 % at slow and −23 % at fast, and by +31 % at slow and −40 °C. The dead zone moves the same way, so it stays between 0.84 and 0.90 of the WIN = 4 window.
- LEAD is an arbiter for errors under about 0.1 ns. window_comp has no reset, and its outputs are unknown until the first edge pair has passed.
- The prescaler's MC timing was measured up to 2.35, 1.85 and 2.9 GHz at tt, slow and fast. That covers the ring's top frequency halved (2.23, 1.75 and 2.87 GHz) but not the 10 % margin above it. The counter bench ran at 1.45 GHz at fast, only 1 % above the ring's top divided by 4.
- swallow_counter supports P = 4 to 7 only.
- VTH_HI is an unbuffered node and may only drive gates.
- τpul at PW = 8 still moves by +17 % and −13 % between −40 and 125 °C at tt, although its R·C law should hold it flat. About 0.2 ns of τpul is fixed gate delay. The crossing corners have not been rerun with this law.
- Only the phase spacing bench draws mismatch. Offsets of gm_cp, vtune_monitor and bias are systematic only.
- Band search, start-up sequencer, loss-of-lock detection and PW calibration are not built. STATUS lock is the FLD decision alone.
- Nothing is drawn or extracted, and random jitter and phase noise are not estimated.

# pll_ctrl through the stock flow

The control logic (rtl/pll_fld.sv and rtl/pll_ctrl.sv) is synthesised, placed and routed by the kit's stock OpenROAD flow for ihp-sg13g2. One script, flow/run.sh, clears build/flow, runs the flow's `finish` target there with two threads, and then prints the figures that flow/report.py reads from the final reports. `make flow` runs the script, and so does the flow bench of signoff/pll.toml, whose setup_slack, hold_slack and route_violations rows judge its figures. The script needs only the installed tools, `$PDK_ROOT` and `$FLOW_HOME`, and it gives the flow a home folder under build/flow when HOME is empty.

The script exits non-zero and prints no figure when the flow fails, when a report is missing, or when a line it needs cannot be read. The slacks are the worst over the slow and fast corners, and the violation count is the last iteration's count in the detailed router's log, which must match the number of entries in its DRC report.

## Flow settings

The configuration is flow/config.mk. The settings that differ from the platform's defaults are listed below.

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the SystemVerilog is read as in `make rtl` |
| CORNERS | slow fast (sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C) | every repair and report covers both corners |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | repair aims past zero |
| CORE_UTILIZATION, PLACE_DENSITY | 55 %, 0.65 | detailed routing took 344 to 398 s here against 469 s at 40 %, with slacks within 0.05 ns |
| MAKE_TRACKS | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 | the platform's own tracks miss the cells' grid |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fanout limit of 8 also binds the clock tree |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | timing repair runs after the SDC is read again with the tree built |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells are left out |
| POST_FINAL_REPORT_TCL | flow/final.tcl | writes the per-corner checks, power, cell count and area to 6_corners.rpt |

## Constraints

flow/pll_ctrl.sdc clocks the logic with REF_D at 100 MHz (10 ns), with 0.1 ns of setup and 0.05 ns of hold uncertainty and a 5 % derate (`set_timing_derate -early 0.95` and `-late 1.05`) on cells and nets. Every port delay counts from the REF_D edge at the `ref_d` port, because the analog blocks and the integrator's registers see that net without pll_ctrl's clock tree.

| ports | delay max / min (ns) | driver or load | basis |
|---|---|---|---|
| addr, wdata, we | 3.0 / 0 in | sg13g2_buf_4 | the integrator's registers on REF_D |
| rdata | 3.0 / 0 out | 20 fF | the integrator's registers, so the read mux keeps 4 ns |
| wide, lead | 6.0 / 2.0 in | sg13g2_inv_1 | the lead_setup and wide_setup rows (at least 4 ns before the next edge) |
| vt_high, vt_low, rst_n | 2 ns bound, no hold check | sg13g2_inv_1 | asynchronous, into two-stage synchronisers |
| band, pw, fll_en, ss_en, vt_hold, pd | 2.0 / 0 out | 40 fF | level_up (0.13 ns at slow), acted on at the next REF edge |
| win, p, s, sync, dz_en | 2.0 / 0 out | 20 fF | window_comp, swallow_counter and pfd, at the next REF edge |

The first flow run gave the window inputs 9 ns, from the 1 ns that lead_setup held then, and failed setup by 2.16 ns at slow. The failure note on the WIDE and LEAD setup in the first flow run gives the path and the fix.

## Results

The figures come from `signoff sim signoff/pll.toml flow`, run with an empty HOME and CI=true at commit b614931. They are from the routed layout with the flow's own OpenRCX extraction. The power is OpenSTA's estimate at its default switching activity, since no simulated activity is read.

| figure | slow | fast | row |
|---|---|---|---|
| setup slack (ns) | 0.464 | 1.850 | setup_slack ≥ 0: 0.464, met |
| hold slack (ns) | 0.315 | 0.104 | hold_slack ≥ 0: 0.104, met |
| detailed routing violations | 0 | | route_violations ≤ 0: met |
| power at 100 MHz, estimate (mW) | 2.44 | 3.75 | |

The worst setup path runs from addr[3] through the read mux to rdata[3] at slow. The worst path from `wide` keeps 0.95 ns at slow behind 3.2 ns of logic. The worst hold path is between two stages of the WIDE history at fast.

The routed block holds 1,586 cells (fill cells left out) of 26,135 µm² on a die of 241.4 by 241.4 µm.

## Run time

The run above took 10.2 minutes of wall time and 15.6 core-minutes of user and system time, on the 8-core machine while other jobs kept it loaded (load average near 8.5). Detailed routing took 398 s of that, global routing with its design and timing repair 59 s, and the clock tree with its repair 18 s. The router starts with 665 violations and clears them in five iterations. An identical earlier run took 8.5 minutes and 13.4 core-minutes, and a run at 40 % utilisation took 10.6 minutes and 16.3 core-minutes, so the load on the machine moves the time by about a fifth. The script run from a fresh clone of commit 95be47c with an empty HOME and CI=true gave the same figures in 12.4 minutes and 16.4 core-minutes at a load average near 9.3. The flow bench allows 30 minutes, because on a 2-core machine the flow's two threads share the cores with the ngspice benches. The CPU budget of the architecture gives the logic and flow benches 10 core-minutes together, so the flow alone is over that line.

## Not covered

The flow's `make lvs` fails as installed and was not run, and no DRC deck was run on the GDS. The violation figure is that of OpenROAD's detailed router.

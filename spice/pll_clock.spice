* ring, divide-by-2 and divider of the PLL

.subckt pll_clock VDDA VDDD VSS ITUNE_A ITUNE_L IB_RING IB_DIV IB_PRE P0 P1 P2 S SYNC
+ PH0_P PH0_N PH1_P PH1_N PH2_P PH2_N PH3_P PH3_N
+ PH4_P PH4_N PH5_P PH5_N PH6_P PH6_N PH7_P PH7_N HALF_P HALF_N FB

* OSCILLATOR
xring VDDA VSS ITUNE_A ITUNE_L IB_RING PH0_P PH0_N PH1_P PH1_N PH2_P PH2_N PH3_P PH3_N
+ PH4_P PH4_N PH5_P PH5_N PH6_P PH6_N PH7_P PH7_N tap_p tap_n ring_core

* DIVIDERS
* The divide-by-2 drives both the sampler and the prescaler, so the sampling
* path and the divider path share its delay.
xdiv2 VDDA VSS tap_p tap_n HALF_P HALF_N IB_DIV div2
xpre VDDA VDDD VSS HALF_P HALF_N mc pre_clk IB_PRE prescaler
xcount VDDD VSS pre_clk P0 P1 P2 S SYNC mc FB swallow_counter
.ends

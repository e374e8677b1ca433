* analog part of the PLL, every leaf cell wired

.subckt pll_analog VDDA VDDD VSS REF
+ BAND0 BAND1 BAND2 BAND3 PW0 PW1 PW2 PW3 FLL_EN SS_EN VT_HOLD PD
+ WIN0 WIN1 WIN2 WIN3 P0 P1 P2 S SYNC DZ_EN
+ WIDE LEAD VT_HIGH VT_LOW REF_D VTUNE
+ PH0_P PH0_N PH1_P PH1_N PH2_P PH2_N PH3_P PH3_N
+ PH4_P PH4_N PH5_P PH5_N PH6_P PH6_N PH7_P PH7_N

* BIAS
xbias VDDA VSS PD ib_ring ib_vt ib_div ib_pre ib_fcp ib_pul ib_gm ib_mon vmid vth_hi vth_lo bias

* OSCILLATOR
xtune VDDA VSS VTUNE BAND0 BAND1 BAND2 BAND3 VT_HOLD vmid ib_vt itune_a itune_l vco_tune

* RING AND DIVIDERS
* pll_clock holds ring_core, div2, prescaler and swallow_counter, so that the settling
* run can put its stand-in in their place.
xclock VDDA VDDD VSS itune_a itune_l ib_ring ib_div ib_pre P0 P1 P2 S SYNC
+ PH0_P PH0_N PH1_P PH1_N PH2_P PH2_N PH3_P PH3_N
+ PH4_P PH4_N PH5_P PH5_N PH6_P PH6_N PH7_P PH7_N half_p half_n fb pll_clock

* REFERENCE
xref VDDA VDDD VSS REF REF_D ref_a ref_buffer

* FREQUENCY LOOP
xpfd VDDD VSS REF_D fb SYNC DZ_EN up dn up_raw dn_raw pfd
xwin VDDD VSS up_raw dn_raw REF_D WIN0 WIN1 WIN2 WIN3 WIDE LEAD window_comp
xupls VDDA VDDD VSS up up_a level_up
xdnls VDDA VDDD VSS dn dn_a level_up
xfcp VDDA VSS up_a dn_a FLL_EN ib_fcp VTUNE fll_cp
xmon VDDA VDDD VSS VTUNE vth_hi vth_lo VT_HIGH VT_LOW ib_mon vtune_monitor

* SAMPLING LOOP
xpul VDDA VSS ref_a PW0 PW1 PW2 PW3 SS_EN ib_pul vmid pulse pulser
xsspd VDDA VSS half_p half_n ref_a hold_p hold_n sspd
xgm VDDA VSS hold_p hold_n pulse ib_gm VTUNE gm_cp

* FILTER
xfilt VTUNE VSS loop_filter
.ends

* closed loop on behavioural blocks at k = 15
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/behavioural.spice
.include spice/pll_analog.spice
.include spice/pll_top.spice
.param vdd=2.5 vddd=1.2

* BEHAVIOURAL CELLS UNDER THE LEAF NAMES
.subckt bias VDDA VSS PD IB_RING IB_VT IB_DIV IB_PRE IB_FCP IB_PUL IB_GM IB_MON VMID VTH_HI VTH_LO
xb VDDA VSS PD IB_RING IB_VT IB_DIV IB_PRE IB_FCP IB_PUL IB_GM IB_MON VMID VTH_HI VTH_LO bias_behav
.ends
.subckt vco_tune VDDA VSS VTUNE BAND0 BAND1 BAND2 BAND3 VT_HOLD VMID IB ITUNE_A ITUNE_L
xb VDDA VSS VTUNE BAND0 BAND1 BAND2 BAND3 VT_HOLD VMID IB ITUNE_A ITUNE_L vco_tune_behav
.ends
.subckt ring_core VDDA VSS ITUNE_A ITUNE_L IB PH0_P PH0_N PH1_P PH1_N PH2_P PH2_N PH3_P PH3_N
+ PH4_P PH4_N PH5_P PH5_N PH6_P PH6_N PH7_P PH7_N DIV_P DIV_N
xb VDDA VSS ITUNE_A ITUNE_L IB PH0_P PH0_N PH1_P PH1_N PH2_P PH2_N PH3_P PH3_N
+ PH4_P PH4_N PH5_P PH5_N PH6_P PH6_N PH7_P PH7_N DIV_P DIV_N ring_core_behav
.ends
.subckt div2 VDDA VSS IN_P IN_N OUT_P OUT_N IB
xb VDDA VSS IN_P IN_N OUT_P OUT_N IB div2_behav
.ends
.subckt prescaler VDDA VDDD VSS IN_P IN_N MC CLKO IB
xb VDDA VDDD VSS IN_P IN_N MC CLKO IB prescaler_behav
.ends
.subckt swallow_counter VDDD VSS CLK P0 P1 P2 S SYNC MC FB
xb VDDD VSS CLK P0 P1 P2 S SYNC MC FB swallow_counter_behav
.ends
.subckt ref_buffer VDDA VDDD VSS REF REF_D REF_A
xb VDDA VDDD VSS REF REF_D REF_A ref_buffer_behav
.ends
.subckt pfd VDDD VSS REF FB SYNC DZ_EN UP DN UP_RAW DN_RAW
xb VDDD VSS REF FB SYNC DZ_EN UP DN UP_RAW DN_RAW pfd_behav
.ends
.subckt window_comp VDDD VSS UP_RAW DN_RAW REF WIN0 WIN1 WIN2 WIN3 WIDE LEAD
xb VDDD VSS UP_RAW DN_RAW REF WIN0 WIN1 WIN2 WIN3 WIDE LEAD window_comp_behav
.ends
.subckt fll_cp VDDA VSS UP DN EN IB OUT
xb VDDA VSS UP DN EN IB OUT fll_cp_behav
.ends
.subckt vtune_monitor VDDA VDDD VSS VTUNE VTH_HI VTH_LO VT_HIGH VT_LOW IB
xb VDDA VDDD VSS VTUNE VTH_HI VTH_LO VT_HIGH VT_LOW IB vtune_monitor_behav
.ends
.subckt pulser VDDA VSS REF_A PW0 PW1 PW2 PW3 SS_EN IB VREF PULSE
xb VDDA VSS REF_A PW0 PW1 PW2 PW3 SS_EN IB VREF PULSE pulser_behav
.ends
.subckt sspd VDDA VSS IN_P IN_N CLK HOLD_P HOLD_N
xb VDDA VSS IN_P IN_N CLK HOLD_P HOLD_N sspd_behav
.ends
.subckt gm_cp VDDA VSS HOLD_P HOLD_N PULSE IB OUT
xb VDDA VSS HOLD_P HOLD_N PULSE IB OUT gm_cp_behav
.ends
.subckt loop_filter VTUNE VSS
xb VTUNE VSS loop_filter_behav
.ends
.subckt level_up VDDA VDDD VSS A Y
xb VDDA VDDD VSS A Y level_up_behav
.ends

.include benches/loop_top.spice
.end

* PLL with its control bus at the logic supply

.subckt pll_top VDDA VDDD VSS REF
+ BAND0 BAND1 BAND2 BAND3 PW0 PW1 PW2 PW3 FLL_EN SS_EN VT_HOLD PD
+ WIN0 WIN1 WIN2 WIN3 P0 P1 P2 S SYNC DZ_EN
+ WIDE LEAD VT_HIGH VT_LOW REF_D VTUNE
+ PH0_P PH0_N PH1_P PH1_N PH2_P PH2_N PH3_P PH3_N
+ PH4_P PH4_N PH5_P PH5_N PH6_P PH6_N PH7_P PH7_N

* BUS TO THE ANALOG SUPPLY
xls_band0 VDDA VDDD VSS BAND0 band0_a level_up
xls_band1 VDDA VDDD VSS BAND1 band1_a level_up
xls_band2 VDDA VDDD VSS BAND2 band2_a level_up
xls_band3 VDDA VDDD VSS BAND3 band3_a level_up
xls_pw0 VDDA VDDD VSS PW0 pw0_a level_up
xls_pw1 VDDA VDDD VSS PW1 pw1_a level_up
xls_pw2 VDDA VDDD VSS PW2 pw2_a level_up
xls_pw3 VDDA VDDD VSS PW3 pw3_a level_up
xls_fll VDDA VDDD VSS FLL_EN fll_en_a level_up
xls_ss VDDA VDDD VSS SS_EN ss_en_a level_up
xls_hold VDDA VDDD VSS VT_HOLD vt_hold_a level_up
xls_pd VDDA VDDD VSS PD pd_a level_up

* ANALOG CORE
xcore VDDA VDDD VSS REF
+ band0_a band1_a band2_a band3_a pw0_a pw1_a pw2_a pw3_a fll_en_a ss_en_a vt_hold_a pd_a
+ WIN0 WIN1 WIN2 WIN3 P0 P1 P2 S SYNC DZ_EN
+ WIDE LEAD VT_HIGH VT_LOW REF_D VTUNE
+ PH0_P PH0_N PH1_P PH1_N PH2_P PH2_N PH3_P PH3_N
+ PH4_P PH4_N PH5_P PH5_N PH6_P PH6_N PH7_P PH7_N pll_analog
.ends

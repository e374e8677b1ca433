* SUPPLIES
* The bridge buffers run from their own source so that power_mw holds only the IP.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbus vbus 0 {vddd}

* REFERENCE
vref ref_src 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rref ref_src ref 50

* PLL
xpll vdda vddd 0 ref band0 band1 band2 band3 pw0 pw1 pw2 pw3 fll_en ss_en vt_hold pd
+ win0 win1 win2 win3 p0 p1 p2 s sync dz_en
+ wide lead vt_high vt_low ref_d vtune
+ ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n pll_top

* LANE LOADS
cl0p ph0_p 0 40f
cl0n ph0_n 0 40f
cl1p ph1_p 0 40f
cl1n ph1_n 0 40f
cl2p ph2_p 0 40f
cl2n ph2_n 0 40f
cl3p ph3_p 0 40f
cl3n ph3_n 0 40f
cl4p ph4_p 0 40f
cl4n ph4_n 0 40f
cl5p ph5_p 0 40f
cl5n ph5_n 0 40f
cl6p ph6_p 0 40f
cl6n ph6_n 0 40f
cl7p ph7_p 0 40f
cl7n ph7_n 0 40f

* CONTROL LOGIC
.include sg13g2_stdcell.spice
xbref ref_d_buf ref_d vbus 0 sg13g2_buf_1
xbwide wide_buf wide vbus 0 sg13g2_buf_1
xblead lead_buf lead vbus 0 sg13g2_buf_1
xbvth vt_high_buf vt_high vbus 0 sg13g2_buf_1
xbvtl vt_low_buf vt_low vbus 0 sg13g2_buf_1

* Equal thresholds keep the bridge from passing an unknown state, which Icarus
* would count as a second clock edge.
aadc [ref_d_buf wide_buf lead_buf vt_high_buf vt_low_buf] [ref_dd wide_dd lead_dd vt_high_dd vt_low_dd] adc_ctrl
.model adc_ctrl adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
actrl [ref_dd wide_dd lead_dd vt_high_dd vt_low_dd]
+ [band0_dd band1_dd band2_dd band3_dd pw0_dd pw1_dd pw2_dd pw3_dd win0_dd win1_dd win2_dd win3_dd
+  p0_dd p1_dd p2_dd s_dd sync_dd fll_en_dd ss_en_dd dz_en_dd vt_hold_dd pd_dd] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["build/cosim/loop_ctrl.vvp" "+band=12" "+pw=8" "+fld_m=16" "+channel=15"] delay=100p
adac [band0_dd band1_dd band2_dd band3_dd pw0_dd pw1_dd pw2_dd pw3_dd win0_dd win1_dd win2_dd win3_dd
+  p0_dd p1_dd p2_dd s_dd sync_dd fll_en_dd ss_en_dd dz_en_dd vt_hold_dd pd_dd]
+ [band0_b band1_b band2_b band3_b pw0_b pw1_b pw2_b pw3_b win0_b win1_b win2_b win3_b
+  p0_b p1_b p2_b s_b sync_b fll_en_b ss_en_b dz_en_b vt_hold_b pd_b] dac_ctrl
.model dac_ctrl dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p
xoband0 band0 band0_b vbus 0 sg13g2_buf_1
xoband1 band1 band1_b vbus 0 sg13g2_buf_1
xoband2 band2 band2_b vbus 0 sg13g2_buf_1
xoband3 band3 band3_b vbus 0 sg13g2_buf_1
xopw0 pw0 pw0_b vbus 0 sg13g2_buf_1
xopw1 pw1 pw1_b vbus 0 sg13g2_buf_1
xopw2 pw2 pw2_b vbus 0 sg13g2_buf_1
xopw3 pw3 pw3_b vbus 0 sg13g2_buf_1
xowin0 win0 win0_b vbus 0 sg13g2_buf_1
xowin1 win1 win1_b vbus 0 sg13g2_buf_1
xowin2 win2 win2_b vbus 0 sg13g2_buf_1
xowin3 win3 win3_b vbus 0 sg13g2_buf_1
xop0 p0 p0_b vbus 0 sg13g2_buf_1
xop1 p1 p1_b vbus 0 sg13g2_buf_1
xop2 p2 p2_b vbus 0 sg13g2_buf_1
xos s s_b vbus 0 sg13g2_buf_1
xosync sync sync_b vbus 0 sg13g2_buf_1
xofll fll_en fll_en_b vbus 0 sg13g2_buf_1
xoss ss_en ss_en_b vbus 0 sg13g2_buf_1
xodz dz_en dz_en_b vbus 0 sg13g2_buf_1
xohold vt_hold vt_hold_b vbus 0 sg13g2_buf_1
xopd pd pd_b vbus 0 sg13g2_buf_1

* VTUNE PRESET
* A switch holds VTUNE near lock for the first nanosecond in place of .ic, which
* crashes this ngspice build in a deck with code models.
.param vtune_start=1.30
vpre vpre 0 {vtune_start}
vpctl vpctl 0 pwl(0 1 1n 1 1.1n 0)
spre vtune vpre vpctl 0 sw_preset
.model sw_preset sw(vt=0.5 vh=0 ron=10 roff=1e13)

* RUN
* The run is set by its count of reference cycles. The step limit is rewritten per run.
.param ref_cycles=90
* Every node gets a 1e12 ohm shunt because the operating point of the whole deck is fragile.
.option method=trap klu rshunt=1e12
.tran 6.6p {ref_cycles*10n} 0 6.6p
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_run.txt v(ref) v(ph0_p,ph0_n) v(vtune) v(fll_en) v(wide) v(lead) v(sync) i(vdda) i(vddd)
.endc

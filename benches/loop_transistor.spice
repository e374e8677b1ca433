* loop bench, transistor run: every block on transistors, control bus held in its locked state
* The bench's top deck includes the corner, the cells, pll_clock, pll_analog and pll_top, sets the
* parameters named below, and then includes this file. The bench runs it through ngspice's pipe:
* it stops the run after the early edges to set vref_probe, after the probe edge to set vref_live,
* and resumes each time.

* The first Newton iteration of the operating point ends in NaN at a thermal node, so the run
* starts from gmin stepping, where KLU holds the operating point (doc/failures/loop-klu-operating-point.md).
.option klu noopiter

* SUPPLIES
* The bus sources have their own supply so that power_mw holds only the IP.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* REFERENCE
* Five early edges at uneven spacing sample the free-running divide-by-2 at spread phases, which
* places the probe edge near the sampler's zero. The probe edge has a live edge's low time before it
* and its high time, and its held difference sets the live train, which starts after free_run. The
* bench sets both through the pipe.
vref_early ref_early 0 pwl(0 0 {early0} 0 {early0+0.1n} {vddd} {early0+early_high} {vddd} {early0+early_high+0.1n} 0
+ {early1} 0 {early1+0.1n} {vddd} {early1+early_high} {vddd} {early1+early_high+0.1n} 0
+ {early2} 0 {early2+0.1n} {vddd} {early2+early_high} {vddd} {early2+early_high+0.1n} 0
+ {early3} 0 {early3+0.1n} {vddd} {early3+early_high} {vddd} {early3+early_high+0.1n} 0
+ {early4} 0 {early4+0.1n} {vddd} {early4+early_high} {vddd} {early4+early_high+0.1n} 0)
vref_probe ref_probe ref_early pulse(0 {vddd} {stop+10n} 100p 100p 4.9n 1)
vref_live ref_src ref_probe pulse(0 {vddd} {stop+10n} 100p 100p 4.9n 10n)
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

* START-UP KICK
* The ring rests at its balance point after the operating point. A 0.5 mA, 40 ps pulse across a
* lane output reaches stage 0 through the phase buffer's collector-base capacitance.
ikick ph0_p ph0_n pulse(0 0.5m 10p 10p 10p 40p 1)

* CONTROL BUS, LOCKED STATE
* Each line is driven through about the output resistance of a kit buffer. SS_EN rises at
* free_run, when the core loop starts.
vbus_band0 band0_s 0 {vddd*band_bit0}
vbus_band1 band1_s 0 {vddd*band_bit1}
vbus_band2 band2_s 0 {vddd*band_bit2}
vbus_band3 band3_s 0 {vddd*band_bit3}
vbus_pw0 pw0_s 0 {vddd*pw_bit0}
vbus_pw1 pw1_s 0 {vddd*pw_bit1}
vbus_pw2 pw2_s 0 {vddd*pw_bit2}
vbus_pw3 pw3_s 0 {vddd*pw_bit3}
vbus_win0 win0_s 0 {vddd*win_bit0}
vbus_win1 win1_s 0 {vddd*win_bit1}
vbus_win2 win2_s 0 {vddd*win_bit2}
vbus_win3 win3_s 0 {vddd*win_bit3}
vbus_p0 p0_s 0 {vddd}
vbus_p1 p1_s 0 {vddd}
vbus_p2 p2_s 0 {vddd}
vbus_s s_s 0 {vddd}
vbus_sync sync_s 0 0
vbus_fll fll_en_s 0 0
vbus_ss ss_en_s 0 pwl(0 0 {free_run} 0 {free_run+50p} {vddd})
vbus_dz dz_en_s 0 {vddd}
vbus_hold vt_hold_s 0 0
vbus_pd pd_s 0 0
ro_band0 band0_s band0 2k
ro_band1 band1_s band1 2k
ro_band2 band2_s band2 2k
ro_band3 band3_s band3 2k
ro_pw0 pw0_s pw0 2k
ro_pw1 pw1_s pw1 2k
ro_pw2 pw2_s pw2 2k
ro_pw3 pw3_s pw3 2k
ro_win0 win0_s win0 2k
ro_win1 win1_s win1 2k
ro_win2 win2_s win2 2k
ro_win3 win3_s win3 2k
ro_p0 p0_s p0 2k
ro_p1 p1_s p1 2k
ro_p2 p2_s p2 2k
ro_s s_s s 2k
ro_sync sync_s sync 2k
ro_fll fll_en_s fll_en 2k
ro_ss ss_en_s ss_en 2k
ro_dz dz_en_s dz_en 2k
ro_hold vt_hold_s vt_hold 2k
ro_pd pd_s pd 2k
cin_ref_d ref_d 0 3f
cin_wide wide 0 3f
cin_lead lead 0 3f
cin_vt_high vt_high 0 3f
cin_vt_low vt_low 0 3f

* VTUNE PRESET
* A switch holds VTUNE at vpre while the ring runs free and opens at free_run. It stands in for .ic,
* which the loop decks do not take.
vpre vpre 0 dc {vtune_free}
vpctl vpctl 0 pwl(0 1 {free_run} 1 {free_run+50p} 0)
spre vtune vpre vpctl 0 sw_preset
.model sw_preset sw(vt=0.5 vh=0 ron=10 roff=1e13)

* RUN
.option rshunt=1e12
.save v(ref) v(ph0_p) v(ph0_n) v(xpll.xcore.half_p) v(xpll.xcore.half_n) v(xpll.xcore.fb)
.save v(xpll.xcore.hold_p) v(xpll.xcore.hold_n) v(vtune) i(vdda) i(vddd) v(xpll.xcore.ib_ring)
.tran {max_step} {stop} 0 {max_step}

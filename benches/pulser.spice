* pulser block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/bias.spice
.include build/netlist/pulser.spice
.param vdd=2.5 vddd=1.2

vdda vdda 0 {vdd}

* BIAS
* The bias cell supplies the PTAT IB and VREF, as in the loop.
vpd pd 0 0
xbias vdda 0 pd ib1 ib2 ib3 ib4 ib5 ib_pul ib7 ib8 vmid vth_hi vth_lo bias
vt1 ib1 0 1.0
vt2 ib2 0 1.0
vt3 ib3 0 1.0
vt4 ib4 0 1.0
vt5 ib5 0 1.0
vt7 ib7 0 1.0
vt8 ib8 0 1.0

* REF_A, 100 MHz, 60 ps edges, through 100 ohm
vref ref_src 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
rref ref_src ref_a 100

* CODES
* The first cycle is a warm-up at PW = 0. PW then steps through 0 to 15, one code each
* reference cycle, changing while REF_A is low. The last cycle repeats PW = 15 with SS_EN low.
vpw0 pw0_src 0 pwl(0 0 18n 0 18.05n {vdd} 28n {vdd} 28.05n 0 38n 0 38.05n {vdd} 48n {vdd} 48.05n 0 58n 0 58.05n {vdd} 68n {vdd} 68.05n 0 78n 0 78.05n {vdd} 88n {vdd} 88.05n 0 98n 0 98.05n {vdd} 108n {vdd} 108.05n 0 118n 0 118.05n {vdd} 128n {vdd} 128.05n 0 138n 0 138.05n {vdd} 148n {vdd} 148.05n 0 158n 0 158.05n {vdd})
rpw0 pw0_src pw0 1k
vpw1 pw1_src 0 pwl(0 0 28n 0 28.05n {vdd} 48n {vdd} 48.05n 0 68n 0 68.05n {vdd} 88n {vdd} 88.05n 0 108n 0 108.05n {vdd} 128n {vdd} 128.05n 0 148n 0 148.05n {vdd})
rpw1 pw1_src pw1 1k
vpw2 pw2_src 0 pwl(0 0 48n 0 48.05n {vdd} 88n {vdd} 88.05n 0 128n 0 128.05n {vdd})
rpw2 pw2_src pw2 1k
vpw3 pw3_src 0 pwl(0 0 88n 0 88.05n {vdd})
rpw3 pw3_src pw3 1k
ven en_src 0 pwl(0 {vdd} 168n {vdd} 168.05n 0)
ren en_src ss_en 1k

vmeas vdda vdda_pulser 0
xdut vdda_pulser 0 ref_a pw0 pw1 pw2 pw3 ss_en ib_pul vmid pulse pulser

* LOAD
* gm_cp pulse switches
cpulse pulse 0 30f

* One time step in 100 of the narrowest pulse keeps the widths within 1 ps of a 1 ps step run.
.tran 10p 182n 0 10p
.meas tran t_start trig v(ref_a) val={vdd/2} rise=2 targ v(pulse) val={vdd/2} rise=2
.meas tran area0 integ v(pulse) from=11.5n to=19.5n
.meas tran area1 integ v(pulse) from=21.5n to=29.5n
.meas tran area2 integ v(pulse) from=31.5n to=39.5n
.meas tran area3 integ v(pulse) from=41.5n to=49.5n
.meas tran area4 integ v(pulse) from=51.5n to=59.5n
.meas tran area5 integ v(pulse) from=61.5n to=69.5n
.meas tran area6 integ v(pulse) from=71.5n to=79.5n
.meas tran area7 integ v(pulse) from=81.5n to=89.5n
.meas tran area8 integ v(pulse) from=91.5n to=99.5n
.meas tran area9 integ v(pulse) from=101.5n to=109.5n
.meas tran area10 integ v(pulse) from=111.5n to=119.5n
.meas tran area11 integ v(pulse) from=121.5n to=129.5n
.meas tran area12 integ v(pulse) from=131.5n to=139.5n
.meas tran area13 integ v(pulse) from=141.5n to=149.5n
.meas tran area14 integ v(pulse) from=151.5n to=159.5n
.meas tran area15 integ v(pulse) from=161.5n to=169.5n
.meas tran area16 integ v(pulse) from=171.5n to=179.5n

* FIGURES
* Widths are the area of PULSE over VDDA in each cycle, so a missing pulse reads 0.
.meas tran t_start_ps param='t_start*1e12'
.meas tran tau0_ns param='area0/vdd*1e9'
.meas tran tau1_ns param='area1/vdd*1e9'
.meas tran tau2_ns param='area2/vdd*1e9'
.meas tran tau3_ns param='area3/vdd*1e9'
.meas tran tau4_ns param='area4/vdd*1e9'
.meas tran tau5_ns param='area5/vdd*1e9'
.meas tran tau6_ns param='area6/vdd*1e9'
.meas tran tau7_ns param='area7/vdd*1e9'
.meas tran tau8_ns param='area8/vdd*1e9'
.meas tran tau9_ns param='area9/vdd*1e9'
.meas tran tau10_ns param='area10/vdd*1e9'
.meas tran tau11_ns param='area11/vdd*1e9'
.meas tran tau12_ns param='area12/vdd*1e9'
.meas tran tau13_ns param='area13/vdd*1e9'
.meas tran tau14_ns param='area14/vdd*1e9'
.meas tran tau15_ns param='area15/vdd*1e9'
.meas tran pw_range param='tau15_ns/tau0_ns'
.meas tran step_min_ps param='1000*min(min(min(min(min(min(min(min(min(min(min(min(min(min(tau1_ns - tau0_ns, tau2_ns - tau1_ns), tau3_ns - tau2_ns), tau4_ns - tau3_ns), tau5_ns - tau4_ns), tau6_ns - tau5_ns), tau7_ns - tau6_ns), tau8_ns - tau7_ns), tau9_ns - tau8_ns), tau10_ns - tau9_ns), tau11_ns - tau10_ns), tau12_ns - tau11_ns), tau13_ns - tau12_ns), tau14_ns - tau13_ns), tau15_ns - tau14_ns)'
.meas tran step_max_ps param='1000*max(max(max(max(max(max(max(max(max(max(max(max(max(max(tau1_ns - tau0_ns, tau2_ns - tau1_ns), tau3_ns - tau2_ns), tau4_ns - tau3_ns), tau5_ns - tau4_ns), tau6_ns - tau5_ns), tau7_ns - tau6_ns), tau8_ns - tau7_ns), tau9_ns - tau8_ns), tau10_ns - tau9_ns), tau11_ns - tau10_ns), tau12_ns - tau11_ns), tau13_ns - tau12_ns), tau14_ns - tau13_ns), tau15_ns - tau14_ns)'
.meas tran off_ps param='area16/vdd*1e12'
.meas tran end_margin_ns param='5 - t_start*1e9 - tau15_ns'
.meas tran idd avg i(vmeas) from=12n to=172n
.meas tran idd_ua param='idd*1e6'
.end

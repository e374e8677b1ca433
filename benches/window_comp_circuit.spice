* SUPPLY
* The supplies ramp up from 0 V so that the flip-flops start from the all-zero operating point.
vddd vddd 0 pwl(0 0 2n {vddd})
vlogic vlogic 0 pwl(0 0 2n {vddd})

* STIMULUS
* REF at 100 MHz. In each window sweep FB is either late (REF leads) or early (FB leads) in every cycle, by an
* error that grows by 100 ps a cycle from where the code starts it. Errors of one sign in a row leave the ramp
* its full recharge time, as in the loop. The timing bench alternates the sign instead.
vref ref_src 0 pulse(0 {vddd} 19.95n 100p 100p 4.9n 10n)
rref ref_src ref_in 100
xrefor ref_or ref_in 0 vlogic 0 sg13g2_or2_1
xbref ref ref_or vlogic 0 sg13g2_buf_2
vlag lag_src 0 pulse(0 0 20.25n 100p 100p 0.9n 10.1n)
vlead lead_src 0 pulse(0 0 19.65n 100p 100p 0.9n 9.9n)
rlag lag_src lag_in 100
rlead lead_src lead_in 100
xfbor fb_in lag_in lead_in vlogic 0 sg13g2_or2_1
xbfb fb fb_in vlogic 0 sg13g2_buf_2
vsync sync_src 0 pwl(0 {vddd} 12n {vddd} 12.1n 0)
rsync sync_src sync 1k
rdz vlogic dz_en 1k
vwin0 win0 0 0
vwin1 win1 0 0
vwin2 win2 0 0
vwin3 win3 0 0

* PFD AS THE SOURCE OF UP_RAW AND DN_RAW
xpfd vlogic 0 ref fb sync dz_en up dn up_raw dn_raw pfd
cup up 0 25f
cdn dn 0 25f

* DUT AND LOADS
xdut vddd 0 up_raw dn_raw ref win0 win1 win2 win3 wide lead window_comp
* pll_ctrl input pins behind a kit buffer
cwide wide 0 5f
clead lead 0 5f

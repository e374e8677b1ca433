* frequency loop fit: pfd, level_up, fll_cp and window_comp at a few edge errors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param scale=1 pairs=26 slots=28 low_pairs=14 win_l=7 win_u=11
.csparam scale={scale}
.csparam slots={slots}
.csparam pairs={pairs}
.csparam low_pairs={low_pairs}
.csparam win_l={win_l}
.csparam win_u={win_u}
.csparam vddd_v={vddd}

* SUPPLIES AND BIAS
* VDDD ramps up from 0 V because the operating point of the latches failed to converge at slow -40 C.
* VDDA does not, so that fll_cp's bias input has a path at the operating point.
* The bias cell makes IB as dVbe over an rppd resistor, so the bench current is PTAT and follows the rppd corner.
vdda vdda 0 {vdd}
vddd vddd 0 pwl(0 0 2n {vddd})
vrr rr 0 1
xrr rr 0 0 rppd w=1u l=10u m=1 b=0
bib vdda ib i = 20u*(temper+273.15)/300.15 * (-i(vrr)) * 2662

* EDGES
* REF rises at 20 ns + k x 10 ns and FB rises e later in slot k. Slot 0 is a warm-up at e = 0,
* slots 1 to 14 have the WIN_L code, slot 15 is a spare at e = 0 while WIN changes, and the
* rest have the WIN_U code. Every slot gives the pump's charge too, and every error is scaled
* by the corner's R.C.
vref ref_src 0 pulse(0 {vddd} 20n 100p 100p 4.9n 10n)
vfb fb_src 0 pwl(0 0 {19.95n+0n*scale} 0 {20.05n+0n*scale} {vddd} {20.95n+0n*scale} {vddd}
+ {21.05n+0n*scale} 0 {29.95n+-2n*scale} 0 {30.05n+-2n*scale} {vddd} {30.95n+-2n*scale} {vddd}
+ {31.05n+-2n*scale} 0 {39.95n+-1.85n*scale} 0 {40.05n+-1.85n*scale} {vddd}
+ {40.95n+-1.85n*scale} {vddd} {41.05n+-1.85n*scale} 0 {49.95n+-1.7n*scale} 0
+ {50.05n+-1.7n*scale} {vddd} {50.95n+-1.7n*scale} {vddd} {51.05n+-1.7n*scale} 0
+ {59.95n+-1.55n*scale} 0 {60.05n+-1.55n*scale} {vddd} {60.95n+-1.55n*scale} {vddd}
+ {61.05n+-1.55n*scale} 0 {69.95n+-1.4n*scale} 0 {70.05n+-1.4n*scale} {vddd}
+ {70.95n+-1.4n*scale} {vddd} {71.05n+-1.4n*scale} 0 {79.95n+-1.2n*scale} 0
+ {80.05n+-1.2n*scale} {vddd} {80.95n+-1.2n*scale} {vddd} {81.05n+-1.2n*scale} 0
+ {89.95n+-1n*scale} 0 {90.05n+-1n*scale} {vddd} {90.95n+-1n*scale} {vddd} {91.05n+-1n*scale} 0
+ {99.95n+1n*scale} 0 {100.05n+1n*scale} {vddd} {100.95n+1n*scale} {vddd} {101.05n+1n*scale} 0
+ {109.95n+1.2n*scale} 0 {110.05n+1.2n*scale} {vddd} {110.95n+1.2n*scale} {vddd}
+ {111.05n+1.2n*scale} 0 {119.95n+1.4n*scale} 0 {120.05n+1.4n*scale} {vddd}
+ {120.95n+1.4n*scale} {vddd} {121.05n+1.4n*scale} 0 {129.95n+1.55n*scale} 0
+ {130.05n+1.55n*scale} {vddd} {130.95n+1.55n*scale} {vddd} {131.05n+1.55n*scale} 0
+ {139.95n+1.7n*scale} 0 {140.05n+1.7n*scale} {vddd} {140.95n+1.7n*scale} {vddd}
+ {141.05n+1.7n*scale} 0 {149.95n+1.85n*scale} 0 {150.05n+1.85n*scale} {vddd}
+ {150.95n+1.85n*scale} {vddd} {151.05n+1.85n*scale} 0 {159.95n+2n*scale} 0
+ {160.05n+2n*scale} {vddd} {160.95n+2n*scale} {vddd} {161.05n+2n*scale} 0 {169.95n+0n*scale} 0
+ {170.05n+0n*scale} {vddd} {170.95n+0n*scale} {vddd} {171.05n+0n*scale} 0 {179.95n+-2.9n*scale} 0
+ {180.05n+-2.9n*scale} {vddd} {180.95n+-2.9n*scale} {vddd} {181.05n+-2.9n*scale} 0
+ {189.95n+-2.7n*scale} 0 {190.05n+-2.7n*scale} {vddd} {190.95n+-2.7n*scale} {vddd}
+ {191.05n+-2.7n*scale} 0 {199.95n+-2.5n*scale} 0 {200.05n+-2.5n*scale} {vddd}
+ {200.95n+-2.5n*scale} {vddd} {201.05n+-2.5n*scale} 0 {209.95n+-2.3n*scale} 0
+ {210.05n+-2.3n*scale} {vddd} {210.95n+-2.3n*scale} {vddd} {211.05n+-2.3n*scale} 0
+ {219.95n+-2.1n*scale} 0 {220.05n+-2.1n*scale} {vddd} {220.95n+-2.1n*scale} {vddd}
+ {221.05n+-2.1n*scale} 0 {229.95n+-1.9n*scale} 0 {230.05n+-1.9n*scale} {vddd}
+ {230.95n+-1.9n*scale} {vddd} {231.05n+-1.9n*scale} 0 {239.95n+1.9n*scale} 0
+ {240.05n+1.9n*scale} {vddd} {240.95n+1.9n*scale} {vddd} {241.05n+1.9n*scale} 0
+ {249.95n+2.1n*scale} 0 {250.05n+2.1n*scale} {vddd} {250.95n+2.1n*scale} {vddd}
+ {251.05n+2.1n*scale} 0 {259.95n+2.3n*scale} 0 {260.05n+2.3n*scale} {vddd}
+ {260.95n+2.3n*scale} {vddd} {261.05n+2.3n*scale} 0 {269.95n+2.5n*scale} 0
+ {270.05n+2.5n*scale} {vddd} {270.95n+2.5n*scale} {vddd} {271.05n+2.5n*scale} 0
+ {279.95n+2.7n*scale} 0 {280.05n+2.7n*scale} {vddd} {280.95n+2.7n*scale} {vddd}
+ {281.05n+2.7n*scale} 0 {289.95n+2.9n*scale} 0 {290.05n+2.9n*scale} {vddd}
+ {290.95n+2.9n*scale} {vddd} {291.05n+2.9n*scale} 0)
xbref ref ref_src vddd 0 sg13g2_buf_1
xbfb fb fb_src vddd 0 sg13g2_buf_1
vsync sync_src 0 pwl(0 {vddd} 12n {vddd} 12.1n 0)
rsync sync_src sync 1k
rdz vddd dz_en 1k
vwin0 win0 0 pwl(0 {vddd * (floor(win_l / 1) - 2 * floor(win_l / 2))} 175n {vddd * (floor(win_l / 1) - 2 * floor(win_l / 2))} 175.1n {vddd * (floor(win_u / 1) - 2 * floor(win_u / 2))})
vwin1 win1 0 pwl(0 {vddd * (floor(win_l / 2) - 2 * floor(win_l / 4))} 175n {vddd * (floor(win_l / 2) - 2 * floor(win_l / 4))} 175.1n {vddd * (floor(win_u / 2) - 2 * floor(win_u / 4))})
vwin2 win2 0 pwl(0 {vddd * (floor(win_l / 4) - 2 * floor(win_l / 8))} 175n {vddd * (floor(win_l / 4) - 2 * floor(win_l / 8))} 175.1n {vddd * (floor(win_u / 4) - 2 * floor(win_u / 8))})
vwin3 win3 0 pwl(0 {vddd * (floor(win_l / 8) - 2 * floor(win_l / 16))} 175n {vddd * (floor(win_l / 8) - 2 * floor(win_l / 16))} 175.1n {vddd * (floor(win_u / 8) - 2 * floor(win_u / 16))})

* CHAIN
xpfd vddd 0 ref fb sync dz_en up dn up_raw dn_raw pfd
xupls vdda vddd 0 up up_a level_up
xdnls vdda vddd 0 dn dn_a level_up
ven en 0 {vdd}
xfcp vdda 0 up_a dn_a en ib out fll_cp
* OUT held at VTUNE, the filter being stiff against these charges
vout out 0 1.3
xwin vddd 0 up_raw dn_raw ref win0 win1 win2 win3 wide lead window_comp
* pll_ctrl input pins behind a kit buffer
cwide wide 0 5f
clead lead 0 5f

.option method=trap
.control
* The logic is idle for most of each period, so the step is left to the error control
* with a 100 ps ceiling.
let tstop = 20n + slots*10n
tran 20p $&tstop 0 100p
let half = vddd_v/2
compose errors values (-2n) (-1.85n) (-1.7n) (-1.55n) (-1.4n) (-1.2n) (-1n) 1n 1.2n 1.4n 1.55n 1.7n 1.85n 2n (-2.9n) (-2.7n) (-2.5n) (-2.3n) (-2.1n) (-1.9n) 1.9n 2.1n 2.3n 2.5n 2.7n 2.9n
let codes = unitvec(pairs) * win_u
let n = 0
while n < low_pairs
  let codes[n] = win_l
  let n = n + 1
end
compose slot values 1 2 3 4 5 6 7 8 9 10 11 12 13 14 16 17 18 19 20 21 22 23 24 25 26 27
let n = 0
while n < pairs
  let tref = 20n + slot[n]*10n
  let t0 = tref - 4.5n
  let t1 = tref + 5.5n
  let tread = tref + 9.6n
  meas tran q_pair integ i(vout) from=$&t0 to=$&t1
  meas tran w_pair find v(wide) at=$&tread
  meas tran l_pair find v(lead) at=$&tread
  let w_bit = 0
  let l_bit = 0
  if w_pair gt half
    let w_bit = 1
  end
  if l_pair gt half
    let l_bit = 1
  end
  let error = errors[n]*scale
  let code = codes[n]
  echo "freq_error_$&n = $&error"
  echo "freq_win_$&n = $&code"
  echo "freq_charge_$&n = $&q_pair"
  echo "freq_wide_$&n = $&w_bit"
  echo "freq_lead_$&n = $&l_bit"
  let n = n + 1
end
echo "freq_pairs = $&n"
.endc
.end

* swallow_counter block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/netlist/swallow_counter.spice
.param vdd=2.5 vddd=1.2
* divide-by-2 rate at the corner's highest CLK rate (0.95, 1.2 and 1.45 GHz), picked from the supply
.param fdiv={vddd < 1.17 ? 1.9g : (vddd > 1.23 ? 2.9g : 2.4g)}
.param tdiv={1/fdiv}

* SUPPLY
* The supplies ramp up from 0 V because the operating point of the latches failed to converge at slow -40 C.
vddd vddd 0 pwl(0 0 2n {vddd})
vlogic vlogic 0 pwl(0 0 2n {vddd})

* DIVIDE-BY-2 OUTPUT
vdiv div2 0 pulse(0 {vddd} 1n 30p 30p {tdiv/2-30p} {tdiv})

* PRESCALER STAND-IN
* Reads MC at each CLKO rising edge and applies it to the cycle that edge starts, as the CML prescaler does (bench only).
aadc [div2 mc] [div2_d mc_d] adc1
aq1 q1_next div2_d null null q1 q1_n dff1
aq2 q2_next div2_d null null q2 q2_n dff1
aqm m_next div2_d null null m m_n dff1
anor [q1 q2] q1_next nor1
aand [q1 m] q2_next and1
aor [q1 q2] busy or1
atake [q1_next mc_d] take and1
akeep [busy m] keep and1
anext [take keep] m_next or1
adac [q1] [clko] dac1
.model adc1 adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model dff1 d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0)
.model nor1 d_nor(rise_delay=1p fall_delay=1p)
.model and1 d_and(rise_delay=1p fall_delay=1p)
.model or1 d_or(rise_delay=1p fall_delay=1p)
.model dac1 dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
rclko clko clko_r 50
xbclk clk clko_r vlogic 0 sg13g2_buf_2

* CHANNEL WORDS
* One channel every 30 ns, k = 8 to 15, with SYNC high for the first 4 ns of each.
vsync sync_src 0 pwl(0 1.2 4.03n 1.2 4.13n 0 30n 0 30.1n 1.2 34.07n 1.2 34.17n 0 60n 0 60.1n 1.2 64.11n 1.2
+ 64.21n 0 90n 0 90.1n 1.2 94.19n 1.2 94.29n 0 120n 0 120.1n 1.2 124.23n 1.2 124.33n 0 150n 0 150.1n 1.2
+ 154.29n 1.2 154.39n 0 180n 0 180.1n 1.2 184.31n 1.2 184.41n 0 210n 0 210.1n 1.2 214.37n 1.2 214.47n 0)
xbsync sync sync_src vlogic 0 sg13g2_buf_1
vs s_src 0 pwl(0 0 30n 0 30.1n 1.2 60n 1.2 60.1n 0 90n 0 90.1n 1.2 120n 1.2 120.1n 0 150n 0 150.1n 1.2
+ 180n 1.2 180.1n 0 210n 0 210.1n 1.2)
vp0 p0_src 0 pwl(0 0 60n 0 60.1n 1.2 120n 1.2 120.1n 0 180n 0 180.1n 1.2)
vp1 p1_src 0 pwl(0 0 120n 0 120.1n 1.2)
vp2 p2_src 0 1.2
rs s_src s 1k
rp0 p0_src p0 1k
rp1 p1_src p1 1k
rp2 p2_src p2 1k

* DUT AND LOADS
xdut vddd 0 clk p0 p1 p2 s sync mc fb swallow_counter
* PFD clock pin on FB, prescaler modulus gate on MC
cfb fb 0 4f
cmc mc 0 5f

.option method=trap
.control
tran 15p 240n
meas tran vsup find v(vddd) at=10n
let vh = vsup/2
let k = vector(8) + 8
let n_period = vector(8)*0
let n_restart = vector(8)*0
let fb_delay = vector(8)*0
let mc_delay = vector(8)*0
let sync_delay = vector(8)*0
let period_errors = 0
let restart_errors = 0
let late_restarts = 0
let missed_max = 0
let taken_min = 1
meas tran tdiv trig v(div2) val=0.6 rise=10 targ v(div2) val=0.6 rise=110
let tdiv = tdiv/100

let i = 0
while i lt 8
  let prog = 4 + floor(i/2)
  let swallow = i - 2*floor(i/2)
  let n = 2*prog + swallow
  let t0 = i*30n + 2n
  let tsf = -1
  let tc0 = -1
  let tc1 = -1
  let tf1 = -1
  let tf2 = -1
  let tf3 = -1
  let tmc = -1
  meas tran tsf when v(sync)=$&vh fall=1 td=$&t0
  meas tran tc0 when v(clk)=$&vh rise=1 td=$&tsf
  meas tran tc1 when v(clk)=$&vh rise=2 td=$&tsf
  meas tran tf1 when v(fb)=$&vh rise=1 td=$&tsf
  meas tran tf2 when v(fb)=$&vh rise=2 td=$&tsf
  meas tran tf3 when v(fb)=$&vh rise=3 td=$&tsf

  * counting restarts at the first CLK edge that the flip-flops see after SYNC falls
  let tstart = tc0
  if (tf1 - tc0)/tdiv - n gt 1
    let tstart = tc1
    let late_restarts = late_restarts + 1
    if (tc0 - tsf)*1e9 gt missed_max
      let missed_max = (tc0 - tsf)*1e9
    end
  else
    if (tc0 - tsf)*1e9 lt taken_min
      let taken_min = (tc0 - tsf)*1e9
    end
  end
  let n_restart[i] = floor((tf1 - tstart)/tdiv)
  let fb_delay[i] = (tf1 - tstart - n*tdiv)*1e9
  let sync_delay[i] = (tstart - tsf)*1e9
  let n_period[i] = (tf3 - tf2)/tdiv
  if swallow = 1
    meas tran tmc when v(mc)=$&vh rise=1 td=$&tsf
    let mc_delay[i] = (tmc - tstart)*1e9
  end
  if abs(n_period[i] - n) gt 0.1
    let period_errors = period_errors + 1
  end
  if (n_restart[i] ne n) or (fb_delay[i] lt 0) or (fb_delay[i] gt 0.6)
    let restart_errors = restart_errors + 1
  end
  let i = i + 1
end
print k n_period n_restart fb_delay mc_delay sync_delay

meas tran mcfall trig v(clk) val=$&vh rise=2 td=$&tsf targ v(mc) val=$&vh fall=1 td=$&tsf
let f_clk_ghz = 0.5e-9/tdiv
let fb_delay_ns = vecmax(fb_delay)
let mc_rise_delay_ns = vecmax(mc_delay)
let mc_fall_delay_ns = mcfall*1e9
let sync_to_count_ns = vecmax(sync_delay)
* SYNC recovery lies between the latest CLK edge that was missed and the earliest that was counted
let recovery_missed_ns = missed_max
let recovery_counted_ns = taken_min
meas tran iavg avg i(vddd) from=2n to=238n
let i_vddd_ua = -iavg*1e6
print f_clk_ghz period_errors restart_errors late_restarts
print fb_delay_ns mc_rise_delay_ns mc_fall_delay_ns sync_to_count_ns recovery_missed_ns recovery_counted_ns i_vddd_ua
.endc
.end

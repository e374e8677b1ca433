* prescaler block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/prescaler.spice
.include sg13g2_stdcell.spice
.param vdd=2.5 vddd=1.2
.param fghz=2 mcv=0 rstatic=1k rtoggle=1e9 rdelay=1k

* SUPPLIES AND BIAS
* The prescaler has its own sources, so their currents hold the cell alone.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vddap vddap 0 {vdd}
vdddp vdddp 0 {vddd}
* The bias cell makes IB as dVbe over an rppd resistor, so the bench current is PTAT and follows the rppd corner.
vrr rr 0 1
xrr rr 0 0 rppd w=1u l=10u m=1 b=0
bibp vddap ibp i = 20u*(temper+273.15)/300.15 * (-i(vrr)) * 2662

* DIVIDE-BY-2 OUTPUT, CML levels with 40 ps edges through the divider's own 530 ohm load
vinp srcp 0 pulse({vdd} {vdd-0.37} {0.25/fghz*1n} 40p 40p {0.5/fghz*1n-40p} {1/fghz*1n})
vinn srcn 0 pulse({vdd-0.37} {vdd} {0.25/fghz*1n} 40p 40p {0.5/fghz*1n-40p} {1/fghz*1n})
rinp srcp divp 530
rinn srcn divn 530
* sspd input on the divider output, about 50 fF a side
cspdp divp 0 50f
cspdn divn 0 50f

xdut vddap vdddp 0 divp divn mc clko ibp prescaler

* CLKO LOAD, one kit flip-flop clock and 10 fF of wiring
* The flip-flop toggles, so MC alternates and the moduli run 2, 3, 2, 3.
xff q qn clko qn rstb vddd 0 sg13g2_dfrbp_1
* Reset is released after 1 ns, so the flip-flop starts from a known state.
vrst rstb 0 pulse(0 {vddd} 1n 100p 100p 1 2)
cclko clko 0 10f

* MODULUS INPUT
* either a static level or the toggled flip-flop output, delayed by an RC and a kit buffer
vmc mcs 0 {mcv*vddd}
rmcs mcs mc {rstatic}
rdel q qd {rdelay}
cdel qd 0 20f
xbuf mcb qd vddd 0 sg13g2_buf_1
rmct mcb mc {rtoggle}

.option method=trap
.control
* frequencies and MC levels, kept in the const plot so that every run can read them
setplot const
let f_1g85 = 1.85
let f_2g35 = 2.35
let f_2g9 = 2.9
let mcv_2 = 0
let mcv_3 = 1

* FIXED MODULUS SWEEP
* f_max_ghz_div2 and _div3 are the highest input frequencies below which every point divides correctly.
* Steps are capped at 5 ps because a latch flips in about 10 ps and trap loses the step on longer ones.
foreach n 2 3
  set fmax = 0
  set broken = 0
  foreach fg 0.4 0.8 1.6 2.35 2.9 3.6
    let m = mcv_$n
    alterparam fghz = $fg
    alterparam mcv = $&m
    alterparam rstatic = 1k
    alterparam rtoggle = 1e9
    reset
    let tstep = 1 / ($fg * 1e9) / 100
    let tmax = tstep
    if tmax gt 5e-12
      let tmax = 5e-12
    end
    let tskip = 10 / ($fg * 1e9)
    if tskip lt 2e-9
      let tskip = 2e-9
    end
    let tstop = tskip + 16 / ($fg * 1e9)
    tran $&tstep $&tstop 0 $&tmax
    let half = vecmax(v(vddd)) / 2
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(clko)=$&half rise=1 td=$&tskip
    meas tran t2 when v(clko)=$&half rise=5 td=$&tskip
    let ratio = (t2 - t1) * $fg * 1e9 / 4
    echo "modulus $n, input $fg GHz, ratio $&ratio"
    let good = abs(ratio - $n) lt 0.01
    if good = 0
      set broken = 1
    end
    if $broken = 0
      set fmax = $fg
    end
  end
  echo "f_max_ghz_div$n = $fmax"
end

* MODULUS TIMING
* mc_max_ns is the longest MC delay after a CLKO rising edge for which the next cycle already takes the new modulus.
* MC read at edge 3 was set after edge 2, so the cycle from edge 3 to edge 4 must last 2 + MC input periods.
foreach tag 1g85 2g35 2g9
  let fv = f_$tag
  set fg = "$&fv"
  set mcmax = 0
  set broken = 0
  foreach rd 1 3k 6k 10k 14k 19k 24k 30k
    alterparam fghz = $fg
    alterparam rstatic = 1e9
    alterparam rtoggle = 100
    alterparam rdelay = $rd
    reset
    let tstep = 1 / ($fg * 1e9) / 100
    let tmax = tstep
    if tmax gt 5e-12
      let tmax = 5e-12
    end
    let tskip = 12 / ($fg * 1e9)
    if tskip lt 2e-9
      let tskip = 2e-9
    end
    let tstop = tskip + 16 / ($fg * 1e9)
    tran $&tstep $&tstop 0 $&tmax
    let half = vecmax(v(vddd)) / 2
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let t4 = -1
    let t5 = -1
    let tm = -1
    meas tran t1 when v(clko)=$&half rise=1 td=$&tskip
    meas tran t2 when v(clko)=$&half rise=2 td=$&tskip
    meas tran t3 when v(clko)=$&half rise=3 td=$&tskip
    meas tran t4 when v(clko)=$&half rise=4 td=$&tskip
    meas tran t5 when v(clko)=$&half rise=5 td=$&tskip
    meas tran tm when v(mc)=$&half cross=1 td=$&t1
    let mcread = -1
    meas tran mcread find v(mc) at=$&t3
    let mchigh = mcread gt half
    let p1 = (t2 - t1) * $fg * 1e9
    let p2 = (t3 - t2) * $fg * 1e9
    let p3 = (t4 - t3) * $fg * 1e9
    let p4 = (t5 - t4) * $fg * 1e9
    let delay = (tm - t1) * 1e9
    let good = (abs(p1 + p2 - 5) lt 0.05) & (abs(p3 + p4 - 5) lt 0.05) & (abs(p1 * p2 - 6) lt 0.2) & (abs(p3 * p4 - 6) lt 0.2)
    let good = good & (abs(p3 - 2 - mchigh) lt 0.2)
    echo "input $fg GHz, MC delay $&delay ns, periods $&p1 $&p2 $&p3 $&p4"
    if good = 0
      set broken = 1
    end
    if $broken = 0
      set mcmax = "$&delay"
    end
  end
  echo "mc_max_ns_$tag = $mcmax"
end

* CURRENTS AND LEVELS AT 2.35 GHZ, MODULI ALTERNATING
alterparam fghz = 2.35
alterparam rstatic = 1e9
alterparam rtoggle = 100
alterparam rdelay = 1
reset
tran 4.2p 12n 0 4.2p
let half = vecmax(v(vddd)) / 2
let t1 = 0
let t2 = 0
meas tran t1 when v(clko)=$&half rise=1 td=6n
meas tran t2 when v(clko)=$&half rise=3 td=6n
meas tran ia avg i(vddap) from=$&t1 to=$&t2
meas tran id avg i(vdddp) from=$&t1 to=$&t2
let i_vdda_ma = -ia * 1000
let i_vddd_ma = -id * 1000
let lo = 0.1 * vecmax(v(vddd))
let hi = 0.9 * vecmax(v(vddd))
let tb = t1 - 100e-12
meas tran t_rise_ps trig v(clko) val=$&lo rise=1 td=$&tb targ v(clko) val=$&hi rise=1 td=$&tb
meas tran t_fall_ps trig v(clko) val=$&hi fall=1 td=$&t1 targ v(clko) val=$&lo fall=1 td=$&t1
let t_rise_ps = t_rise_ps * 1e12
let t_fall_ps = t_fall_ps * 1e12
let vce1 = v(vddap) - v(xdut.ckt_p)
let vce29 = v(vddap) - v(xdut.lse_p)
let vce3 = v(xdut.amt) - v(xdut.ta1)
let vce5 = v(xdut.da_p) - v(xdut.amt)
let vce12 = v(xdut.qa_n) - v(xdut.ast)
meas tran c1 max vce1 from=$&t1 to=$&t2
meas tran c29 max vce29 from=$&t1 to=$&t2
meas tran c3 max vce3 from=$&t1 to=$&t2
meas tran c5 max vce5 from=$&t1 to=$&t2
meas tran c12 max vce12 from=$&t1 to=$&t2
compose vce values $&c1 $&c29 $&c3 $&c5 $&c12
let vce_max_v = vecmax(vce)
meas tran v_ib_v avg v(ibp) from=$&t1 to=$&t2
meas tran pt_min_v min v(xdut.pt) from=$&t1 to=$&t2
let tail_headroom_v = vecmax(v(vddap)) - pt_min_v
print i_vdda_ma i_vddd_ma t_rise_ps t_fall_ps vce_max_v v_ib_v tail_headroom_v
.endc
.end

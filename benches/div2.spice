* div2 block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/div2.spice
.include build/netlist/prescaler.spice
.param vdd=2.5 vddd=1.2
.param fghz=3 amp=0.15

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* The bias cell makes IB as dVbe over an rppd resistor, so the bench current is PTAT and follows the rppd corner.
vrr rr 0 1
xrr rr 0 0 rppd w=1u l=10u m=1 b=0
bib vdda ib i = 20u*(temper+273.15)/300.15 * (-i(vrr)) * 2662

* RING TAP, sine at the CML common mode through 50 ohm
* The sines start at their peak. The master is not preset, because an .ic on it made the operating point fail with the prescaler load, and the 5 ps step cap keeps the first flip from losing the time step.
vinp srcp 0 dc {vdd-0.2} sin({vdd-0.2} {amp} {fghz*1e9} 0 0 90)
vinn srcn 0 dc {vdd-0.2} sin({vdd-0.2} {amp} {fghz*1e9} 0 0 270)
rinp srcp inp 50
rinn srcn inn 50

xdut vdda 0 inp inn outp outn ib div2

* LOADS
* sspd input, two PMOS switches and wiring, about 50 fF a side
cspdp outp 0 50f
cspdn outn 0 50f
* prescaler dividing by 2, with a flip-flop clock pin and wiring on CLKO
* The prescaler has its own supply source, so i(vdda) holds the divider alone.
vddap vddap 0 {vdd}
bibp vddap ibp i = 20u*(temper+273.15)/300.15 * (-i(vrr)) * 2662
vmc mcs 0 0
rmc mcs mc 1k
xpre vddap vddd 0 outp outn mc clko ibp prescaler
cclko clko 0 15f

.option method=trap
.control
set fmax = 0
set broken = 0

* FREQUENCY SWEEP
* Steps are capped at 5 ps because a latch flips in about 10 ps and trap loses the step on longer ones.
* f_max_ghz is the highest input frequency below which every point divides by exactly 2.
foreach fg 1.2 1.6 2.0 2.5 3.0 3.4 3.7 4.0 4.4 4.7 5.0 5.4 5.8 6.2 6.6 7.0 7.5 8.0
  alterparam fghz = $fg
  reset
  let tstep = 1 / ($fg * 1e9) / 50
  let tstop = 30 / ($fg * 1e9)
  let tmax = tstep
  if tmax gt 5e-12
    let tmax = 5e-12
  end
  tran $&tstep $&tstop 0 $&tmax
  let outd = v(outp) - v(outn)
  let tskip = 8 / ($fg * 1e9)
  let t1 = -1
  let t2 = -1
  meas tran t1 when outd=0 rise=1 td=$&tskip
  meas tran t2 when outd=0 rise=6 td=$&tskip
  let ratio = (t2 - t1) * $fg * 1e9 / 5
  echo "input $fg GHz, ratio $&ratio"
  let good = abs(ratio - 2) lt 0.01
  if good = 0
    set broken = 1
  end
  if $broken = 0
    set fmax = $fg
  end
end
echo "f_max_ghz = $fmax"

* OUTPUT AT 1.5 GHZ
alterparam fghz = 3
reset
tran 6.6p 14n 0 5p
let outd = v(outp) - v(outn)
let slope = deriv(outd) / 1e12
let t1 = 0
let t2 = 0
let t3 = 0
meas tran t1 when outd=0 rise=1 td=6n
meas tran t2 when outd=0 fall=1 td=6n
meas tran t3 when outd=0 rise=4 td=6n
meas tran slope_rise_vps find slope at=$&t1
meas tran slope_fall_vps find slope at=$&t2
meas tran vmax max v(outp) from=$&t1 to=$&t3
meas tran vmin min v(outp) from=$&t1 to=$&t3
let swing_v = vmax - vmin
let top_v = vmax - v(vdda)[0]
meas tran iavg avg i(vdda) from=$&t1 to=$&t3
let i_vdda_ma = -iavg * 1000
let vce1 = v(vdda) - v(xdut.ckt_p)
let vce3 = v(xdut.mt) - v(xdut.tm)
let vce5 = v(xdut.m_n) - v(xdut.mt)
let vce7 = v(xdut.m_n) - v(xdut.mh)
let vce11 = v(xdut.s_n) - v(xdut.st)
let vce15 = v(outn) - v(xdut.tb)
let vbc5 = v(xdut.s_n) - v(xdut.m_n)
meas tran c1 max vce1 from=$&t1 to=$&t3
meas tran c3 max vce3 from=$&t1 to=$&t3
meas tran c5 max vce5 from=$&t1 to=$&t3
meas tran c7 max vce7 from=$&t1 to=$&t3
meas tran c11 max vce11 from=$&t1 to=$&t3
meas tran c15 max vce15 from=$&t1 to=$&t3
meas tran vbc_max_v max vbc5 from=$&t1 to=$&t3
meas tran tail_min_v min v(xdut.tm) from=$&t1 to=$&t3
meas tran v_ib_v avg v(ib) from=$&t1 to=$&t3
compose vce values $&c1 $&c3 $&c5 $&c7 $&c11 $&c15
let vce_max_v = vecmax(vce)
print slope_rise_vps slope_fall_vps swing_v top_v i_vdda_ma vce_max_v vbc_max_v tail_min_v v_ib_v

* SELF-OSCILLATION WITH NO INPUT
alterparam amp = 0
reset
tran 5p 12n
let outd = v(outp) - v(outn)
meas tran omax max outd from=6n to=12n
meas tran omin min outd from=6n to=12n
let self_swing_v = omax - omin
let f_self_ghz = 0
if self_swing_v gt 0.1
  let t1 = 0
  let t2 = 0
  meas tran t1 when outd=0 rise=1 td=6n
  meas tran t2 when outd=0 rise=3 td=6n
  let f_self_ghz = 2 / (t2 - t1) / 1e9
end
print self_swing_v f_self_ghz
.endc
.end

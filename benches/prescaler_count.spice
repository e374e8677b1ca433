* prescaler counted by the swallow counter
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/prescaler.spice
.include build/netlist/swallow_counter.spice
.include sg13g2_stdcell.spice
.param vdd=2.5 vddd=1.2
.param fghz=2

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* The bias cell makes IB as dVbe over an rppd resistor, so the bench current is PTAT and follows the rppd corner.
vrr rr 0 1
xrr rr 0 0 rppd w=1u l=10u m=1 b=0
bibp vdda ibp i = 20u*(temper+273.15)/300.15 * (-i(vrr)) * 2662

* DIVIDE-BY-2 OUTPUT, CML levels with 40 ps edges through the divider's own 530 ohm load
vinp srcp 0 pulse({vdd} {vdd-0.37} {0.25/fghz*1n} 40p 40p {0.5/fghz*1n-40p} {1/fghz*1n})
vinn srcn 0 pulse({vdd-0.37} {vdd} {0.25/fghz*1n} 40p 40p {0.5/fghz*1n-40p} {1/fghz*1n})
rinp srcp divp 530
rinn srcn divn 530
* sspd input on the divider output
cspdp divp 0 50f
cspdn divn 0 50f

xdut vdda vddd 0 divp divn mc clko ibp prescaler

* SWALLOW COUNTER AT k = 15
* P = 7 and S = 1, so every FB period holds one divide-by-3 cycle. SYNC restarts the counter after 1 ns.
xcount vddd 0 clko p0 p1 p2 s sync mc fb swallow_counter
vp0 p0 0 {vddd}
vp1 p1 0 {vddd}
vp2 p2 0 {vddd}
vs s 0 {vddd}
vsync sync 0 pulse({vddd} 0 1n 100p 100p 1 2)
* PFD input and wiring
cfb fb 0 10f

* Sparse 1.3, because under KLU gmin and source stepping failed on a singular matrix at fast_hot_low
.option method=trap sparse
.control
* f_count_max_ghz is the highest input frequency below which every FB period measured holds exactly 15 input
* periods. The counter's own CLK to MC delay is the one that the prescaler sees in the loop.
* Steps are capped at 5 ps because a latch flips in about 10 ps and trap loses the step on longer ones.
set fcount = 0
set broken = 0
foreach fg 0.45 1.0 1.6 1.93 2.2 2.6 2.92 3.2
  alterparam fghz = $fg
  reset
  let tstep = 1 / ($fg * 1e9) / 100
  let tmax = tstep
  if tmax gt 5e-12
    let tmax = 5e-12
  end
  let tstop = 2e-9 + 52 / ($fg * 1e9)
  tran $&tstep $&tstop 0 $&tmax
  let half = vecmax(v(vddd)) / 2
  let f1 = -1
  let f2 = -1
  meas tran f1 when v(fb)=$&half rise=1
  meas tran f2 when v(fb)=$&half rise=3
  let count = (f2 - f1) * $fg * 1e9 / 2
  echo "input $fg GHz, FB period $&count input periods"
  let good = abs(count - 15) lt 0.05
  if good = 0
    set broken = 1
  end
  if $broken = 0
    set fcount = $fg
  end
end
echo "f_count_max_ghz = $fcount"
.endc
.end

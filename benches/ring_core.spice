* ring_core block bench
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/vco_tune.spice
.include build/netlist/ring_core.spice
.param vdd=2.5 vddd=1.2

* SUPPLY AND BIAS
* IB stands in for the bias cell: 20 uA PTAT sourced from VDDA, VMID through 1 kohm
vdda vdda 0 {vdd}
bibt vdda ibt i = 20u*(temper+273.15)/300.15
bibr vdda ibr i = 20u*(temper+273.15)/300.15
vmid vmid_src 0 1.3
rmid vmid_src vmid 1k

* CONTROLS
* band 8 (BAND3 high), VTUNE held at VMID by vco_tune
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 1
bb0 b0 0 v = v(vdda)*v(sel0)
bb1 b1 0 v = v(vdda)*v(sel1)
bb2 b2 0 v = v(vdda)*v(sel2)
bb3 b3 0 v = v(vdda)*v(sel3)
rb0 b0 band0 1k
rb1 b1 band1 1k
rb2 b2 band2 1k
rb3 b3 band3 1k
vhold hold_src 0 {vdd}
rhold hold_src vt_hold 1k
cfilt vtune 0 40p

xtune vdda 0 vtune band0 band1 band2 band3 vt_hold vmid ibt itune_a itune_l vco_tune
xring vdda 0 itune_a itune_l ibr
+ ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n div_p div_n ring_core

* LOADS
* 40 fF lane on every phase node, 30 fF div2 input on each tap node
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
cdivp div_p 0 30f
cdivn div_n 0 30f

* START-UP KICK
* The ring rests at its symmetric balance point after the operating point. A 0.5 mA, 40 ps pulse across
* the tap output reaches stage 0 through the tap's collector-base capacitance and starts it.
ikick div_p div_n pulse(0 0.5m 10p 10p 10p 40p 1)

* A 1 Tohm conductance on every node helps the operating point converge at the hot corners.
.option method=trap rshunt=1e12
.control
let f_ghz = 0
let f_cold = 0
let f_27 = 0
let f_hot = 0

* FREQUENCY, SWING AND CURRENT
tran 4p 8n
let d0 = v(ph0_p)-v(ph0_n)
let t1 = -1
let t2 = -1
meas tran t1 when d0=0 rise=1 from=3n
meas tran t2 when d0=0 rise=9 from=3n
if t1 > 0 & t2 > t1
  let f_ghz = 8/(t2-t1)/1e9
  print f_ghz
else
  echo "ring_core: no oscillation at band 8"
end
meas tran ph_lo min v(ph0_p) from=3n
meas tran ph_hi max v(ph0_p) from=3n
let swing_ph_v = ph_hi-ph_lo
print swing_ph_v
meas tran div_lo min v(div_p) from=3n
meas tran div_hi max v(div_p) from=3n
let swing_div_v = div_hi-div_lo
print swing_div_v
meas tran stage_lo min v(xring.s0_p) from=3n
meas tran stage_hi max v(xring.s0_p) from=3n
let swing_stage_v = stage_hi-stage_lo
print swing_stage_v
meas tran ivdd avg i(vdda) from=3n
let i_vdda_ma = -ivdd*1e3
print i_vdda_ma
let vce = v(xring.s0_p)-v(xring.xstage0.tail_a)
meas tran vce_stage_max max vce from=3n
let vce = v(ph0_p)-v(xring.xbuf0.tail)
meas tran vce_buffer_max max vce from=3n
let vce = v(div_p)-v(xring.tap0)
meas tran vce_tap_max max vce from=3n
print vce_stage_max vce_buffer_max vce_tap_max
meas tran vtune_v avg v(vtune) from=3n
print vtune_v
destroy all

* TEMPERATURE DRIFT
* Runs last because it overrides the corner temperature; band 8 and VTUNE = VMID are held.
foreach celsius -40 27 125
  let celsius = $celsius
  option temp=$&celsius
  tran 4p 8n
  let d0 = v(ph0_p)-v(ph0_n)
  let t1 = -1
  let t2 = -1
  meas tran t1 when d0=0 rise=1 from=3n
  meas tran t2 when d0=0 rise=9 from=3n
  if t1 > 0 & t2 > t1
    let f = 8/(t2-t1)/1e9
  else
    let f = 0
  end
  if celsius = 27
    let f_27 = f
  end
  if celsius = -40
    let f_cold = f
  end
  if celsius = 125
    let f_hot = f
  end
  destroy all
end
let f_m40_ghz = f_cold
let f_27_ghz = f_27
let f_125_ghz = f_hot
print f_m40_ghz f_27_ghz f_125_ghz
if f_27 > 0
  let drift_cold_pct = 100*(f_cold/f_27-1)
  let drift_hot_pct = 100*(f_hot/f_27-1)
  print drift_cold_pct drift_hot_pct
end
.endc
.end

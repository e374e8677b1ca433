* ring bench: band curves of ring_core driven by vco_tune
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
* BAND bits follow VDDA through 1 kohm; sel0..sel3 are set to 0 or 1 by the loop
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
bb0 b0 0 v = v(vdda)*v(sel0)
bb1 b1 0 v = v(vdda)*v(sel1)
bb2 b2 0 v = v(vdda)*v(sel2)
bb3 b3 0 v = v(vdda)*v(sel3)
rb0 b0 band0 1k
rb1 b1 band1 1k
rb2 b2 band2 1k
rb3 b3 band3 1k
vhold vt_hold 0 0
vtune vtune_src 0 1.3
rtune vtune_src vtune 1k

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

* The ring has a symmetric balance point, so stage 0 is held apart for the operating point to start it.
.ic v(xring.s0_p)=2.5 v(xring.s0_n)=2.1

.option method=trap
.control
let fest = 1.5e9

* FREQUENCY OF ONE SETTING
* Two nanoseconds of settling, then four periods of PH0 at about 50 steps a period.
* The estimate is the last result, so it follows the band curves.
define period_guard(x) x
let band_list = vector(16)

foreach band 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let code = $band
  let b3 = floor(code/8)
  let b2 = floor((code - 8*b3)/4)
  let b1 = floor((code - 8*b3 - 4*b2)/2)
  let b0 = code - 8*b3 - 4*b2 - 2*b1
  alter vsel0 = $&b0
  alter vsel1 = $&b1
  alter vsel2 = $&b2
  alter vsel3 = $&b3
  foreach edge lo hi
    if $edge eq lo
      alter vtune = 0.9
    else
      alter vtune = 1.7
    end
    let tstep = 1/(50*fest)
    let tstop = 2n + 6/fest
    tran $&tstep $&tstop
    let d0 = v(ph0_p)-v(ph0_n)
    let t1 = -1
    let t2 = -1
    meas tran t1 when d0=0 rise=1 from=2n
    meas tran t2 when d0=0 rise=5 from=2n
    if t1 > 0 & t2 > t1
      let f = 4/(t2-t1)
      let fest = f
    else
      let f = 0
    end
    echo "fband_$edge_$band = $&f"
    destroy all
  end
end
.endc
.end

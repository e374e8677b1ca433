* ring fit: ring_core driven by its two tail currents at a list of points
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* Points are listed by rising frequency, so each run is timed from the last result.
.param count=0
.param amp_0=0 latch_0=0
.param amp_1=0 latch_1=0
.param amp_2=0 latch_2=0
.param amp_3=0 latch_3=0
.param amp_4=0 latch_4=0
.param amp_5=0 latch_5=0
.param amp_6=0 latch_6=0
.param amp_7=0 latch_7=0
.param amp_8=0 latch_8=0
.param amp_9=0 latch_9=0
.param amp_10=0 latch_10=0
.param amp_11=0 latch_11=0
.param amp_12=0 latch_12=0
.param amp_13=0 latch_13=0
.param amp_14=0 latch_14=0
.param amp_15=0 latch_15=0
.csparam count={count}
.csparam amp_0={amp_0}
.csparam latch_0={latch_0}
.csparam amp_1={amp_1}
.csparam latch_1={latch_1}
.csparam amp_2={amp_2}
.csparam latch_2={latch_2}
.csparam amp_3={amp_3}
.csparam latch_3={latch_3}
.csparam amp_4={amp_4}
.csparam latch_4={latch_4}
.csparam amp_5={amp_5}
.csparam latch_5={latch_5}
.csparam amp_6={amp_6}
.csparam latch_6={latch_6}
.csparam amp_7={amp_7}
.csparam latch_7={latch_7}
.csparam amp_8={amp_8}
.csparam latch_8={latch_8}
.csparam amp_9={amp_9}
.csparam latch_9={latch_9}
.csparam amp_10={amp_10}
.csparam latch_10={latch_10}
.csparam amp_11={amp_11}
.csparam latch_11={latch_11}
.csparam amp_12={amp_12}
.csparam latch_12={latch_12}
.csparam amp_13={amp_13}
.csparam latch_13={latch_13}
.csparam amp_14={amp_14}
.csparam latch_14={latch_14}
.csparam amp_15={amp_15}
.csparam latch_15={latch_15}

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd ib_ring ib_vt ib_div ib_pre ib_fcp ib_pul ib_gm ib_mon vmid vth_hi vth_lo bias
vvt ib_vt 0 1.0
vdiv ib_div 0 1.0
vpre ib_pre 0 1.0
vfcp ib_fcp 0 1.0
vpul ib_pul 0 1.0
vgm ib_gm 0 1.0
vmon ib_mon 0 1.0

* TAIL CURRENTS in place of vco_tune's mirror outputs
iamp vdda itune_a dc 100u
ilatch vdda itune_l dc 50u

xring vdda 0 itune_a itune_l ib_ring ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n tap_p tap_n ring_core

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
ctp tap_p 0 30f
ctn tap_n 0 30f

* START-UP KICK
ikick tap_p tap_n pulse(0 0.5m 10p 10p 10p 40p 1)

* Sparse 1.3, because KLU lost the operating point of ring_core with its complement straps at tt
.option rshunt=1e12 sparse
.control
let fest = 0.8e9
let point = 0
while point < count
  let amp = amp_$&point
  let latch = latch_$&point
  alter iamp dc = $&amp
  alter ilatch dc = $&latch

  * Each run settles for 1.5 periods of the estimate, at least 0.75 ns, and then times three
  * ring periods at about 50 steps a period. A run that finds no period is repeated with the
  * estimate halved.
  let f = 0
  let tries = 0
  while f = 0 & tries < 3
    let tstep = 1/(50*fest)
    let settle = 1.5/fest
    if settle < 0.75n
      let settle = 0.75n
    end
    let tstop = settle + 4.5/fest
    tran $&tstep $&tstop 0 $&tstep
    let d0 = v(ph0_p) - v(ph0_n)
    let t1 = -1
    let t2 = -1
    meas tran t1 when d0=0 rise=1 from=$&settle
    meas tran t2 when d0=0 rise=4 from=$&settle
    if t1 > 0 & t2 > t1
      let f = 3/(t2 - t1)
      let fest = f
    else
      let fest = fest/2
    end
    let tries = tries + 1
  end
  echo "ring_amp_$&point = $&amp"
  echo "ring_latch_$&point = $&latch"
  echo "ring_f_$&point = $&f"
  destroy all
  let point = point + 1
end
echo "ring_points = $&point"
.endc
.end

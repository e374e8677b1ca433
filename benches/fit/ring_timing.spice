* ring fit: ring_core driven by tail currents over a grid of total and latch share
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param total_low=300u total_high=700u total_count=3
.param share_low=0.05 share_high=0.95 share_count=5
.param ia=300u il=100u
.csparam total_low={total_low}
.csparam total_high={total_high}
.csparam total_count={total_count}
.csparam share_low={share_low}
.csparam share_high={share_high}
.csparam share_count={share_count}

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd ib_ring ib_vt ib_div ib_pre ib_fcp ib_pul ib_gm ib_mon vmid vth_hi vth_lo bias
vvt ib_vt 0 1.0
vpre ib_pre 0 1.0
vfcp ib_fcp 0 1.0
vpul ib_pul 0 1.0
vgm ib_gm 0 1.0
vmon ib_mon 0 1.0

* TAIL CURRENTS in place of vco_tune's mirror outputs
iamp vdda itune_a dc {ia}
ilatch vdda itune_l dc {il}

xring vdda 0 itune_a itune_l ib_ring ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n tap_p tap_n ring_core
vdiv ib_div 0 1.0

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
* Shares run from high to low and totals from low to high, so the frequency rises from each
* point to the next and the last result times the next run with room to spare.
let fest = 0.8e9
let frow = fest
let point = 0
let it = 0
while it < total_count
  let total = total_low + (total_high - total_low)*it/max(total_count - 1, 1)
  let fest = frow
  let is = share_count - 1
  while is >= 0
    let share = share_low + (share_high - share_low)*is/max(share_count - 1, 1)
    let amp = total*(1 - share)
    let latch = total*share
    alterparam ia = $&amp
    alterparam il = $&latch

    * Each run settles for 1.5 ns and then times three ring periods at about 50 steps a period.
    * A run that finds no period is repeated with the estimate halved.
    let f = 0
    let tries = 0
    while f = 0 & tries < 3
      reset
      let tstep = 1/(50*fest)
      let tstop = 1.5n + 4.5/fest
      tran $&tstep $&tstop 0 $&tstep
      rusage totiter traniter trantime
      let d0 = v(ph0_p) - v(ph0_n)
      let t1 = -1
      let t2 = -1
      meas tran t1 when d0=0 rise=1 from=1.5n
      meas tran t2 when d0=0 rise=4 from=1.5n
      if t1 > 0 & t2 > t1
        let f = 3/(t2 - t1)
        let fest = f
      else
        let fest = fest/2
      end
      let tries = tries + 1
    end
    if is = share_count - 1
      let frow = f
    end
    echo "ring_total_$&point = $&total"
    echo "ring_share_$&point = $&share"
    echo "ring_f_$&point = $&f"
    destroy all
    let point = point + 1
    let is = is - 1
  end
  let it = it + 1
end
echo "ring_points = $&point"
.endc
.end

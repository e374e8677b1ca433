* ring fit, settled run: ring_core at one pair of tail currents, loaded as in the loop deck
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* band and vtune name the point for the log only.
.param amp=100u latch=50u fest=3e9 run=19n max_step=5p band=0 vtune=0
.csparam amp={amp}
.csparam latch={latch}
.csparam fest={fest}
.csparam run={run}
.csparam band={band}
.csparam vtune={vtune}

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

* TAIL CURRENTS in place of vco_tune's mirror outputs, which moved the settled frequency by less
* than 0.01 % (doc/failures/fit-ring-off-loop-deck.md)
iamp vdda itune_a dc {amp}
ilatch vdda itune_l dc {latch}

xring vdda 0 itune_a itune_l ib_ring ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n tap_p tap_n ring_core

* LOADS
* 40 fF lane on every phase node and div2 on the tap, biased from the bias cell. div2's outputs
* carry 20 fF each in place of the prescaler and the sampler.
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
xdiv2 vdda 0 tap_p tap_n half_p half_n ib_div div2
chp half_p 0 20f
chn half_n 0 20f

* START-UP KICK
ikick tap_p tap_n pulse(0 0.5m 10p 10p 10p 40p 1)

* RUN
* As long as the loop deck's free run and at its step, which div2 needs (doc/failures/loop-transistor-time-step.md).
* The ring is timed over its last 4 ns, and the drift is the change from the 4 ns before.
.option rshunt=1e12 sparse
.save v(ph0_p) v(ph0_n)
.tran {max_step} {run} 0 {max_step}
.control
run
let d0 = v(ph0_p) - v(ph0_n)
let periods = floor(4n*fest) - 1
let late = run - 4n
let early = run - 8n
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when d0=0 rise=1 from=$&late
meas tran t2 when d0=0 rise=$&periods from=$&late
meas tran t3 when d0=0 rise=1 from=$&early
meas tran t4 when d0=0 rise=$&periods from=$&early
let f = 0
let drift = 0
if t1 > 0 & t2 > t1 & t3 > 0 & t4 > t3 & t4 < late
  let f = (periods - 1)/(t2 - t1)
  let drift = (t4 - t3)/(t2 - t1) - 1
end
echo "ring_settled_band = $&band"
echo "ring_settled_vtune = $&vtune"
echo "ring_settled_amp = $&amp"
echo "ring_settled_latch = $&latch"
echo "ring_settled_f = $&f"
echo "ring_settled_drift = $&drift"
.endc
.end

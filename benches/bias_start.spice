* bias supply-ramp start-up bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/bias.spice
.param vdd=2.5 vddd=1.2
.param tramp=1u

* SUPPLY RAMP
* VDDA rises linearly from 0 V in tramp, the case that the control is given no wait for.
vdda vdda 0 dc 0 pwl(0 0 {tramp} {vdd})
vpd pd 0 0

xdut vdda 0 pd ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vmid vth_hi vth_lo bias

* CURRENT LOADS
* Every output ends in an NMOS diode like the mirror input of the block it feeds.
vm0 ib0 d0 0
xd0 d0 d0 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vm1 ib1 d1 0
xd1 d1 d1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vm2 ib2 d2 0
xd2 d2 d2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vm3 ib3 d3 0
xd3 d3 d3 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vm4 ib4 d4 0
xd4 d4 d4 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vm5 ib5 d5 0
xd5 d5 d5 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vm6 ib6 d6 0
xd6 d6 d6 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vm7 ib7 d7 0
xd7 d7 d7 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

* VOLTAGE LOADS
* comparator inputs on the thresholds, vco_tune's preset switch and wiring on VMID
cth vth_hi 0 20f
ctl vth_lo 0 20f
cmid vmid 0 200f

.control
* RAMPS
* settle_us is the longest time, over five ramp times, from VDDA at 95 % to the last moment any output current
* lies outside 2 % of its final value. A current that settles before VDDA reaches 95 % counts as 0.
setplot const
let settle = vector(5)
let vmid_settle = vector(5)
let ramps = vector(5)
compose ramps values 0.1 0.3 1 3 10
let j = 0
while j < 5
  let tr = ramps[j]*1e-6
  alterparam tramp = $&tr
  reset
  let tstop = tr + 6e-6
* Steps are capped at 2 ns. With 10 ns the 0.3 us ramp lost the time step at the Vbe multiplier (xq3) at the
* ss_bcs crossing, after a NaN on its thermal node.
  tran 2n $&tstop 0 2n uic
  let v95 = 0.95*vecmax(v(vdda))
  meas tran t95 when v(vdda)=$&v95 rise=1
  let tend = tstop - 1u
  let last = t95
  foreach k 0 1 2 3 4 5 6 7
    meas tran ifin avg i(vm$k) from=$&tend to=$&tstop
    let outside = abs(i(vm$k) - ifin) gt 0.02*abs(ifin)
    let tk = vecmax(outside*time)
    if tk gt last
      let last = tk
    end
  end
  meas tran vfin avg v(vmid) from=$&tend to=$&tstop
  let outside = abs(v(vmid) - vfin) gt 0.01
  let tv = vecmax(outside*time)
  if tv lt t95
    let tv = t95
  end
  let ramp_settle_us = (last - t95)*1e6
  let ramp_us = tr*1e6
  echo "ramp $&ramp_us us: currents within 2 % $&ramp_settle_us us after VDDA reached 95 %"
  let settle[j] = ramp_settle_us
  let vmid_settle[j] = (tv - t95)*1e6
  let j = j + 1
end
setplot const
let settle_us = vecmax(settle)
let vmid_settle_us = vecmax(vmid_settle)
print settle_us vmid_settle_us
.endc
.end

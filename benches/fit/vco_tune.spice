* vco_tune fit: tail currents into ring_core over every band and VTUNE from 0 V to VDDA
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vtune_step=0.1
.csparam vtune_step={vtune_step}
.csparam vdda_v={vdd}

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd ib_ring ib_vt ib_div ib_pre ib_fcp ib_pul ib_gm ib_mon vmid vth_hi vth_lo bias
vdiv ib_div 0 1.0
vpre ib_pre 0 1.0
vfcp ib_fcp 0 1.0
vpul ib_pul 0 1.0
vgm ib_gm 0 1.0
vmon ib_mon 0 1.0

* CONTROLS, BAND at VDDA or 0 V through 1 kohm
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
rb0 b0 band0 1k
rb1 b1 band1 1k
rb2 b2 band2 1k
rb3 b3 band3 1k
vhold vt_hold 0 0
vtune vtune 0 1.3

* The tail currents are read where they enter ring_core, which is their load.
xtune vdda 0 vtune band0 band1 band2 band3 vt_hold vmid ib_vt itune_a itune_l vco_tune
vsense_a itune_a ring_a 0
vsense_l itune_l ring_l 0
xring vdda 0 ring_a ring_l ib_ring ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n tap_p tap_n ring_core

* Sparse 1.3, because KLU lost the operating point of ring_core with its complement straps at tt
.option rshunt=1e12 sparse
.control
op
print v(vmid)
let vmid_v = v(vmid)
echo "vmid_v = $&vmid_v"
destroy all
foreach band 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let code = $band
  let bit3 = floor(code/8)
  let bit2 = floor((code - 8*bit3)/4)
  let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
  let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
  let level0 = bit0*vdda_v
  let level1 = bit1*vdda_v
  let level2 = bit2*vdda_v
  let level3 = bit3*vdda_v
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  dc vtune 0 $&vdda_v $&vtune_step
  let ia = i(vsense_a)
  let il = i(vsense_l)
  let n = length(ia)
  let k = 0
  * Each figure is named by 10000 times the band plus VTUNE in mV.
  while k < n
    let index = 10000*code + floor(1000*k*vtune_step + 0.5)
    let a = ia[k]
    let l = il[k]
    echo "tune_a_$&index = $&a"
    echo "tune_l_$&index = $&l"
    let k = k + 1
  end
  destroy all
end
.endc
.end

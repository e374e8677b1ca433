* ring_drift bench: band frequency and Kvco/f at VMID against temperature
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/bias.spice
.include build/netlist/vco_tune.spice
.include build/netlist/ring_core.spice
.param vdd=2.5 vddd=1.2

* SUPPLY AND BIAS
* The bias cell feeds IB_RING, IB_VT and VMID as in the loop. Its other outputs sink into VSS.
vdda vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd ib_ring ib_vt 0 0 0 0 0 0 vmid vth_hi vth_lo bias

* CONTROLS
* BAND bits at VDDA or 0 V through 1 kohm, VT_HOLD low, VTUNE through 1 kohm
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
rb0 b0 band0 1k
rb1 b1 band1 1k
rb2 b2 band2 1k
rb3 b3 band3 1k
vhold vt_hold 0 0
vtune vtune_src 0 dc 1.3
rtune vtune_src vtune 1k

xtune vdda 0 vtune band0 band1 band2 band3 vt_hold vmid ib_vt itune_a itune_l vco_tune
xring vdda 0 itune_a itune_l ib_ring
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
* The ring rests at its balance point after the operating point, so a 0.5 mA, 40 ps pulse
* across the tap output starts it.
ikick div_p div_n pulse(0 0.5m 10p 10p 10p 40p 1)

* Sparse 1.3 as in the ring bench, where KLU lost operating points after earlier runs
.option method=trap sparse
.control
let vm = 0
let vsup = 0
let fest = 1.0e9
let f_point = vector(3)
op
let vsup = v(vdda)
destroy all

* BANDS 0, 8 AND 15
* Each band runs at -40, 27 and 125 C, and at each temperature at VTUNE = VMID - 0.1 V, VMID and VMID + 0.1 V,
* with VMID read from the bias cell at that temperature. BAND, VTUNE and the temperature change without a
* reset, which would restore the corner's own temperature. Each run starts from the kick and times the
* period after the first whole one, which still runs about 3 % fast. The step comes from the neighbouring
* run, scaled down by more than the largest change between the two, so every run has at least 50 steps a
* period. A run that finds no period is repeated twice with the estimate halved.
foreach band 00 08 15
  let code = $band
  let bit3 = floor(code/8)
  let bit2 = floor((code - 8*bit3)/4)
  let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
  let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
  let level = bit0*vsup
  alter vb0 dc = level
  let level = bit1*vsup
  alter vb1 dc = level
  let level = bit2*vsup
  alter vb2 dc = level
  let level = bit3*vsup
  alter vb3 dc = level
  foreach celsius 27 -40 125
    let tc = $celsius
    option temp=$celsius
    op
    let vm = v(vmid)
    let vsup = v(vdda)
    destroy all
    foreach point 1 0 2
      let p = $point
      let vt = vm + 0.1*(p - 1)
      alter vtune dc = vt
      let guess = 0.85*fest
      if p = 0
        let guess = 0.9*f_point[1]
      end
      if p = 2
        let guess = 0.93*f_point[1]
      end
      let f = 0
      let tries = 0
      while f = 0 & tries < 3
        let tstep = 1/(50*guess)
        let tstop = 0.3n + 3.3/guess
        tran $&tstep $&tstop
        let d0 = v(ph0_p)-v(ph0_n)
        let t1 = -1
        let t2 = -1
        meas tran t1 when d0=0 rise=2 from=0.3n
        meas tran t2 when d0=0 rise=3 from=0.3n
        if t1 > 0 & t2 > t1
          let f = 1/(t2-t1)
        else
          let guess = guess/2
        end
        let tries = tries + 1
        destroy all
      end
      let f_point[p] = f
      if f > 0
        let fest = f
      end
      if tc < 0
        echo "vtune_b{$band}_m40_$point = $&vt"
        echo "f_b{$band}_m40_$point = $&f"
      else
        echo "vtune_b{$band}_{$celsius}_$point = $&vt"
        echo "f_b{$band}_{$celsius}_$point = $&f"
      end
    end

* The next temperature starts from this one's VMID point.
    let fest = f_point[1]
  end
end
.endc
.end

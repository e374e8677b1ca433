* ring bench: band curves of ring_core driven by vco_tune
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/vco_tune.spice
.include build/netlist/ring_core.spice
.param vdd=2.5 vddd=1.2
.param band_bit0=0 band_bit1=0 band_bit2=0 band_bit3=0 vtune_set=1.3

* SUPPLY AND BIAS
* IB stands in for the bias cell: 20 uA PTAT sourced from VDDA, VMID through 1 kohm
vdda vdda 0 {vdd}
bibt vdda ibt i = 20u*(temper+273.15)/300.15
bibr vdda ibr i = 20u*(temper+273.15)/300.15
vmid vmid_src 0 1.3
rmid vmid_src vmid 1k

* CONTROLS
* BAND bits at VDDA or 0 V through 1 kohm
vb0 b0 0 {band_bit0*vdd}
vb1 b1 0 {band_bit1*vdd}
vb2 b2 0 {band_bit2*vdd}
vb3 b3 0 {band_bit3*vdd}
rb0 b0 band0 1k
rb1 b1 band1 1k
rb2 b2 band2 1k
rb3 b3 band3 1k
vhold vt_hold 0 0
vtune vtune_src 0 {vtune_set}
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

* START-UP KICK
* The ring rests at its symmetric balance point after the operating point. A 0.5 mA, 40 ps pulse across
* the tap output reaches stage 0 through the tap's collector-base capacitance and starts it.
ikick div_p div_n pulse(0 0.5m 10p 10p 10p 40p 1)

* A 1 Tohm conductance on every node helps the operating point converge at the hot corners.
.option method=trap rshunt=1e12
.control
let fest = 1.2e9
let vtune_lo = 0.9
let vtune_hi = 1.7
let flo = vector(16)
let fhi = vector(16)

* BAND EDGES
* Each run settles for 1.5 ns and two periods, then times three periods of PH0 at about 50 steps a period.
* The estimate for the next run is the last result, so it follows the band curves.
* A run that finds no period is repeated twice with the estimate halved.
* Band and VTUNE are parameters, which take effect at each reset.
foreach band 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let code = $band
  let bit3 = floor(code/8)
  let bit2 = floor((code - 8*bit3)/4)
  let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
  let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
  alterparam band_bit0 = $&bit0
  alterparam band_bit1 = $&bit1
  alterparam band_bit2 = $&bit2
  alterparam band_bit3 = $&bit3
  foreach edge 0 1
    if $edge = 0
      alterparam vtune_set = $&vtune_lo
    else
      alterparam vtune_set = $&vtune_hi
    end
    let f = 0
    let tries = 0
    while f = 0 & tries < 3
      let tstep = 1/(50*fest)
      let tfrom = 1.5n + 2/fest
      let tstop = tfrom + 6/fest
      reset
      tran $&tstep $&tstop
      let d0 = v(ph0_p)-v(ph0_n)
      let t1 = -1
      let t2 = -1
      meas tran t1 when d0=0 rise=1 from=$&tfrom
      meas tran t2 when d0=0 rise=4 from=$&tfrom
      if t1 > 0 & t2 > t1
        let f = 3/(t2-t1)
        let fest = f
      else
        let fest = fest/2
      end
      let tries = tries + 1
      destroy all
    end
    if $edge = 0
      let flo[code] = f
      echo "fband_lo_$band = $&f"
    else
      let fhi[code] = f
      echo "fband_hi_$band = $&f"
    end
  end
end

* VTUNE SWEEP
* Rail to rail in 0.1 V steps at the lowest, a middle and the highest band. The 0 V point is run twice
* and only the second is printed, so that every printed point is timed from a neighbour's result.
foreach band 00 08 15
  let code = $band
  let bit3 = floor(code/8)
  let bit2 = floor((code - 8*bit3)/4)
  let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
  let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
  alterparam band_bit0 = $&bit0
  alterparam band_bit1 = $&bit1
  alterparam band_bit2 = $&bit2
  alterparam band_bit3 = $&bit3
  let fest = 0.92*flo[code]
  if fest = 0
    let fest = 0.8e9
  end
  let warmup = 1
  foreach point 000 000 010 020 030 040 050 060 070 080 090 100 110 120 130 140 150 160 170 180 190 200 210 220 230 240 250
    let vt = $point/100
    alterparam vtune_set = $&vt
    let f = 0
    let tries = 0
    while f = 0 & tries < 3
      let tstep = 1/(50*fest)
      let tfrom = 1.5n + 2/fest
      let tstop = tfrom + 6/fest
      reset
      tran $&tstep $&tstop
      let d0 = v(ph0_p)-v(ph0_n)
      let t1 = -1
      let t2 = -1
      meas tran t1 when d0=0 rise=1 from=$&tfrom
      meas tran t2 when d0=0 rise=4 from=$&tfrom
      if t1 > 0 & t2 > t1
        let f = 3/(t2-t1)
        let fest = f
      else
        let fest = fest/2
      end
      let tries = tries + 1
      destroy all
    end
    if warmup = 0
      echo "fsweep_{$band}_$point = $&f"
    end
    let warmup = 0
  end
end
.endc
.end

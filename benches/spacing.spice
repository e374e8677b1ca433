* spacing bench: phase spacing of ring_core at 3.0 GHz with mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.include build/netlist/bias.spice
.include build/netlist/vco_tune.spice
.include build/netlist/ring_core.spice
.param vdd=2.5 vddd=1.2

* SUPPLY AND BIAS
* The bias cell feeds IB_RING, IB_VT and VMID as in the loop. Its other outputs sink into VSS.
vdda vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd ibr ibt 0 0 0 0 0 0 vmid vth_hi vth_lo bias

* CONTROLS
* band 14 to start, moved by the tuning below to the band that holds 3.0 GHz; BAND bits follow VDDA
* through 1 kohm
vsel0 sel0 0 0
vsel1 sel1 0 1
vsel2 sel2 0 1
vsel3 sel3 0 1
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

* START-UP KICK
* The ring rests at its symmetric balance point after the operating point. A 0.5 mA, 40 ps pulse across
* the tap output reaches stage 0 through the tap's collector-base capacitance and starts it.
ikick div_p div_n pulse(0 0.5m 10p 10p 10p 40p 1)

* Sparse 1.3 as in the ring bench, where KLU lost operating points after earlier runs
.option method=trap sparse
.control
let ftarget = 3e9
let window = 0.01
let found = -1
let vt = 1.3

* TUNING
* Band 14 first, then one band down or up at a time until a band reaches 3.0 GHz inside the VTUNE
* window of 0.9 to 1.7 V. Two short runs at VTUNE 1.2 and 1.5 V give one secant step to 3.0 GHz within
* the mismatch of this sample. Each period is timed over three cycles from 1.5 ns. A run of 3.5 ns holds
* them down to 2 GHz, and a ring that finds none there runs again for 5 ns, so a ring down to 0.9 GHz is
* still measured.
* The search must start at band 14 at slow. Band 13 also reaches 3.0 GHz inside the window there, at
* about 1.53 V, where the spacing is larger (see the note on the spacing bench's band).
let vt_a = 1.2
let vt_b = 1.5
let band = 14
let step = 0
let trials = 0
while found < 0 & trials < 6
  let trials = trials + 1
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  alter vsel0 = bit0
  alter vsel1 = bit1
  alter vsel2 = bit2
  alter vsel3 = bit3
  let f_a = 0
  let f_b = 0
  foreach point 0 1
    if $point = 0
      alter vtune = vt_a
    else
      alter vtune = vt_b
    end
    let t1 = -1
    let t2 = -1
    foreach length 3.5n 5n
      if t2 <= t1
        tran 6p $length
        let d0 = v(ph0_p)-v(ph0_n)
        let t1 = -1
        let t2 = -1
        meas tran t1 when d0=0 rise=1 from=1.5n
        meas tran t2 when d0=0 rise=4 from=1.5n
      end
    end
    if t1 > 0 & t2 > t1
      if $point = 0
        let f_a = 3/(t2-t1)
      else
        let f_b = 3/(t2-t1)
      end
    end
    destroy all
  end
  let fa_ghz = f_a*1e-9
  let fb_ghz = f_b*1e-9
  echo "f_vt1p2_ghz_band$&band = $&fa_ghz"
  echo "f_vt1p5_ghz_band$&band = $&fb_ghz"
  let move = 0
  if f_a > 0 & f_b > f_a
    let vt = vt_a + (vt_b-vt_a)*(ftarget-f_a)/(f_b-f_a)
    if vt < 0.9
      let move = -1
    end
    if vt > 1.7
      let move = 1
    end
    if move = 0
      let found = band
    end
  end
  if move = 0 | move = -step | band + move < 0 | band + move > 15
    let trials = 6
  else
    let step = move
    let band = band + move
  end
end
print vt
echo "band = $&found"

* CROSSINGS
* 200 steps a period; every phase is timed from the first PH0 rise after 1.5 ns, and the run ends 2.6
* periods of 3.0 GHz later, past the next PH0 rise of a ring up to 30 % slow. Later periods give the same
* spacing within 0.01 deg (datasheet, Oscillator). A run that lands more than 1 % off 3.0 GHz takes one
* more secant step from its own period. One that is still off, or a ring that no band brings to 3.0 GHz,
* prints no crossings, so the report fails.
let settle = 1.5n
let tstop = settle + 2.6/ftarget
let valid = 0
let attempt = 0
while found >= 0 & valid = 0 & attempt < 2
  let attempt = attempt + 1
  alter vtune = vt
  tran 1.5p $&tstop
  let d0 = v(ph0_p)-v(ph0_n)
  let d1 = v(ph1_p)-v(ph1_n)
  let d2 = v(ph2_p)-v(ph2_n)
  let d3 = v(ph3_p)-v(ph3_n)
  let d4 = v(ph4_p)-v(ph4_n)
  let d5 = v(ph5_p)-v(ph5_n)
  let d6 = v(ph6_p)-v(ph6_n)
  let d7 = v(ph7_p)-v(ph7_n)
  let tc0 = -1
  let tc0_next = -1
  meas tran tc0 when d0=0 rise=1 from=$&settle
  meas tran tc0_next when d0=0 rise=2 from=$&settle
  if tc0 > 0 & tc0_next > tc0
    let tperiod = tc0_next-tc0
    let f_c = 1/tperiod
    if abs(f_c/ftarget - 1) <= window
      let valid = 1
      let tcross = vector(8)
      let tcross[0] = tc0
      foreach k 1 2 3 4 5 6 7
        let tck = -1
        meas tran tck when d$k=0 rise=1 from=$&tc0
        if tck > tc0
          let tcross[$k] = tck
        else
          let valid = 0
        end
      end
    else
      echo "spacing: $&f_c Hz at VTUNE $&vt V, one more secant step"
      let vt = vt_b + (vt-vt_b)*(ftarget-f_b)/(f_c-f_b)
    end
  end
end
if valid = 1
  let error_deg_est = 0
  foreach k 0 1 2 3 4 5 6 7
    let tk = tcross[$k]
    echo "tcross_$k = $&tk"
  end
  echo "tperiod = $&tperiod"
  foreach k 0 1 2 3 4 5 6
    let spacing = (tcross[$k+1]-tcross[$k])*360/tperiod
    let err = abs(spacing-45)
    if err > error_deg_est
      let error_deg_est = err
    end
  end
  let spacing = (tcross[0]+tperiod-tcross[7])*360/tperiod
  let err = abs(spacing-45)
  if err > error_deg_est
    let error_deg_est = err
  end
  let f_ghz = 1e-9/tperiod
  print f_ghz
  print error_deg_est
else
  echo "spacing: no band at 3.0 GHz within 1 %, or a crossing was not found, no figures"
end
.endc
.end

* spacing_band bench: phase spacing of ring_core at 3.0 GHz with mismatch, in a given band
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.include build/netlist/bias.spice
.include build/netlist/vco_tune.spice
.include build/netlist/ring_core.spice
.include build/netlist/div2.spice
.param vdd=2.5 vddd=1.2 band=14

* SUPPLY AND BIAS
* The bias cell feeds IB_RING, IB_VT, IB_DIV and VMID as in the loop. Its other outputs sink into VSS.
vdda vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd ibr ibt ibd 0 0 0 0 0 vmid vth_hi vth_lo bias

* CONTROLS
* BAND bits from the band parameter, at VDDA through 1 kohm
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}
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
* 40 fF lane on every phase node. The tap drives div2 as in pll_clock, whose outputs see 30 fF a side
* in place of the sampler and the prescaler.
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
xdiv2 vdda 0 div_p div_n half_p half_n ibd div2
chalfp half_p 0 30f
chalfn half_n 0 30f

* START-UP KICK
* as in the spacing bench: 0.5 mA for 40 ps across the tap output starts the ring from its balance point
ikick div_p div_n pulse(0 0.5m 10p 10p 10p 40p 1)

.option method=trap sparse
.control
let ftarget = 3e9
let window = 0.002
let vt_a = 1.2
let vt_b = 1.5

* TUNING
* Two short runs at VTUNE 1.2 and 1.5 V, each period timed over three cycles from 1.5 ns, give the
* first secant step to 3.0 GHz.
let f_a = 0
let f_b = 0
foreach point 0 1
  if $point = 0
    alter vtune = vt_a
  else
    alter vtune = vt_b
  end
  tran 6p 3.5n
  let d0 = v(ph0_p)-v(ph0_n)
  let t1 = -1
  let t2 = -1
  meas tran t1 when d0=0 rise=1 from=1.5n
  meas tran t2 when d0=0 rise=4 from=1.5n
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
print fa_ghz fb_ghz
let vt = 0
if f_a > 0 & f_b > f_a
  let vt = vt_a + (vt_b-vt_a)*(ftarget-f_a)/(f_b-f_a)
end

* CROSSINGS
* The heat of the HBTs moves the ring for some nanoseconds after the start, so the spacing is the
* mean over the four periods after 3 ns, at 200 steps a period. A run more than 0.2 % off 3.0 GHz
* takes one more secant step from its own frequency, up to three runs.
let settle = 3n
let periods = 4
let tstop = settle + (periods + 1.2)/ftarget
let valid = 0
let attempt = 0
let vt_last = vt_b
let f_last = f_b
while vt > 0 & valid = 0 & attempt < 3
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
  let start = -1
  let stop = -1
  meas tran start when d0=0 rise=1 from=$&settle
  meas tran stop when d0=0 rise=5 from=$&settle
  if start > 0 & stop > start
    let tperiod = (stop-start)/periods
    let f_c = 1/tperiod
    if abs(f_c/ftarget - 1) <= window
      let valid = 1
      let tsum = vector(8)*0
      foreach n 1 2 3 4
        let tc0 = -1
        meas tran tc0 when d0=0 rise=$n from=$&settle
        foreach k 1 2 3 4 5 6 7
          let tck = -1
          meas tran tck when d$k=0 rise=1 from=$&tc0
          if tc0 > 0 & tck > tc0
            let tsum[$k] = tsum[$k] + tck - tc0
          else
            let valid = 0
          end
        end
      end
    else
      let vt_next = vt_last + (vt-vt_last)*(ftarget-f_last)/(f_c-f_last)
      let vt_last = vt
      let f_last = f_c
      let vt = vt_next
    end
  end
end
if valid = 1
  let f_ghz = 1e-9/tperiod
  echo "vtune_v = $&vt"
  echo "f_ghz = $&f_ghz"
  echo "tcross_0 = 0"
  foreach k 1 2 3 4 5 6 7
    let tk = tsum[$k]/periods
    echo "tcross_$k = $&tk"
  end
  echo "tperiod = $&tperiod"
else
  echo "spacing_band: the band does not reach 3.0 GHz within 0.2 %, or a crossing was not found, no figures"
end
.endc
.end

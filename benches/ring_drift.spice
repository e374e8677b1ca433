* ring_drift bench: band frequency against temperature at fixed VTUNE
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/vco_tune.spice
.include build/netlist/ring_core.spice
.param vdd=2.5 vddd=1.2
.param band_bit0=0 band_bit1=0 band_bit2=0 band_bit3=0

* SUPPLY AND BIAS
* IB stands in for the bias cell: 20 uA PTAT sourced from VDDA, VMID through 1 kohm
vdda vdda 0 {vdd}
bibt vdda ibt i = 20u*(temper+273.15)/300.15
bibr vdda ibr i = 20u*(temper+273.15)/300.15
vmid vmid_src 0 1.3
rmid vmid_src vmid 1k

* CONTROLS
* BAND bits at VDDA or 0 V through 1 kohm, VT_HOLD low, VTUNE held at 1.3 V by the bench
vb0 b0 0 {band_bit0*vdd}
vb1 b1 0 {band_bit1*vdd}
vb2 b2 0 {band_bit2*vdd}
vb3 b3 0 {band_bit3*vdd}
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
* The ring rests at its balance point after the operating point, so a 0.5 mA, 40 ps pulse
* across the tap output starts it.
ikick div_p div_n pulse(0 0.5m 10p 10p 10p 40p 1)

.option method=trap rshunt=1e12
.control
let worst = 0

* BANDS 0, 8 AND 15
* The first guess is below the band frequency at every corner, so the first run is long enough.
* That 27 C run only finds the frequency. It is rerun with its result as guess unless it was
* within 10 % of its own guess, so that every printed run has close to 50 steps a period.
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
  reset
  let fest = 0.8e9 + 0.15e9*code
  let f27 = 0
  let drift = 0

* TEMPERATURES
  let pass = 0
  foreach celsius 27 27 -40 125
    let celsius = $celsius
    let pass = pass + 1
    let skip = 0
    if pass = 2 & f27 > 0
      if abs(f27/fest - 1) < 0.1
        let skip = 1
      end
      let fest = f27
    end
    if skip = 0
      option temp=$&celsius

* PERIOD
* Five periods settle after the kick, then six are timed from the zero crossings of PH0, interpolated
* between time points. This avoids .meas, which keeps an old value when it fails. A run with fewer
* than seven rising crossings is repeated twice, each time twice as long.
      let f = 0
      let tries = 0
      while f = 0 & tries < 3
        let tstep = 1/(50*fest)
        let tfrom = 5*(2^tries)/fest
        let tstop = 13*(2^tries)/fest
        tran $&tstep $&tstop
        let d0 = v(ph0_p)-v(ph0_n)
        let tv = time
        let points = length(d0)
        let rises = 0
        let tfirst = 0
        let tlast = 0
        let k = 1
        while k < points & rises < 7
          if tv[k] > tfrom & d0[k-1] le 0 & d0[k] > 0
            let tcross = tv[k-1] - d0[k-1]*(tv[k]-tv[k-1])/(d0[k]-d0[k-1])
            let rises = rises + 1
            if rises = 1
              let tfirst = tcross
            end
            let tlast = tcross
          end
          let k = k + 1
        end
        if rises = 7
          let f = 6/(tlast-tfirst)
        end
        let tries = tries + 1
        destroy all
      end

      if celsius = 27
        let f27 = f
      else
        let f_ghz = f/1e9
        if celsius < 0
          echo "f_b{$band}_m40_ghz = $&f_ghz"
        else
          echo "f_b{$band}_125_ghz = $&f_ghz"
        end

* A ring that stopped, or no 27 C reference, counts as full drift.
        if f27 > 0 & f > 0
          let dev = 100*abs(f/f27 - 1)
        else
          let dev = 100
        end
        if dev > drift
          let drift = dev
        end
      end
    end
    if pass = 2
      let f_ghz = f27/1e9
      echo "f_b{$band}_27_ghz = $&f_ghz"
    end
  end

  echo "drift_b{$band}_pct = $&drift"
  if drift > worst
    let worst = drift
  end
end

echo "drift_pct = $&worst"
.endc
.end

* window_comp block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/netlist/pfd.spice
.include build/netlist/window_comp.spice
.param vdd=2.5 vddd=1.2
.csparam logic_supply={vddd}

.include benches/window_comp_circuit.spice

.option method=trap
.control
set wr_singlescale
set wr_vecnames

* WINDOW SWEEPS
* Each code is swept from 0.6 to 1.45 times its typical window 0.5 ns + 0.2 ns * code, padded by 0.1 ns,
* and never past 4.2 ns, because an FB edge nearer to half a period pairs with the other REF edge.
* WIDE and LEAD are read 0.5 ns and 0.7 ns after the REF falling edge, when the output latches have opened.
let codes = 16
let code = 0
let lead_errors = 0
let timing_runs = 0
while code lt codes
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8)
  let v0 = b0 * logic_supply
  let v1 = b1 * logic_supply
  let v2 = b2 * logic_supply
  let v3 = b3 * logic_supply
  alter vwin0 dc = $&v0
  alter vwin1 dc = $&v1
  alter vwin2 dc = $&v2
  alter vwin3 dc = $&v3
  let nominal = 0.5n + 0.2n * code
  let e_first = 0.6 * nominal - 0.1n
  let e_last = 1.45 * nominal + 0.1n
  if e_last gt 4.2n
    let e_last = 4.2n
  end
  let cycles = floor((e_last - e_first) / 0.1n) + 1
  let t_stop = 20n + cycles * 10n + 5n
  let wide_errors = 0

  foreach sign 1 -1
    if $sign gt 0
      set side = up
      let lag_at = 19.95n + e_first
      alter @vlag[pulse] = [ 0 $&logic_supply $&lag_at 100p 100p 0.9n 10.1n ]
      alter @vlead[pulse] = [ 0 0 19.65n 100p 100p 0.9n 9.9n ]
    else
      set side = dn
      let lead_at = 19.95n - e_first
      alter @vlag[pulse] = [ 0 0 20.25n 100p 100p 0.9n 10.1n ]
      alter @vlead[pulse] = [ 0 $&logic_supply $&lead_at 100p 100p 0.9n 9.9n ]
    end
    tran 50p $&t_stop
    if code lt 10
      wrdata timing_{$side}_0{$&code}.txt v(vddd) v(ref) v(lead) v(wide)
    else
      wrdata timing_{$side}_{$&code}.txt v(vddd) v(ref) v(lead) v(wide)
    end
    let timing_runs = timing_runs + 1

    meas tran vs find v(vddd) at=10n
    let half = vs / 2
    let narrow_at = 0
    let wide_at = 100
    let k = 0
    while k lt cycles
      let n = k + 1
      meas tran tref when v(ref)=$&half rise=$&n
      meas tran tfb when v(fb)=$&half rise=$&n
      let t_read = tref + 5.5n
      let t_after = tref + 5.7n
      meas tran w1 find v(wide) at=$&t_read
      meas tran w2 find v(wide) at=$&t_after
      meas tran l1 find v(lead) at=$&t_read
      meas tran l2 find v(lead) at=$&t_after
      let error_ns = abs(tfb - tref) * 1e9
      if (w1 gt half) ne (w2 gt half)
        let wide_errors = wide_errors + 1
      end
      if ((l1 gt half) ne (l2 gt half)) or ((l1 gt half) ne (tfb gt tref))
        let lead_errors = lead_errors + 1
      end
      if w1 gt half
        if error_ns lt wide_at
          let wide_at = error_ns
        end
      else
        if error_ns gt narrow_at
          let narrow_at = error_ns
        end
      end
      let k = k + 1
    end

    * window edge as the midpoint; a wide step below a narrow one counts as an error
    let window = (narrow_at + wide_at) / 2
    if wide_at lt narrow_at
      let wide_errors = wide_errors + 1
    end
    if code lt 10
      echo "win_{$side}_0$&code = $&window"
    else
      echo "win_{$side}_$&code = $&window"
    end
    if code = 4
      if $sign gt 0
        meas tran iavg avg i(vddd) from=20n to=$&t_stop
        let i_vddd_ua = -iavg * 1e6
        print i_vddd_ua
      end
    end
  end
  if code lt 10
    echo "wide_errors_0$&code = $&wide_errors"
  else
    echo "wide_errors_$&code = $&wide_errors"
  end
  let code = code + 1
end

print lead_errors
print timing_runs
.endc
.end


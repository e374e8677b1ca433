* window_comp output timing bench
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

let lead_errors = 0
let timing_runs = 0

* ALTERNATING SIGNS
* At code 0 the error alternates in sign every cycle and grows by 50 ps a pair from 50 ps, so LEAD toggles
* with the smallest errors. LEAD is judged from 0.15 ns of error, because closer to zero the order of the
* edges decides within the gate delays of the master.
alter vwin0 dc = 0
alter vwin1 dc = 0
alter vwin2 dc = 0
alter vwin3 dc = 0
let pairs = 20
let e_first = 0.05n
let e_step = 0.05n
let lag_at = 19.95n + e_first
let lag_period = 20n + e_step
let lead_at = 29.95n - e_first
let lead_period = 20n - e_step
alter @vlag[pulse] = [ 0 $&logic_supply $&lag_at 100p 100p 0.9n $&lag_period ]
alter @vlead[pulse] = [ 0 $&logic_supply $&lead_at 100p 100p 0.9n $&lead_period ]
let cycles = 2 * pairs
let t_stop = 20n + cycles * 10n + 5n
tran 50p $&t_stop
wrdata timing_alternating.txt v(vddd) v(ref) v(lead) v(wide)
let timing_runs = timing_runs + 1

meas tran vs find v(vddd) at=10n
let half = vs / 2
let k = 0
while k lt cycles
  let n = k + 1
  meas tran tref when v(ref)=$&half rise=$&n
  meas tran tfb when v(fb)=$&half rise=$&n
  let t_read = tref + 5.5n
  let t_after = tref + 5.7n
  meas tran l1 find v(lead) at=$&t_read
  meas tran l2 find v(lead) at=$&t_after
  if abs(tfb - tref) gt 0.15n
    if ((l1 gt half) ne (l2 gt half)) or ((l1 gt half) ne (tfb gt tref))
      let lead_errors = lead_errors + 1
    end
  end
  let k = k + 1
end

print lead_errors
print timing_runs
.endc
.end


* gm_cp block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/gm_cp.spice
.param vdd=2.5 vddd=1.2

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
ibias vdda ib 20u

* HOLD INPUTS
* Each hold node is the sampler's 30 fF (cap and switch) fed through 300 k, so it floats
* during a pulse but settles between runs.
vcm cm 0 {vdd-0.2}
vd vd 0 0
ehp hp_src cm vd 0 0.5
ehn hn_src cm vd 0 -0.5
rhp hp_src hold_p 300k
rhn hn_src hold_n 300k
chp hold_p 0 30f
chn hold_n 0 30f

* PULSE from the pulser: 1 ns wide every 10 ns, 50 ps edges, through 50 ohm
vpulse pulse_src 0 pulse(0 {vdd} 2n 50p 50p 0.95n 10n)
rpulse pulse_src pulse 50

* OUT held at VTUNE, the filter's 40 pF being stiff against these charges
vout out 0 1.3

xdut vdda 0 hold_p hold_n pulse ib out gm_cp

.control
* figures that outlive one analysis live in the constants plot
setplot const
let comp_low_v = 0
let comp_high_v = 2.5
let leak_pa = 0
let leak_rail_pa = 0
let qlist = vector(7)
let qends = vector(4)
let hold_kick_mv = 0
let k = 0

* STATIC TRANSFER, PULSE HELD HIGH
alter @vpulse[pulse] = [ 2.5 2.5 0 50p 50p 1n 10n ]
dc vd -0.3 0.3 0.01
let iout = i(vout)
let vds = v(vd)
let n = length(vds)
let mid = (n-1)/2
let gm_us = (iout[mid+1] - iout[mid-1])/(vds[mid+1] - vds[mid-1])*1e6
let i_p300_ua = iout[n-1]*1e6
let i_m300_ua = iout[0]*1e6
let gain_p300_pct = 100*(iout[n-1] - iout[mid])/(0.3*gm_us*1e-6)
let gain_m300_pct = 100*(iout[mid] - iout[0])/(0.3*gm_us*1e-6)
let offset_mv = -1e3*iout[mid]/(gm_us*1e-6)
print gm_us i_p300_ua i_m300_ua gain_p300_pct gain_m300_pct offset_mv

* OUTPUT COMPLIANCE
* Range around 1.3 V where the current at vd = +-0.2 V stays within 10 % of its value at 1.3 V.
foreach vdiff 0.2 -0.2
  alter vd dc = $vdiff
  dc vout 0 2.5 0.02
  let iv = i(vout)
  let vv = v(out)
  let nv = length(vv)
  let j = 0
  let jref = 0
  while j < nv
    if vv[j] < 1.3
      let jref = j
    end
    let j = j + 1
  end
  let iref = iv[jref]
  let j = jref
  let done = 0
  while j > 0
    if done = 0
      if abs(iv[j] - iref) > 0.1*abs(iref)
        let done = 1
        if vv[j] > comp_low_v
          let comp_low_v = vv[j]
        end
      end
    end
    let j = j - 1
  end
  let j = jref
  let done = 0
  while j < nv
    if done = 0
      if abs(iv[j] - iref) > 0.1*abs(iref)
        let done = 1
        if vv[j] < comp_high_v
          let comp_high_v = vv[j]
        end
      end
    end
    let j = j + 1
  end
end
print comp_low_v comp_high_v

* LEAKAGE, PULSE LOW
* leak_pa over VTUNE 0.9 to 1.7 V, leak_rail_pa over 0 to 2.5 V
alter @vpulse[pulse] = [ 0 0 0 50p 50p 1n 10n ]
foreach vdiff 0.3 0 -0.3
  alter vd dc = $vdiff
  dc vout 0 2.5 0.02
  let iv = i(vout)
  let vv = v(out)
  let j = 0
  while j < length(vv)
    if abs(iv[j])*1e12 > leak_rail_pa
      let leak_rail_pa = abs(iv[j])*1e12
    end
    if vv[j] > 0.89
      if vv[j] < 1.71
        if abs(iv[j])*1e12 > leak_pa
          let leak_pa = abs(iv[j])*1e12
        end
      end
    end
    let j = j + 1
  end
end
print leak_pa leak_rail_pa

* CHARGE PER PULSE
* Pulse at 12 ns, charge integrated over the 10 ns cycle around it.
alter vout dc = 1.3
alter @vpulse[pulse] = [ 0 2.5 2n 50p 50p 0.95n 10n ]
foreach vdiff -0.3 -0.2 -0.1 0 0.1 0.2 0.3
  alter vd dc = $vdiff
  tran 5p 22n
  meas tran qk integ i(vout) from=11n to=21n
  meas tran hold_lo min v(hold_p) from=11n to=21n
  meas tran hold_hi max v(hold_p) from=11n to=21n
  let qlist[k] = qk
  if k = 3
    let hold_kick_mv = 1e3*(hold_hi - hold_lo)
  end
  let k = k + 1
end
setplot const
let q_m300_fc = qlist[0]*1e15
let q_m100_fc = qlist[2]*1e15
let q_zero_fc = qlist[3]*1e15
let q_p100_fc = qlist[4]*1e15
let q_p300_fc = qlist[6]*1e15
let q_gain_fc_per_v = (qlist[4] - qlist[2])/0.2*1e15
let q_offset_mv = -1e3*qlist[3]/(q_gain_fc_per_v*1e-15)
print q_m300_fc q_m100_fc q_zero_fc q_p100_fc q_p300_fc q_gain_fc_per_v q_offset_mv hold_kick_mv

* CHARGE GAIN AT THE ENDS OF THE VTUNE RANGE
let k = 0
foreach vtune 0.9 1.7
  alter vout dc = $vtune
  foreach vdiff -0.1 0.1
    alter vd dc = $vdiff
    tran 5p 22n
    meas tran qk integ i(vout) from=11n to=21n
    let qends[k] = qk
    let k = k + 1
  end
end
setplot const
let q_gain_at_0v9_fc_per_v = (qends[1] - qends[0])/0.2*1e15
let q_gain_at_1v7_fc_per_v = (qends[3] - qends[2])/0.2*1e15
print q_gain_at_0v9_fc_per_v q_gain_at_1v7_fc_per_v
alter vout dc = 1.3
alter vd dc = 0

* SUPPLY CURRENT
op
let ivdda_ua = -i(vdda)*1e6
print ivdda_ua
.endc
.end

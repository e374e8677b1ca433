* fll_cp block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/fll_cp.spice
.param vdd=2.5 vddd=1.2

vdda vdda 0 {vdd}
ibias vdda ib 20u

* CONTROL INPUTS
* 20 ns slots, pulses start 5 ns into a slot, 50 ps edges, through 50 ohm.
* Slot 1: EN falls. Slot 2: UP and DN of 2 ns with EN low. Slot 4: EN rises.
* Slots 0, 3 and 5 are quiet references for the EN tests.
* Slots 6 to 10: UP of 0.3, 0.5, 1, 2 and 5 ns. Slots 11 to 15: DN of the same widths.
* The EN tests come first because the bias lines take tens of ns to settle after a long pulse.
vup_unit up_unit 0 dc 0 pwl(0 0 44.975n 0 45.025n 1 46.975n 1 47.025n 0 124.975n 0 125.025n 1 125.275n 1 125.325n 0 144.975n 0 145.025n 1 145.475n 1 145.525n 0 164.975n 0 165.025n 1 165.975n 1 166.025n 0 184.975n 0 185.025n 1 186.975n 1 187.025n 0 204.975n 0 205.025n 1 209.975n 1 210.025n 0)
vdn_unit dn_unit 0 dc 0 pwl(0 0 44.975n 0 45.025n 1 46.975n 1 47.025n 0 224.975n 0 225.025n 1 225.275n 1 225.325n 0 244.975n 0 245.025n 1 245.475n 1 245.525n 0 264.975n 0 265.025n 1 265.975n 1 266.025n 0 284.975n 0 285.025n 1 286.975n 1 287.025n 0 304.975n 0 305.025n 1 309.975n 1 310.025n 0)
ven_unit en_unit 0 dc 1 pwl(0 1 24.975n 1 25.025n 0 84.975n 0 85.025n 1)
eup up_src 0 up_unit 0 {vdd}
edn dn_src 0 dn_unit 0 {vdd}
een en_src 0 en_unit 0 {vdd}
rup up_src up 50
rdn dn_src dn 50
ren en_src en 50

* OUT held at VTUNE, the filter being stiff against these charges
vout out 0 1.3

xdut vdda 0 up dn en ib out fll_cp

.csparam vdd={vdd}

.control
setplot const
let q = vector(16)
let comp_low_v = 0
let comp_high_v = vdd
let leak_na = 0
let leak_rail_na = 0
let i_up_ma = 0
let i_dn_ma = 0
let ivdda_idle_ua = 0
let rails = vector(4)
let r = 0

* CHARGE PER PULSE
tran 10p 320n
let k = 0
while k < 16
  let t_from = k*20n + 1n
  let t_to = k*20n + 19n
  meas tran qslot integ i(vout) from=$&t_from to=$&t_to
  let q[k] = qslot
  let k = k + 1
end
meas tran ivdda_idle avg i(vdda) from=101n to=104n
let ivdda_idle_ua = -ivdda_idle*1e6
setplot const
let q_up_0p3_fc = q[6]*1e15
let q_up_0p5_fc = q[7]*1e15
let q_up_1_fc = q[8]*1e15
let q_up_2_fc = q[9]*1e15
let q_up_5_fc = q[10]*1e15
let q_dn_0p3_fc = -q[11]*1e15
let q_dn_0p5_fc = -q[12]*1e15
let q_dn_1_fc = -q[13]*1e15
let q_dn_2_fc = -q[14]*1e15
let q_dn_5_fc = -q[15]*1e15
let i_up_ma = (q_up_5_fc - q_up_2_fc)/3e3
let i_dn_ma = (q_dn_5_fc - q_dn_2_fc)/3e3
let q_up_intercept_fc = q_up_2_fc - i_up_ma*2e3
let q_dn_intercept_fc = q_dn_2_fc - i_dn_ma*2e3
let mismatch_pct = 200*(i_up_ma - i_dn_ma)/(i_up_ma + i_dn_ma)
let q_en_fall_fc = (q[1] - q[0])*1e15
let q_en_low_pulses_fc = (q[2] - q[3])*1e15
let q_en_rise_fc = (q[4] - q[5])*1e15
print q_up_0p3_fc q_up_0p5_fc q_up_1_fc q_up_2_fc q_up_5_fc
print q_dn_0p3_fc q_dn_0p5_fc q_dn_1_fc q_dn_2_fc q_dn_5_fc
print i_up_ma i_dn_ma mismatch_pct q_up_intercept_fc q_dn_intercept_fc
print q_en_fall_fc q_en_low_pulses_fc q_en_rise_fc

* OUTPUT COMPLIANCE AND RAILS
* Range around 1.3 V where each current stays within 10 % of its value at 1.3 V.
foreach side 1 0
  alter vup_unit dc = $side
  alter vdn_unit dc = 1 - $side
  dc vout 0 $&vdd 0.02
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
  let rails[r] = abs(iv[0])*1e3
  let rails[r+1] = abs(iv[nv-1])*1e3
  let r = r + 2
end
setplot const
let i_up_at_0v_ma = rails[0]
let i_up_at_vdd_ma = rails[1]
let i_dn_at_0v_ma = rails[2]
let i_dn_at_vdd_ma = rails[3]
print comp_low_v comp_high_v i_up_at_0v_ma i_up_at_vdd_ma i_dn_at_0v_ma i_dn_at_vdd_ma

* LEAKAGE WITH EN LOW, UP AND DN HELD HIGH
* leak_na over VTUNE 0.9 to 1.7 V, leak_rail_na over 0 V to VDDA
alter ven_unit dc = 0
alter vup_unit dc = 1
alter vdn_unit dc = 1
dc vout 0 $&vdd 0.02
let iv = i(vout)
let vv = v(out)
let j = 0
while j < length(iv)
  if abs(iv[j])*1e9 > leak_rail_na
    let leak_rail_na = abs(iv[j])*1e9
  end
  if vv[j] > 0.89
    if vv[j] < 1.71
      if abs(iv[j])*1e9 > leak_na
        let leak_na = abs(iv[j])*1e9
      end
    end
  end
  let j = j + 1
end
setplot const
print leak_na leak_rail_na ivdda_idle_ua
.endc
.end

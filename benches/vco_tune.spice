* vco_tune block bench
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/vco_tune.spice
.param vdd=2.5 vddd=1.2

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
bib vdda ib i = 20u*(temper+273.15)/300.15
vmid vmid_src 0 1.3
rmid vmid_src vmid 1k

* CONTROLS
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
bb0 b0 0 v = v(vdda)*v(sel0)
bb1 b1 0 v = v(vdda)*v(sel1)
bb2 b2 0 v = v(vdda)*v(sel2)
bb3 b3 0 v = v(vdda)*v(sel3)
rb0 b0 band0 1k
rb1 b1 band1 1k
rb2 b2 band2 1k
rb3 b3 band3 1k
vhold hold_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 1u 2u)
rhold hold_src vt_hold 1k
vtune vtune_src 0 1.3
rtune vtune_src vtune 1k

xtune vdda 0 vtune band0 band1 band2 band3 vt_hold vmid ib itune_a itune_l vco_tune

* 45 pF stands in for the loop filter; it starts at 2.5 V for the preset run
cfilt vtune 0 45p
.ic v(vtune)=2.5

* LOADS
* ring_core terminates each ITUNE port in a 4 x 5u/1u diode
vsa ia 0 0
vsl il 0 0
xda itune_a itune_a ia 0 sg13_hv_nmos w=5u l=1u ng=1 m=4
xdl itune_l itune_l il 0 sg13_hv_nmos w=5u l=1u ng=1 m=4

.control
* TUNING CURRENTS
* Bands 0, 8 and 15, VTUNE rail to rail; the difference ITUNE_A - ITUNE_L must rise everywhere.
foreach band 0 8 15
  let code = $band
  let bit3 = floor(code/8)
  let bit2 = floor((code - 8*bit3)/4)
  let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
  let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
  alter vsel0 = bit0
  alter vsel1 = bit1
  alter vsel2 = bit2
  alter vsel3 = bit3
  dc vtune 0 2.5 0.05
  let steer = i(vsa)-i(vsl)
  let step = steer[1,length(steer)-1]-steer[0,length(steer)-2]
  let min_step_na = minimum(step)*1e9
  let ia = i(vsa)*1e6
  let il = i(vsl)*1e6
  let idd = -i(vdda)*1e6
  let a_0 = ia[0]
  let l_0 = il[0]
  let a_09 = ia[18]
  let l_09 = il[18]
  let a_13 = ia[26]
  let l_13 = il[26]
  let a_17 = ia[34]
  let l_17 = il[34]
  let a_25 = ia[50]
  let l_25 = il[50]
  let i_vdda_13 = idd[26]
  echo "ia_ua_v000_b$band = $&a_0"
  echo "il_ua_v000_b$band = $&l_0"
  echo "ia_ua_v090_b$band = $&a_09"
  echo "il_ua_v090_b$band = $&l_09"
  echo "ia_ua_v130_b$band = $&a_13"
  echo "il_ua_v130_b$band = $&l_13"
  echo "ia_ua_v170_b$band = $&a_17"
  echo "il_ua_v170_b$band = $&l_17"
  echo "ia_ua_v250_b$band = $&a_25"
  echo "il_ua_v250_b$band = $&l_25"
  echo "steer_min_step_na_b$band = $&min_step_na"
  echo "i_vdda_ua_b$band = $&i_vdda_13"
  destroy all
end

* VTUNE PRESET
* The filter, left at 2.5 V, is tied to VMID when VT_HOLD rises at 10 ns.
alter rtune = 1e12
tran 1n 1.1u
let settle = -1
meas tran settle when v(vtune)=1.31 fall=1
if settle > 0
  let t_preset_ns = (settle-10n)*1e9
  print t_preset_ns
end
meas tran vtune_held find v(vtune) at=1.05u
print vtune_held
.endc
.end

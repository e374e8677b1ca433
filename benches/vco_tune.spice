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
vhold vt_hold 0 0
vtune vtune_src 0 1.3
rtune vtune_src vtune 1k

xtune vdda 0 vtune band0 band1 band2 band3 vt_hold vmid ib itune_a itune_l vco_tune

* LOADS
* ring_core terminates each ITUNE port in a 4 x 5u/1u diode
vsa ia 0 0
vsl il 0 0
xda itune_a itune_a ia 0 sg13_hv_nmos w=5u l=1u ng=1 m=4
xdl itune_l itune_l il 0 sg13_hv_nmos w=5u l=1u ng=1 m=4

.control
op
let i_a_ua = i(vsa)*1e6
let i_l_ua = i(vsl)*1e6
print i_a_ua i_l_ua v(itune_a) v(itune_l) v(xtune.fine_a) v(xtune.fine_l) v(xtune.sum_a) v(xtune.sum_l)
print v(band0) v(xtune.band0_b)
dc vtune 0 2.5 0.1
print i(vsa) i(vsl)
.endc
.end

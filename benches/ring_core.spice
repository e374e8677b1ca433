* ring_core block bench
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/ring_core.spice
.param vdd=2.5 vddd=1.2

* SUPPLY AND BIAS
* PTAT currents of band 8 at VTUNE = VMID, 26 and 10 units of 6.67 uA at 27 C
vdda vdda 0 {vdd}
bib vdda ib i = 20u*(temper+273.15)/300.15
bita vdda itune_a i = 173.3u*(temper+273.15)/300.15
bitl vdda itune_l i = 66.7u*(temper+273.15)/300.15

xring vdda 0 itune_a itune_l ib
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

* The ring has a symmetric balance point, so stage 0 is held apart for the operating point to start it.
.ic v(xring.s0_p)=2.5 v(xring.s0_n)=2.1

.option method=trap
.control
tran 4p 8n
let d0 = v(ph0_p)-v(ph0_n)
let ddiv = v(div_p)-v(div_n)
let t1 = -1
let t2 = -1
meas tran t1 when d0=0 rise=1 from=3n
meas tran t2 when d0=0 rise=11 from=3n
if t1 > 0 & t2 > t1
  let f_ghz = 10/(t2-t1)/1e9
else
  let f_ghz = 0
end
print f_ghz
meas tran ph_lo min v(ph0_p) from=3n
meas tran ph_hi max v(ph0_p) from=3n
let swing_ph_v = ph_hi-ph_lo
print swing_ph_v
meas tran div_lo min v(div_p) from=3n
meas tran div_hi max v(div_p) from=3n
let swing_div_v = div_hi-div_lo
print swing_div_v
meas tran ivdd avg i(vdda) from=3n
let i_vdda_ma = -ivdd*1e3
print i_vdda_ma
let vce = v(xring.xstage0.out_p)-v(xring.xstage0.tail_a)
meas tran vce_max max vce from=3n
print vce_max
.endc
.end

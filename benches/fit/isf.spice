* ring impulse sensitivity: charge kicks across stage 0 of ring_core in one transient
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param band=13 vtune=1.58
.param period=333p kicks=20 spacing=1.618 kick=50u start=2.5n steps=200
.param bit0={band - 2*floor(band/2)} bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)} bit3={floor(band/8)}
.csparam tstep={period/steps}
.csparam tstop={start + kicks*spacing*period}

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd ib_ring ib_vt ib_div ib_pre ib_fcp ib_pul ib_gm ib_mon vmid vth_hi vth_lo bias
vdiv ib_div 0 1.0
vpre ib_pre 0 1.0
vfcp ib_fcp 0 1.0
vpul ib_pul 0 1.0
vgm ib_gm 0 1.0
vmon ib_mon 0 1.0

* CONTROLS, BAND at VDDA or 0 V through 1 kohm
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}
rb0 b0 band0 1k
rb1 b1 band1 1k
rb2 b2 band2 1k
rb3 b3 band3 1k
vhold vt_hold 0 0
vtune vtune 0 {vtune}

xtune vdda 0 vtune band0 band1 band2 band3 vt_hold vmid ib_vt itune_a itune_l vco_tune
xring vdda 0 itune_a itune_l ib_ring ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ ph4_p ph4_n ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n tap_p tap_n ring_core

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
ctp tap_p 0 30f
ctn tap_n 0 30f

* START-UP KICK
ikick tap_p tap_n pulse(0 0.5m 10p 10p 10p 40p 1)

* CHARGE KICKS
* A kick of 50 uA for 20 ps (1 fC) every 1.618 periods, so that successive kicks land at phases spread by
* the golden ratio. The ring's edges settle within 0.25 ns of a kick. The source reaches stage 0's nodes inside
* ring_core.
iisf xring.s0_p xring.s0_n pulse(0 {kick} {start} 5p 5p 15p {spacing*period})

* Sparse 1.3, because KLU lost the operating point of ring_core with its complement straps at tt.
* The step is 200 points a period with trap, because twice that step moved the shifts by up to 0.5 ps.
* The frequency check before the kicks runs at 100 points a period.
.option rshunt=1e12 sparse
.save v(itune_a) v(itune_l) v(ib_ring) v(xring.s0_p) v(xring.s0_n) v(xring.s1_p) v(xring.s1_n) v(xring.s2_p) v(xring.s2_n) v(xring.s3_p) v(xring.s3_n)
.control
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata isf.txt v(itune_a) v(itune_l) v(ib_ring) v(xring.s0_p) v(xring.s0_n) v(xring.s1_p) v(xring.s1_n) v(xring.s2_p) v(xring.s2_n) v(xring.s3_p) v(xring.s3_n)
let points = length(time)
echo "isf_points = $&points"
echo "isf_tstop_s = $&tstop"
.endc
.end

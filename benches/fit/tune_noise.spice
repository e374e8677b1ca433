* tuning noise: vco_tune, the bias cell and ring_core's tail mirrors as the ring's frequency noise by .noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param band=13 vtune=1.58 dfda=1e12 dfdl=-1e12
.param bit0={band - 2*floor(band/2)} bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4) - 2*floor(band/8)} bit3={floor(band/8)}
.csparam dfda={dfda}
.csparam dfdl={dfdl}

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

* FREQUENCY NOISE
* The ring follows ITUNE_A and ITUNE_L, the gates of its tail mirrors, so slow noise there moves its frequency
* by dfda and dfdl (Hz/A of the fit's tail currents) times the node's conductance. The conductance is read
* from the change of each node with 1 uA added, and the output v(freq) is then in Hz.
ipert_a 0 itune_a dc 0 ac 1
ipert_l 0 itune_l dc 0
efa fa 0 itune_a 0 1
efl freq fa itune_l 0 1

* ngspice runs no .noise with KLU
.option rshunt=1e12 sparse
.control
op
alter ipert_a dc = 1u
op
alter ipert_a dc = 0
alter ipert_l dc = 1u
op
alter ipert_l dc = 0
let ga = 1u/(op2.v(itune_a) - op1.v(itune_a))
let gl = 1u/(op3.v(itune_l) - op1.v(itune_l))
let gain_a = dfda*ga
let gain_l = dfdl*gl
echo "tune_conductance_a = $&ga"
echo "tune_conductance_l = $&gl"
alter efa gain = $&gain_a
alter efl gain = $&gain_l
noise v(freq) ipert_a dec 2 1e4 1e8 1
setplot previous
set filetype=ascii
write tune_noise.raw all
let points = length(frequency)
echo "tune_noise_points = $&points"
.endc
.end

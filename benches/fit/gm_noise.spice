* gm_cp output noise with PULSE high and the held pair balanced, by .noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vtune=1.3

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
vpd pd 0 0
xbias vdda 0 pd ib_ring ib_vt ib_div ib_pre ib_fcp ib_pul ib_gm ib_mon vmid vth_hi vth_lo bias
vring ib_ring 0 1.0
vvt ib_vt 0 1.0
vdiv ib_div 0 1.0
vpre ib_pre 0 1.0
vfcp ib_fcp 0 1.0
vpul ib_pul 0 1.0
vmon ib_mon 0 1.0

* The sampler holds both sides at the divide-by-2 common mode in lock, and OUT is held at VTUNE.
vhold_p hold_p 0 dc {vdd - 0.2} ac 1
vhold_n hold_n 0 {vdd - 0.2}
vpulse pulse 0 {vdd}
vout out 0 {vtune}
xgm vdda 0 hold_p hold_n pulse ib_gm out gm_cp
hout iout 0 vout 1

* ngspice runs no .noise with KLU
.option sparse
.control
noise v(iout) vhold_p dec 2 1e4 1e9
setplot previous
set wr_singlescale
wrdata gm_noise.txt onoise_spectrum
let points = length(frequency)
echo "gm_noise_points = $&points"
.endc
.end

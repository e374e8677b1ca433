* sampler chain fit: div2, sspd, pulser and gm_cp with the sampling edge walking through the divide-by-2 cycle
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* The reference runs faster than 100 MHz to keep the run short. In each period the
* divide-by-2 advances a whole number of cycles plus 1/nsamp, so nsamp samples walk once
* through its cycle. The sampler still tracks for over 1.5 ns, many times its time constant.
.param channel=15 nsamp=16 nwarm=2 pw=8 amp=0.15
.param cycles_per_sample=7
.param fhalf={channel*100e6}
.param tsample={(cycles_per_sample + 1/nsamp)/fhalf}
.param pw_bit0={pw - 2*floor(pw/2)}
.param pw_bit1={floor(pw/2) - 2*floor(pw/4)}
.param pw_bit2={floor(pw/4) - 2*floor(pw/8)}
.param pw_bit3={floor(pw/8)}
.csparam nsamp={nsamp}
.csparam nwarm={nwarm}
.csparam tsample={tsample}
.csparam fhalf={fhalf}
.csparam vdda_v={vdd}
.csparam vddd_v={vddd}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd 0 0
xbias vdda 0 pd ib_ring ib_vt ib_div ib_pre ib_fcp ib_pul ib_gm ib_mon vmid vth_hi vth_lo bias
vring ib_ring 0 1.0
vvt ib_vt 0 1.0
vfcp ib_fcp 0 1.0
vmon ib_mon 0 1.0
.option itl1=1000

* REFERENCE, 1.2 V through 50 ohm with 100 ps edges, high for 60 % of the period
vref ref_src 0 pulse(0 {vddd} 2n 100p 100p {0.6*tsample-100p} {tsample})
rref ref_src ref 50
xrefbuf vdda vddd 0 ref ref_d ref_a ref_buffer
cref_d ref_d 0 20f

* RING TAP, sine at the CML common mode through 50 ohm
vinp srcp 0 dc {vdd-0.2} sin({vdd-0.2} {amp} {2*fhalf} 0 0 90)
vinn srcn 0 dc {vdd-0.2} sin({vdd-0.2} {amp} {2*fhalf} 0 0 270)
rinp srcp in_p 50
rinn srcn in_n 50
xdiv vdda 0 in_p in_n half_p half_n ib_div div2

* DIVIDER LOAD
vmc mc_src 0 0
rmc mc_src mc 1k
xpre vdda vddd 0 half_p half_n mc clko ib_pre prescaler
cclko clko 0 15f

* CORE LOOP
vpw0 pw0 0 {pw_bit0*vdd}
vpw1 pw1 0 {pw_bit1*vdd}
vpw2 pw2 0 {pw_bit2*vdd}
vpw3 pw3 0 {pw_bit3*vdd}
vss_en ss_en 0 {vdd}
xsspd vdda 0 half_p half_n ref_a hold_p hold_n sspd
xpulser vdda 0 ref_a pw0 pw1 pw2 pw3 ss_en ib_pul vmid pulse pulser
xgm vdda 0 hold_p hold_n pulse ib_gm out gm_cp
* OUT held at VTUNE, the filter being stiff against one charge packet
vout out 0 1.3

ehd hdiff 0 hold_p hold_n 1
edv ddiff 0 half_p half_n 1

.control
* Steps are capped at 5 ps because a divider latch flips in about 10 ps.
let tstop = 2n + (nsamp + nwarm)*tsample + 0.5n
tran 5p $&tstop 0 5p

* EDGES OF THE FIRST COUNTED PERIOD
let half_vdda = vdda_v/2
let half_vddd = vddd_v/2
let nrise = nwarm + 1
meas tran t_refa when v(ref_a)=$&half_vdda rise=$&nrise
meas tran t_refd when v(ref_d)=$&half_vddd rise=$&nrise
meas tran t_pulse when v(pulse)=$&half_vdda rise=$&nrise
meas tran t_cross when v(ddiff)=0 rise=1 from=2n
echo "chain_refa_s = $&t_refa"
echo "chain_refd_s = $&t_refd"
echo "chain_pulse_s = $&t_pulse"
echo "chain_cross_s = $&t_cross"
echo "chain_fhalf_hz = $&fhalf"
echo "chain_period_s = $&tsample"

* DIVIDE-BY-2 OUTPUT
let slope = deriv(v(ddiff))
let t_from = t_refa
let t_to = t_refa + 4/fhalf
meas tran half_hi max v(half_p) from=$&t_from to=$&t_to
meas tran half_lo min v(half_p) from=$&t_from to=$&t_to
meas tran t_zero when v(ddiff)=0 rise=1 from=$&t_from
meas tran edge_slope find slope at=$&t_zero
let div2_swing = half_hi - half_lo
echo "chain_div2_swing_v = $&div2_swing"
echo "chain_div2_slope_v_per_s = $&edge_slope"

* PER-SAMPLE FIGURES
* charge into OUT over each period, pulse area, and the held difference in mid-pulse
let n = 0
while n < nsamp
  let t0 = t_refa + n*tsample - 0.3n
  let t1 = t0 + tsample
  let th = t_pulse + n*tsample + 0.3n
  meas tran q_cycle integ i(vout) from=$&t0 to=$&t1
  meas tran a_cycle integ v(pulse) from=$&t0 to=$&t1
  meas tran h_cycle find v(hdiff) at=$&th
  let width = a_cycle/vdda_v
  echo "chain_charge_$&n = $&q_cycle"
  echo "chain_width_$&n = $&width"
  echo "chain_hold_$&n = $&h_cycle"
  let n = n + 1
end
echo "chain_samples = $&n"
.endc
.end

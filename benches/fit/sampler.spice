* sampler fit: sspd tracking the real div2, which the ring tap drives
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* With the switch closed the hold nodes follow the divide-by-2 through the switch and the
* hold capacitance, which is the curve that a sampling edge freezes. It is read at points
* spaced evenly over one divide-by-2 cycle, after the divider has settled.
.param channel=15 amp=0.15 points=32
.param fhalf={channel*100e6}
.csparam fhalf={fhalf}
.csparam points={points}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd 0 0
xbias vdda 0 pd ib_ring ib_vt ib_div ib_pre ib_fcp ib_pul ib_gm ib_mon vmid vth_hi vth_lo bias
vring ib_ring 0 1.0
vvt ib_vt 0 1.0
vfcp ib_fcp 0 1.0
vpul ib_pul 0 1.0
vmon ib_mon 0 1.0
.option itl1=1000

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

* SAMPLER, switch closed, into gm_cp with its pulse off
vclk clk 0 0
vpulse pulse 0 0
xsspd vdda 0 half_p half_n clk hold_p hold_n sspd
xgm vdda 0 hold_p hold_n pulse ib_gm out gm_cp
vout out 0 1.3

ehd hdiff 0 hold_p hold_n 1
edv ddiff 0 half_p half_n 1

.control
* Steps are capped at 5 ps because a divider latch flips in about 10 ps.
let tstop = 2n + 3/fhalf
tran 5p $&tstop 0 5p

* the cycle starts at the last rising zero of the divide-by-2 output
let t_from = 2n
meas tran t_cross when v(ddiff)=0 rise=1 from=$&t_from
let period = 1/fhalf
let n = 0
while n < points
  let at = t_cross + period + n*period/points
  meas tran h_point find v(hdiff) at=$&at
  echo "sampler_hold_$&n = $&h_point"
  let n = n + 1
end
echo "sampler_points = $&n"
echo "sampler_fhalf_hz = $&fhalf"

* DIVIDE-BY-2 OUTPUT
let slope = deriv(v(ddiff))
let t_at = t_cross + period
meas tran edge_slope find slope at=$&t_at
let t_to = t_cross + 2*period
meas tran half_hi max v(half_p) from=$&t_cross to=$&t_to
meas tran half_lo min v(half_p) from=$&t_cross to=$&t_to
let swing = half_hi - half_lo
echo "div2_swing_v = $&swing"
echo "div2_slope_v_per_s = $&edge_slope"
.endc
.end

* sspd block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/sspd.spice
.param vdd=2.5 vddd=1.2

* The input runs 1/64 of a cycle per REF period faster than 15 x 100 MHz, so 64 samples
* walk once through the divide-by-2 period.
.param fin=1.5015625e9
.param tin={1/fin}

vdda vdda 0 {vdd}

* DIVIDE-BY-2 STAND-IN
* CML pair with rppd loads, 1 mA tail, 30 ps base edges
vbp bp 0 pulse({vdd-0.85} {vdd-0.55} 0 30p 30p {tin/2-30p} {tin})
vbn bn 0 pulse({vdd-0.55} {vdd-0.85} 0 30p 30p {tin/2-30p} {tin})
xq1 in_n bp tail 0 npn13G2 Nx=1
xq2 in_p bn tail 0 npn13G2 Nx=1
itail tail 0 1m
xrp vdda in_p 0 rppd w=4e-6 l=5.6e-6 m=1 b=0
xrn vdda in_n 0 rppd w=4e-6 l=5.6e-6 m=1 b=0
* prescaler input and wire
cip in_p 0 20f
cin in_n 0 20f

* REF_A, 2.5 V CMOS through 50 ohm, rising at 5 ns + k x 10 ns
vclk clk_src 0 pulse(0 {vdd} 5n 80p 80p 4.92n 10n)
rclk clk_src clk 50

xdut vdda 0 in_p in_n clk hold_p hold_n sspd
* gm_cp input (14 fF) and wire
chp hold_p 0 15f
chn hold_n 0 15f

* DC INPUT COPY FOR PEDESTAL, DROOP AND KICK
* Inputs 0.1 and 0.3 V below VDDA through 400 ohm. CLK2 holds from 5 ns for 9.6 ns.
vdp dc_p_src 0 {vdd-0.1}
vdn dc_n_src 0 {vdd-0.3}
rdp dc_p_src dc_p 400
rdn dc_n_src dc_n 400
vclk2 clk2_src 0 pulse(0 {vdd} 5n 80p 80p 9.6n 20n)
rclk2 clk2_src clk2 50
xdc vdda 0 dc_p dc_n clk2 dc_hold_p dc_hold_n sspd
cdp dc_hold_p 0 15f
cdn dc_hold_n 0 15f

.csparam vdd={vdd}
.csparam fin={fin}

* differential probes
ein vin 0 in_p in_n 1
ehd hdiff 0 hold_p hold_n 1
bdcm dc_cm 0 v=(v(dc_p)+v(dc_n))/2
edd dc_diff 0 dc_p dc_n 1

.control
setplot const
let nsamp = 64
let hold = vector(64)
let dtheta = 2*pi/nsamp

tran 10p 656n

* input reference edge: first rise of the differential input after 5 ns
let vin = v(vin)
let t = time
let j = 1
let tx = 0
while j < length(t)
  if tx = 0
    if t[j] > 5n
      if vin[j-1] < 0
        if vin[j] >= 0
          let tx = t[j-1] + (t[j] - t[j-1])*(0 - vin[j-1])/(vin[j] - vin[j-1])
        end
      end
    end
  end
  let j = j + 1
end

* held differential 0.8 ns after each sampling edge, the middle of the gm pulse
let n = 0
while n < nsamp
  let ts = 5.04n + (n + 1)*10n + 0.8n
  meas tran hsample find v(hdiff) at=$&ts
  let hold[n] = hsample
  let n = n + 1
end

* input phase of the first sample, edges taken at the CLK 50 % point
let cycles = (5.04n + 10n - tx)*fin
let theta0 = 2*pi*(cycles - floor(cycles))

* S-CURVE
* slopes are secants over three sample steps (17 deg) around each zero
let s_pp_mv = 1e3*(vecmax(hold) - vecmin(hold))
let slope_fall_v_per_rad = 0
let slope_rise_v_per_rad = 0
let zero_fall_deg = 0
let zero_rise_deg = 0
* the pair (last, first) is adjacent in phase too, because the curve is periodic
let n = 0
while n < nsamp
  let m = n + 1
  if m = nsamp
    let m = 0
  end
  let before = n - 1
  if before < 0
    let before = nsamp - 1
  end
  let after = m + 1
  if after = nsamp
    let after = 0
  end
  if hold[n] >= 0
    if hold[m] < 0
      let slope_fall_v_per_rad = (hold[after] - hold[before])/(3*dtheta)
      let zero_fall_deg = 180/pi*(theta0 + dtheta*(n + hold[n]/(hold[n] - hold[m])))
    end
  end
  if hold[n] < 0
    if hold[m] >= 0
      let slope_rise_v_per_rad = (hold[after] - hold[before])/(3*dtheta)
      let zero_rise_deg = 180/pi*(theta0 + dtheta*(n + hold[n]/(hold[n] - hold[m])))
    end
  end
  let n = n + 1
end
let zero_fall_deg = zero_fall_deg - 360*floor(zero_fall_deg/360)
let zero_rise_deg = zero_rise_deg - 360*floor(zero_rise_deg/360)

* INPUT SWING AND KICK
meas tran in_hi max v(in_p) from=100n to=110n
meas tran in_lo min v(in_p) from=100n to=110n
let in_swing_mv = 1e3*(in_hi - in_lo)
meas tran cm_hi max v(dc_cm) from=1n to=20n
meas tran cm_lo min v(dc_cm) from=1n to=20n
meas tran diff_hi max v(dc_diff) from=1n to=20n
meas tran diff_lo min v(dc_diff) from=1n to=20n
let kick_cm_mv = 1e3*(cm_hi - (vdd - 0.2))
if 1e3*((vdd - 0.2) - cm_lo) > kick_cm_mv
  let kick_cm_mv = 1e3*((vdd - 0.2) - cm_lo)
end
let kick_diff_mv = 1e3*(diff_hi - 0.2)
if 1e3*(0.2 - diff_lo) > kick_diff_mv
  let kick_diff_mv = 1e3*(0.2 - diff_lo)
end

* PEDESTAL AND DROOP
meas tran ped_p find v(dc_hold_p) at=5.34n
meas tran ped_n find v(dc_hold_n) at=5.34n
meas tran late_p find v(dc_hold_p) at=14.34n
meas tran late_n find v(dc_hold_n) at=14.34n
let pedestal_cm_mv = 1e3*((ped_p + ped_n)/2 - (vdd - 0.2))
let pedestal_diff_mv = 1e3*((ped_p - ped_n) - 0.2)
let droop_p_mv = 1e3*(late_p - ped_p)
let droop_diff_mv = 1e3*((late_p - late_n) - (ped_p - ped_n))

print in_swing_mv s_pp_mv slope_fall_v_per_rad slope_rise_v_per_rad zero_fall_deg zero_rise_deg
print pedestal_cm_mv pedestal_diff_mv droop_p_mv droop_diff_mv kick_cm_mv kick_diff_mv
.endc
.end

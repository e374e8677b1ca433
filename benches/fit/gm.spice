* gm fit: sspd, pulser and gm_cp on a divide-by-2 waveform whose phase at the sampling edge walks once round its cycle
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* The source stands in for the divide-by-2 output (its swing, zero-crossing slope and 400 ohm),
* so the sampler tracks a waveform of the right speed and gm_cp sees its input step from the
* tracking average to the held value at each sampling edge. The phase at the sampling edge
* moves 1/nsamp of a cycle a period.
.param fhalf=1.5e9 swing=0.36 slope=1.25e10 pw=8 nsamp=16 warm=1
.param fsource={fhalf + 100e6/nsamp}
.param pw_bit0={pw - 2*floor(pw/2)}
.param pw_bit1={floor(pw/2) - 2*floor(pw/4)}
.param pw_bit2={floor(pw/4) - 2*floor(pw/8)}
.param pw_bit3={floor(pw/8)}
.param sharpness={slope/(swing*6.283185307*fhalf)}
.param cycles={nsamp + warm}
.csparam cycles={cycles}
.csparam fsource={fsource}
.csparam warm={warm}
.csparam vdda_v={vdd}

* SUPPLY AND BIAS
* The bias cell makes IB as dVbe over an rppd resistor, so the bench current is PTAT and follows the rppd corner.
vdda vdda 0 {vdd}
vrr rr 0 1
xrr rr 0 0 rppd w=1u l=10u m=1 b=0
bibp vdda ib_pul i = 20u*(temper+273.15)/300.15 * (-i(vrr)) * 2662
bibg vdda ib_gm i = 20u*(temper+273.15)/300.15 * (-i(vrr)) * 2662
vmid_src vmid_s 0 1.3
rmid vmid_s vmid 2k

* REF_A, 2.5 V CMOS through 50 ohm with 60 ps edges, rising at 2 ns + k x 10 ns
vref ref_src 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
rref ref_src ref_a 50

* DIVIDE-BY-2 STAND-IN
bsp src_p 0 v = v(vdda) - 0.2 + swing/2*tanh(sharpness*sin(6.283185307*fsource*time))
bsn src_n 0 v = v(vdda) - 0.2 - swing/2*tanh(sharpness*sin(6.283185307*fsource*time))
rsp src_p in_p 400
rsn src_n in_n 400
* prescaler input and wire
cinp in_p 0 20f
cinn in_n 0 20f

* PW CODE
vpw0 pw0 0 {pw_bit0*vdd}
vpw1 pw1 0 {pw_bit1*vdd}
vpw2 pw2 0 {pw_bit2*vdd}
vpw3 pw3 0 {pw_bit3*vdd}
vss_en ss_en 0 {vdd}

* CORE LOOP
xsspd vdda 0 in_p in_n ref_a hold_p hold_n sspd
xpulser vdda 0 ref_a pw0 pw1 pw2 pw3 ss_en ib_pul vmid pulse pulser
xgm vdda 0 hold_p hold_n pulse ib_gm out gm_cp
* OUT held at VTUNE, the filter being stiff against one charge packet
vout out 0 1.3

ehd hdiff 0 hold_p hold_n 1

.control
* 16 ps steps give about 40 a cycle of the divide-by-2 stand-in. Against 12 ps they move the
* fitted slopes by about 0.2 %, and 20 ps moved them by 1 %.
let tstop = 2n + cycles*10n
tran 16p $&tstop 0 16p

* EDGES OF THE FIRST COUNTED CYCLE
let half_vdda = vdda_v/2
let nrise = warm + 1
meas tran t_refa when v(ref_a)=$&half_vdda rise=$&nrise
meas tran t_pulse when v(pulse)=$&half_vdda rise=$&nrise
let delay = t_pulse - t_refa
echo "gm_pulse_delay_s = $&delay"

* phase of the stand-in at the first counted sampling edge, in cycles
let phase = fsource*t_refa - floor(fsource*t_refa)
echo "gm_phase = $&phase"

* PER-CYCLE FIGURES
* charge into OUT, pulse area over VDDA, and the held difference 0.3 ns into the pulse
let n = 0
while n < cycles - warm
  let t0 = t_refa + n*10n - 1n
  let t1 = t0 + 10n
  let th = t_pulse + n*10n + 0.3n
  meas tran q_cycle integ i(vout) from=$&t0 to=$&t1
  meas tran a_cycle integ v(pulse) from=$&t0 to=$&t1
  meas tran h_cycle find v(hdiff) at=$&th
  let width = a_cycle/vdda_v
  echo "gm_charge_$&n = $&q_cycle"
  echo "gm_width_$&n = $&width"
  echo "gm_hold_$&n = $&h_cycle"
  let n = n + 1
end
echo "gm_cycles = $&n"
.endc
.end

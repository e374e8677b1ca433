* pulser fit: pulse width at PW = 0, 5, 10 and 15, one code a reference cycle, behind ref_buffer
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.csparam vdda_v={vdd}
.csparam vddd_v={vddd}

* SUPPLY AND BIAS
* The bias cell makes IB as dVbe over an rppd resistor, so the bench current is PTAT and follows the rppd corner.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrr rr 0 1
xrr rr 0 0 rppd w=1u l=10u m=1 b=0
bib vdda ib i = 20u*(temper+273.15)/300.15 * (-i(vrr)) * 2662
vmid_src vmid_s 0 1.3
rmid vmid_s vmid 2k

* REFERENCE, 1.2 V through 50 ohm with 100 ps edges, rising at 2 ns + k x 10 ns
vref ref_src 0 pulse(0 {vddd} 2n 100p 100p 4.9n 10n)
rref ref_src ref 50
xrefbuf vdda vddd 0 ref ref_d ref_a ref_buffer
* PFD, window comparator and pll_ctrl clock inputs
cref_d ref_d 0 20f
* sspd clock input
cref_a ref_a 0 15f

* PW CODES, changed while REF_A is low: a warm-up cycle at 8, then 0, 5, 10 and 15
vbit0 bit0 0 pwl(0 0 9.000n 0 9.050n 0 19.000n 0 19.050n 1 29.000n 1 29.050n 0 39.000n 0 39.050n 1)
vbit1 bit1 0 pwl(0 0 9.000n 0 9.050n 0 19.000n 0 19.050n 0 29.000n 0 29.050n 1 39.000n 1 39.050n 1)
vbit2 bit2 0 pwl(0 0 9.000n 0 9.050n 0 19.000n 0 19.050n 1 29.000n 1 29.050n 0 39.000n 0 39.050n 1)
vbit3 bit3 0 pwl(0 1 9.000n 1 9.050n 0 19.000n 0 19.050n 0 29.000n 0 29.050n 1 39.000n 1 39.050n 1)
epw0 pw0_src 0 bit0 0 {vdd}
epw1 pw1_src 0 bit1 0 {vdd}
epw2 pw2_src 0 bit2 0 {vdd}
epw3 pw3_src 0 bit3 0 {vdd}
rpw0 pw0_src pw0 1k
rpw1 pw1_src pw1 1k
rpw2 pw2_src pw2 1k
rpw3 pw3_src pw3 1k
vss_en ss_en 0 {vdd}

xdut vdda 0 ref_a pw0 pw1 pw2 pw3 ss_en ib vmid pulse pulser
* gm_cp pulse switches
cpulse pulse 0 30f

.control
* 20 ps steps hold the widths and delays within 1 ps of those at 10 ps.
tran 20p 52n 0 20p
let half = vdda_v/2
let half_d = vddd_v/2
meas tran t_refd when v(ref_d)=$&half_d rise=2
meas tran t_refa when v(ref_a)=$&half rise=2
meas tran t_pulse when v(pulse)=$&half rise=2
let lag = t_refa - t_refd
let delay = t_pulse - t_refa
echo "pulser_sample_lag_s = $&lag"
echo "pulser_delay_s = $&delay"
compose codes values 0 5 10 15
let n = 0
while n < 4
  let t0 = t_refa + n*10n - 0.5n
  let t1 = t0 + 8n
  meas tran area integ v(pulse) from=$&t0 to=$&t1
  let width = area/vdda_v
  let code = codes[n]
  echo "pulser_code_$&n = $&code"
  echo "pulser_width_$&n = $&width"
  let n = n + 1
end
echo "pulser_codes = $&n"
.endc
.end

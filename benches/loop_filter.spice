* loop_filter block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/loop_filter.spice
.param vdd=2.5 vddd=1.2

* 1 A ac probe, so v(vtune) reads the impedance in ohm
xdut vtune 0 loop_filter
iprobe 0 vtune dc 0 ac 1
rdc vtune vbias 1g
vbias vbias 0 {vdd/2}

.control
ac dec 100 1k 10g
let zmag = mag(v(vtune))
let zph = 180/pi*cph(v(vtune))

* C1 + C2 from 1 kHz, C2 from 10 GHz, R1 from the real part of the admittance at 300 MHz
let ilow = 0
let ihigh = length(frequency) - 1
let imid = 0
let k = 0
while k < length(frequency)
  if real(frequency[k]) < 300e6
    let imid = k
  end
  let k = k + 1
end
let w_low = 2*pi*real(frequency[ilow])
let w_high = 2*pi*real(frequency[ihigh])
let ctot = -1/(w_low*imag(v(vtune)[ilow]))
let c2 = -1/(w_high*imag(v(vtune)[ihigh]))
let y_mid = 1/v(vtune)[imid]
let r1 = 1/real(y_mid)
let c1 = ctot - c2
let fz = 1/(2*pi*r1*c1)
let fp = 1/(2*pi*r1*c1*c2/(c1+c2))

* phase peak lies at the geometric mean of fz and fp
let phmax = vecmax(zph)
let k = 0
let fpeak = 0
while k < length(frequency)
  if zph[k] = phmax
    let fpeak = real(frequency[k])
  end
  let k = k + 1
end

let r1_kohm = r1/1e3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let fz_mhz = fz/1e6
let fp_mhz = fp/1e6
let fpeak_mhz = fpeak/1e6
let phase_peak_deg = phmax
let z_5mhz_kohm = 0
let k = 0
while k < length(frequency)
  if real(frequency[k]) < 5e6
    let z_5mhz_kohm = zmag[k]/1e3
  end
  let k = k + 1
end
print r1_kohm c1_pf c2_pf fz_mhz fp_mhz fpeak_mhz phase_peak_deg z_5mhz_kohm
.endc
.end

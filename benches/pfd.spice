* pfd block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/netlist/pfd.spice
.param vdd=2.5 vddd=1.2

* SUPPLY
* The supplies ramp up from 0 V because the operating point of the latches failed to converge at slow -40 C.
vddd vddd 0 pwl(0 0 2n {vddd})

* STIMULUS
* FB runs 0.25 ns a cycle slower than REF, so e steps from -4.75 ns to +4.75 ns over 39 cycles.
vref ref_src 0 pulse(0 {vddd} 20n 100p 100p 4.9n 10n)
vfb fb_src 0 pulse(0 {vddd} 15.25n 100p 100p 0.9n 10.25n)
xbref ref ref_src vddd 0 sg13g2_buf_1
xbfb fb fb_src vddd 0 sg13g2_buf_1
vsync sync_src 0 pwl(0 {vddd} 12n {vddd} 12.1n 0)
rsync sync_src sync 1k
vdz dz_src 0 {vddd}
rdz dz_src dz_en 1k

* DUT AND LOADS
xdut vddd 0 ref fb sync dz_en up dn up_raw dn_raw pfd
* level_up input (about 25 fF) on UP and DN, window_comp inputs on the raw outputs
cup up 0 25f
cdn dn 0 25f
cupr up_raw 0 10f
cdnr dn_raw 0 10f

.option method=trap
.control
foreach dz 1 0
  if $dz = 0
    alter vdz dc=0
  end
  tran 20p 412n

  * width of each output in the cycle around the REF edge
  meas tran vs find v(vddd) at=10n
  let e = vector(39)*0.25 - 4.75
  let wup = vector(39)*0
  let wdn = vector(39)*0
  let wraw = vector(39)*0
  let j = 0
  while j lt 39
    let t1 = 15n + j*10n
    let t2 = t1 + 10n
    meas tran aup integ v(up) from=$&t1 to=$&t2
    meas tran adn integ v(dn) from=$&t1 to=$&t2
    meas tran araw integ v(up_raw) from=$&t1 to=$&t2
    let wup[j] = aup/vs*1e9
    let wdn[j] = adn/vs*1e9
    let wraw[j] = araw/vs*1e9
    let j = j + 1
  end
  print e wup wdn wraw

  if $dz = 1
    * dead zone as the offset of the width line between 2 and 4 ns
    let dz_up_ns = mean(e[27,35] - wup[27,35])
    let dz_dn_ns = mean(-e[3,11] - wdn[3,11])
    let up_in_zone_ns = vecmax(wup[16,22])
    let dn_in_zone_ns = vecmax(wdn[16,22])
    let w_up_dz_e1p5_ns = wup[25]
    let w_up_dz_e3_ns = wup[31]
    let w_dn_dz_em3_ns = wdn[7]
    meas tran iavg avg i(vddd) from=15n to=405n
    let i_vddd_ua = -iavg*1e6
    print dz_up_ns dz_dn_ns up_in_zone_ns dn_in_zone_ns
    print w_up_dz_e1p5_ns w_up_dz_e3_ns w_dn_dz_em3_ns i_vddd_ua
  else
    let up_wrong_side_ns = vecmax(wup[0,18])
    let dn_wrong_side_ns = vecmax(wdn[20,38])
    let raw_min_ns = wraw[19]
    let w_up_e0p25_ns = wup[20]
    let w_up_e0p5_ns = wup[21]
    let w_up_e1_ns = wup[23]
    let w_dn_em0p5_ns = wdn[17]
    let w_up_e3_ns = wup[31]
    print up_wrong_side_ns dn_wrong_side_ns raw_min_ns
    print w_up_e0p25_ns w_up_e0p5_ns w_up_e1_ns w_dn_em0p5_ns w_up_e3_ns
  end
end
.endc
.end

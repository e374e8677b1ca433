* window_comp block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/netlist/pfd.spice
.include build/netlist/window_comp.spice
.param vdd=2.5 vddd=1.2

* SUPPLY
* The supplies ramp up from 0 V because the operating point of the latches failed to converge at slow -40 C.
vddd vddd 0 pwl(0 0 2n {vddd})
vlogic vlogic 0 pwl(0 0 2n {vddd})

* STIMULUS
* FB runs 0.1 ns a cycle slower than REF, so e steps from -4.0 ns to +4.0 ns over 81 cycles.
vref ref_src 0 pulse(0 {vddd} 20n 100p 100p 4.9n 10n)
vfb fb_src 0 pulse(0 {vddd} 16n 100p 100p 0.9n 10.1n)
xbref ref ref_src vlogic 0 sg13g2_buf_1
xbfb fb fb_src vlogic 0 sg13g2_buf_1
vsync sync_src 0 pwl(0 {vddd} 12n {vddd} 12.1n 0)
rsync sync_src sync 1k
rdz vlogic dz_en 1k
vwin0 win0 0 0
vwin1 win1 0 0
vwin2 win2 0 {vddd}
vwin3 win3 0 0

* PFD AS THE SOURCE OF UP_RAW AND DN_RAW
xpfd vlogic 0 ref fb sync dz_en up dn up_raw dn_raw pfd
cup up 0 5f
cdn dn 0 5f

* DUT AND LOADS
xdut vddd 0 up_raw dn_raw ref win0 win1 win2 win3 wide lead window_comp
* pll_ctrl input pins behind a kit buffer
cwide wide 0 5f
clead lead 0 5f

.option method=trap
.control
foreach code 4 10
  if $code = 10
    alter vwin1 dc=1.2
    alter vwin2 dc=0
    alter vwin3 dc=1.2
  end
  tran 50p 840n

  * outputs read just before and just after the REF edge that follows each pair
  meas tran vs find v(vddd) at=10n
  let e = vector(81)*0.1 - 4
  let wide_bit = vector(81)*0
  let lead_bit = vector(81)*0
  let unstable = 0
  let j = 0
  while j lt 81
    let t1 = 29.6n + j*10n
    let t2 = t1 + 0.8n
    meas tran w1 find v(wide) at=$&t1
    meas tran w2 find v(wide) at=$&t2
    meas tran l1 find v(lead) at=$&t1
    meas tran l2 find v(lead) at=$&t2
    let wide_bit[j] = w1 gt vs/2
    let lead_bit[j] = l1 gt vs/2
    if (w1 gt vs/2) ne (w2 gt vs/2)
      let unstable = unstable + 1
    end
    if (l1 gt vs/2) ne (l2 gt vs/2)
      let unstable = unstable + 1
    end
    let j = j + 1
  end
  print e wide_bit lead_bit

  * window edges as midpoints between the last narrow and first wide step on each side
  let k = 40
  while k lt 80
    if wide_bit[k+1] = 1
      break
    end
    let k = k + 1
  end
  let win_pos_ns = e[k] + 0.05
  let k = 40
  while k gt 0
    if wide_bit[k-1] = 1
      break
    end
    let k = k - 1
  end
  let win_neg_ns = -e[k] + 0.05
  let wide_errors = 0
  let lead_errors = 0
  let j = 0
  while j lt 81
    if wide_bit[j] ne ((e[j] gt win_pos_ns) or (e[j] lt -win_neg_ns))
      let wide_errors = wide_errors + 1
    end
    if (abs(e[j]) gt 0.15) and (lead_bit[j] ne (e[j] gt 0))
      let lead_errors = lead_errors + 1
    end
    let j = j + 1
  end
  meas tran iavg avg i(vddd) from=20n to=830n
  let i_vddd_ua = -iavg*1e6
  if $code = 4
    let win4_pos_ns = win_pos_ns
    let win4_neg_ns = win_neg_ns
    let win4_wide_errors = wide_errors
    let win4_lead_errors = lead_errors
    let win4_unstable = unstable
    print win4_pos_ns win4_neg_ns win4_wide_errors win4_lead_errors win4_unstable i_vddd_ua
  else
    let win10_pos_ns = win_pos_ns
    let win10_neg_ns = win_neg_ns
    let win10_wide_errors = wide_errors
    let win10_lead_errors = lead_errors
    let win10_unstable = unstable
    print win10_pos_ns win10_neg_ns win10_wide_errors win10_lead_errors win10_unstable
  end
end
.endc
.end

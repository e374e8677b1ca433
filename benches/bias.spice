* bias block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/bias.spice
.param vdd=2.5 vddd=1.2

* SUPPLY RAMP AND POWER-DOWN
vdda vdda 0 dc {vdd} pwl(0 0 2u {vdd})
vpd pd_src 0 dc 0 pwl(0 0 5u 0 5.1n 0 5.1u {vdd} 6u {vdd} 6.0001u 0)
rpd pd_src pd 1k

xdut vdda 0 pd ib_ring ib_vt ib_div ib_pre ib_fcp ib_pul ib_gm ib_mon vmid vth_hi vth_lo bias

* CURRENT LOADS
* Four outputs end in a consumer-like diode, three at 1.0 V, one on a swept source.
vm0 ib_ring d0 0
xd0 d0 d0 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vm1 ib_vt d1 0
xd1 d1 d1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vm2 ib_div d2 0
xd2 d2 d2 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vm3 ib_pre d3 0
xd3 d3 d3 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
vm4 ib_fcp 0 1.0
vm5 ib_pul 0 1.0
vm6 ib_gm 0 1.0
vcomp ib_mon 0 1.0

* THRESHOLD LOADS
* comparator input estimate
cth vth_hi 0 20f
ctl vth_lo 0 20f

* VMID PRESET LOAD
* The 3 kohm switch and 45 pF stand for the VTUNE preset path inside vco_tune.
vsp sp 0 dc 0 pwl(0 0 10u 0 10.001u 1 12u 1 12.001u 0 13u 0 13.001u 1)
vsg sg 0 dc 0 pwl(0 0 8u 0 8.001u 1 10u 1 10.001u 0)
vsh sh 0 dc 0 pwl(0 0 12.1u 0 12.101u 1 12.9u 1 12.901u 0)
spre vmid tune sp 0 swmod_preset
sgnd tune 0 sg 0 swmod_rail
shi tune vdda sh 0 swmod_rail
ctune tune 0 45p
.model swmod_preset sw vt=0.5 vh=0 ron=3k roff=1e12
.model swmod_rail sw vt=0.5 vh=0 ron=10 roff=1e12

.control
op
let ib_all = i(vm0), i(vm1), i(vm2), i(vm3), i(vm4), i(vm5), i(vm6), i(vcomp)
let ib_ua = i(vm0)*1e6
let ib_spread_pct = 100*(vecmax(ib_all) - vecmin(ib_all))/mean(ib_all)
let vmid_v = v(vmid)
let vth_hi_v = v(vth_hi)
let vth_lo_v = v(vth_lo)
let idd_ua = -i(vdda)*1e6
let iload_ua = (i(vm0) + i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5) + i(vm6) + i(vcomp))*1e6
let iown_ua = idd_ua - iload_ua
let port_min_v = vecmin(v(d0))
print ib_ua ib_spread_pct vmid_v vth_hi_v vth_lo_v idd_ua iown_ua port_min_v

* output compliance
dc vcomp 0.5 1.7 0.6
let ib_comp_pct = 100*(i(vcomp)[0] - i(vcomp)[2])/i(vcomp)[1]
print ib_comp_pct

* temperature
dc temp -40 125 5
let ib_m40_ua = i(vm0)[0]*1e6
let ib_125_ua = i(vm0)[33]*1e6
let vmid_temp_mv = 1000*(vecmax(v(vmid)) - vecmin(v(vmid)))
let vth_hi_temp_mv = 1000*(vecmax(v(vth_hi)) - vecmin(v(vth_hi)))
let vth_lo_temp_mv = 1000*(vecmax(v(vth_lo)) - vecmin(v(vth_lo)))
print ib_m40_ua ib_125_ua vmid_temp_mv vth_hi_temp_mv vth_lo_temp_mv

* supply, 2.375 to 2.625 V
dc vdda 2.375 2.625 0.125
let ib_supply_pct = 100*(i(vm0)[2] - i(vm0)[0])/i(vm0)[1]
let vmid_supply_mv = 1000*(v(vmid)[2] - v(vmid)[0])
print ib_supply_pct vmid_supply_mv

* start-up, power-down and preset
tran 2n 14u 0 10n
meas tran ib_final find i(vm0) at=4.9u
meas tran t_start when i(vm0)=0.9*ib_final rise=1
meas tran ib_pd find i(vm0) at=5.9u
meas tran idd_pd find i(vdda) at=5.9u
meas tran vmid_pd find v(vmid) at=5.9u
meas tran t_restart when i(vm0)=0.9*ib_final rise=1 from=6u
meas tran vmid_ref find v(vmid) at=9.9u
meas tran t_up when v(tune)=vmid_ref-0.01 rise=1 from=10u
meas tran v_up find v(tune) at=11u
meas tran t_down when v(tune)=vmid_ref+0.01 fall=1 from=13u
meas tran v_down find v(tune) at=14u
let t_start_us = t_start*1e6
let ib_pd_ua = ib_pd*1e6
let idd_pd_ua = -idd_pd*1e6
let t_restart_us = (t_restart - 6u)*1e6
let t_preset_up_ns = (t_up - 10u)*1e9
let t_preset_down_ns = (t_down - 13u)*1e9
let preset_err_mv = 1000*max(abs(v_up - vmid_ref), abs(v_down - vmid_ref))
print t_start_us ib_pd_ua idd_pd_ua vmid_pd t_restart_us t_preset_up_ns t_preset_down_ns preset_err_mv
.endc
.end

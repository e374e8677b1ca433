* vtune_monitor block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/vtune_monitor.spice
.param vdd=2.5 vddd=1.2

vdda vdda 0 {vdd}
vdd_d vddd 0 {vddd}

* THRESHOLDS AND BIAS
* Thresholds come through the bias cell's source impedances, and IB is the bias cell's 20 uA.
vhi hi_src 0 1.75
rhi hi_src vth_hi 20k
vlo lo_src 0 0.85
rlo lo_src vth_lo 40k
ib vdda ib 20u

* VTUNE
* 0 V, then a 0.1 V/us ramp to 2.4 V, VDDA, and back down to 0 V for the trip points.
* Then 200 mV steps across each threshold for the decision time.
vtune vtune 0 pwl(0 0 1u 0 25u 2.4 25.001u {vdd} 26u {vdd} 26.001u 2.4 50u 0 51u 0
+ 52u 1.65 53u 1.65 53.001u 1.85 54u 1.85 54.001u 1.65 55u 1.65
+ 55.001u 0.95 56u 0.95 56.001u 0.75 57u 0.75 57.001u 0.95 58u 0.95)

xdut vdda vddd 0 vtune vth_hi vth_lo vt_high vt_low ib vtune_monitor

* LOADS
* logic input and wiring
chigh vt_high 0 10f
clow vt_low 0 10f

.tran 2n 58u 0 5n
.meas tran t_hi_up when v(vt_high)={vddd/2} rise=1
.meas tran t_hi_dn when v(vt_high)={vddd/2} fall=1
.meas tran t_lo_up when v(vt_low)={vddd/2} fall=1 from=1u
.meas tran t_lo_dn when v(vt_low)={vddd/2} rise=1 from=26u
.meas tran v_hi_up find v(vtune) when v(vt_high)={vddd/2} rise=1
.meas tran v_hi_dn find v(vtune) when v(vt_high)={vddd/2} fall=1
.meas tran v_lo_up find v(vtune) when v(vt_low)={vddd/2} fall=1 from=1u
.meas tran v_lo_dn find v(vtune) when v(vt_low)={vddd/2} rise=1 from=26u
.meas tran d_hi_r when v(vt_high)={vddd/2} rise=2
.meas tran d_hi_f when v(vt_high)={vddd/2} fall=2
.meas tran d_lo_r when v(vt_low)={vddd/2} rise=2
.meas tran d_lo_f when v(vt_low)={vddd/2} fall=2
.meas tran idda avg i(vdda) from=51.5u to=52u
.meas tran iddd avg i(vdd_d) from=51.5u to=52u
.meas tran low_at_0 find v(vt_low) at=0.9u
.meas tran high_at_0 find v(vt_high) at=0.9u
.meas tran low_at_vdd find v(vt_low) at=25.9u
.meas tran high_at_vdd find v(vt_high) at=25.9u

* FIGURES
* Trip points are read on the 0.1 V/us ramp, so the decision time adds at most 5 mV.
.meas tran vt_high_on_v param='v_hi_up'
.meas tran vt_high_off_v param='v_hi_dn'
.meas tran vt_low_on_v param='v_lo_dn'
.meas tran vt_low_off_v param='v_lo_up'
.meas tran hyst_high_mv param='(v_hi_up - v_hi_dn)*1e3'
.meas tran hyst_low_mv param='(v_lo_up - v_lo_dn)*1e3'
.meas tran decide_high_ns param='max(d_hi_r - 53.001u, d_hi_f - 54.001u)*1e9'
.meas tran decide_low_ns param='max(d_lo_r - 56.001u, d_lo_f - 57.001u)*1e9'
* At VTUNE = 0 only VT_LOW may be high, at VTUNE = VDDA only VT_HIGH, each within 10 % of VDDD.
.meas tran rail_error_v param='max(max(vddd - low_at_0, high_at_0), max(low_at_vdd, vddd - high_at_vdd))'
.meas tran idda_ua param='-idda*1e6'
.meas tran iddd_na param='abs(iddd)*1e9'
.end

* level_up block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/level_up.spice
.param vdd=2.5 vddd=1.2

vdda vdda 0 {vdd}
vdd_d vddd 0 {vddd}

* INPUT
* A 1 ns edge pair for the delays, then pulses of 400, 300, 250 and 200 ps at 50 %.
* The 200 ohm source stands for a small logic gate.
vin a_src 0 pwl(0 0 1n 0 1.05n {vddd} 3n {vddd} 3.05n 0
+ 5n 0 5.05n {vddd} 5.4n {vddd} 5.45n 0
+ 8n 0 8.05n {vddd} 8.3n {vddd} 8.35n 0
+ 11n 0 11.05n {vddd} 11.25n {vddd} 11.3n 0
+ 14n 0 14.05n {vddd} 14.2n {vddd} 14.25n 0)
rin a_src a 200

xdut vdda vddd 0 a y level_up

* LOAD
* fll_cp switch gates and wiring
cload y 0 20f

.tran 1p 17n
.meas tran tpd_r trig v(a) val={vddd/2} rise=1 targ v(y) val={vdd/2} rise=1
.meas tran tpd_f trig v(a) val={vddd/2} fall=1 targ v(y) val={vdd/2} fall=1
.meas tran idd_low avg i(vdda) from=0.5n to=0.95n
.meas tran idd_high avg i(vdda) from=2.5n to=2.95n
.meas tran iddd_low avg i(vdd_d) from=0.5n to=0.95n
.meas tran iddd_high avg i(vdd_d) from=2.5n to=2.95n
.meas tran area400 integ v(y) from=4.5n to=7.5n
.meas tran area300 integ v(y) from=7.5n to=10.5n
.meas tran area250 integ v(y) from=10.5n to=13.5n
.meas tran area200 integ v(y) from=13.5n to=16.9n
.meas tran peak200_v max v(y) from=13.5n to=16.9n

* FIGURES
* Output pulse widths are the output's area over VDDA, so a swallowed pulse reads 0, not a failed measure.
.meas tran tpd_rise_ps param='tpd_r*1e12'
.meas tran tpd_fall_ps param='tpd_f*1e12'
.meas tran out400_ps param='area400/vdd*1e12'
.meas tran out300_ps param='area300/vdd*1e12'
.meas tran out250_ps param='area250/vdd*1e12'
.meas tran out200_ps param='area200/vdd*1e12'
.meas tran idd_static_na param='max(abs(idd_low), abs(idd_high))*1e9'
.meas tran iddd_static_na param='max(abs(iddd_low), abs(iddd_high))*1e9'
.end

* level_up block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/level_up.spice
.include build/netlist/fll_cp.spice
.param vdd=2.5 vddd=1.2

* SUPPLIES
* The shifter has supplies of its own, so that its static currents are read without the load.
vdda vdda 0 {vdd}
vdda_dut vdda_dut 0 {vdd}
vdd_d vddd 0 {vddd}

* INPUT
* A 1 ns edge pair for the delays, then pulses of 80, 100, 150, 200 and 300 ps at 50 %, with 40 ps edges.
* The 200 ohm source stands for the pfd's output buffer.
vin a_src 0 pwl(0 0 1n 0 1.04n {vddd} 3n {vddd} 3.04n 0
+ 5n 0 5.04n {vddd} 5.08n {vddd} 5.12n 0
+ 8n 0 8.04n {vddd} 8.1n {vddd} 8.14n 0
+ 11n 0 11.04n {vddd} 11.15n {vddd} 11.19n 0
+ 14n 0 14.04n {vddd} 14.2n {vddd} 14.24n 0
+ 17n 0 17.04n {vddd} 17.3n {vddd} 17.34n 0)
rin a_src a 200

xdut vdda_dut vddd 0 a y level_up

* LOAD
* the UP input of fll_cp, enabled and biased, with its output held at VMID
xload vdda 0 y 0 en ib out fll_cp
ren vdda en 1k
ibias vdda ib 20u
vout out 0 1.3
cwire y 0 5f

.tran 1p 20n
.meas tran tpd_r trig v(a) val={vddd/2} rise=1 targ v(y) val={vdd/2} rise=1
.meas tran tpd_f trig v(a) val={vddd/2} fall=1 targ v(y) val={vdd/2} fall=1
.meas tran idd_low avg i(vdda_dut) from=0.5n to=0.95n
.meas tran idd_high avg i(vdda_dut) from=2.5n to=2.95n
.meas tran iddd_low avg i(vdd_d) from=0.5n to=0.95n
.meas tran iddd_high avg i(vdd_d) from=2.5n to=2.95n
.meas tran in80 integ v(a) from=4.5n to=7.5n
.meas tran in100 integ v(a) from=7.5n to=10.5n
.meas tran in150 integ v(a) from=10.5n to=13.5n
.meas tran in200 integ v(a) from=13.5n to=16.5n
.meas tran in300 integ v(a) from=16.5n to=19.5n
.meas tran out80 integ v(y) from=4.5n to=7.5n
.meas tran out100 integ v(y) from=7.5n to=10.5n
.meas tran out150 integ v(y) from=10.5n to=13.5n
.meas tran out200 integ v(y) from=13.5n to=16.5n
.meas tran out300 integ v(y) from=16.5n to=19.5n

* FIGURES
* Pulse widths are areas over the supply, so a swallowed pulse reads 0, not a failed measure.
.meas tran tpd_rise_ps param='tpd_r*1e12'
.meas tran tpd_fall_ps param='tpd_f*1e12'
.meas tran skew_ps param='(tpd_f - tpd_r)*1e12'
.meas tran in100_ps param='in100/vddd*1e12'
.meas tran err80_ps param='(out80/vdd - in80/vddd)*1e12'
.meas tran err100_ps param='(out100/vdd - in100/vddd)*1e12'
.meas tran err150_ps param='(out150/vdd - in150/vddd)*1e12'
.meas tran err200_ps param='(out200/vdd - in200/vddd)*1e12'
.meas tran err300_ps param='(out300/vdd - in300/vddd)*1e12'
.meas tran idd_static_ua param='max(abs(idd_low), abs(idd_high))*1e6'
.meas tran iddd_static_ua param='max(abs(iddd_low), abs(iddd_high))*1e6'
.end

* ref_buffer block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/ref_buffer.spice
.param vdd=2.5 vddd=1.2

vdda vdda 0 {vdd}
vdd_d vddd 0 {vddd}

* REFERENCE, 100 MHz through 50 ohm
vref ref_src 0 pulse(0 {vddd} 2n 100p 100p 4.9n 10n)
rref ref_src ref 50

xdut vdda vddd 0 ref ref_d ref_a ref_buffer

* LOADS
* PFD input and logic clock on REF_D, sspd switches and pulser input on REF_A
cd ref_d 0 20f
ca ref_a 0 60f

.tran 1p 32n
.meas tran td_r trig v(ref) val={vddd/2} rise=2 targ v(ref_d) val={vddd/2} rise=2
.meas tran td_f trig v(ref) val={vddd/2} fall=2 targ v(ref_d) val={vddd/2} fall=2
.meas tran ta_r trig v(ref) val={vddd/2} rise=2 targ v(ref_a) val={vdd/2} rise=2
.meas tran ta_f trig v(ref) val={vddd/2} fall=2 targ v(ref_a) val={vdd/2} fall=2
.meas tran tra trig v(ref_a) val={0.2*vdd} rise=2 targ v(ref_a) val={0.8*vdd} rise=2
.meas tran tfa trig v(ref_a) val={0.8*vdd} fall=2 targ v(ref_a) val={0.2*vdd} fall=2
.meas tran trd trig v(ref_d) val={0.2*vddd} rise=2 targ v(ref_d) val={0.8*vddd} rise=2
.meas tran tha trig v(ref_a) val={vdd/2} rise=2 targ v(ref_a) val={vdd/2} fall=2
.meas tran idda avg i(vdda) from=12n to=22n
.meas tran iddd avg i(vdd_d) from=12n to=22n
.meas tran idda_static avg i(vdda) from=0.5n to=1.5n
.meas tran iddd_static avg i(vdd_d) from=0.5n to=1.5n

* FIGURES
.meas tran ref_d_rise_ps param='td_r*1e12'
.meas tran ref_d_fall_ps param='td_f*1e12'
.meas tran ref_a_rise_ps param='ta_r*1e12'
.meas tran ref_a_fall_ps param='ta_f*1e12'
.meas tran ref_a_edge_rise_ps param='tra*1e12'
.meas tran ref_a_edge_fall_ps param='tfa*1e12'
.meas tran ref_d_edge_rise_ps param='trd*1e12'
.meas tran ref_a_high_ns param='tha*1e9'
.meas tran idda_ua param='-idda*1e6'
.meas tran iddd_ua param='-iddd*1e6'
.meas tran static_na param='(abs(idda_static) + abs(iddd_static))*1e9'
.end

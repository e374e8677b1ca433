* pll_ctrl d_cosim check
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vddd=1.2

* SUPPLY AND STIMULUS
vvddd vddd 0 {vddd}
vref ref_src 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rref ref_src ref_in 50
vwide wide_src 0 pwl(0 {vddd} 300n {vddd} 300.1n 0)
rwide wide_src wide_in 50

* INPUT BUFFERS
xbref ref_d ref_in vddd 0 sg13g2_buf_1
xbwide wide wide_in vddd 0 sg13g2_buf_1
xblead lead 0 vddd 0 sg13g2_buf_1
xbvth vt_high 0 vddd 0 sg13g2_buf_1
xbvtl vt_low 0 vddd 0 sg13g2_buf_1

* CONTROLLER
* Equal thresholds keep the bridge from passing an unknown state, which Verilog
* would count as a second clock edge.
aadc [ref_d wide lead vt_high vt_low] [ref_d_d wide_d lead_d vt_high_d vt_low_d] adc_ctrl
.model adc_ctrl adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
actrl [ref_d_d wide_d lead_d vt_high_d vt_low_d]
+ [band0_d band1_d band2_d band3_d pw0_d pw1_d pw2_d pw3_d win0_d win1_d win2_d win3_d
+  p0_d p1_d p2_d s_d sync_d fll_en_d ss_en_d dz_en_d vt_hold_d pd_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["build/cosim/loop_ctrl.vvp" "+band=11" "+pw=9"] delay=100p
adac [band0_d band1_d band2_d band3_d pw0_d pw1_d pw2_d pw3_d win0_d win1_d win2_d win3_d
+  p0_d p1_d p2_d s_d sync_d fll_en_d ss_en_d dz_en_d vt_hold_d pd_d]
+ [band0_a band1_a band2_a band3_a pw0_a pw1_a pw2_a pw3_a win0_a win1_a win2_a win3_a
+  p0_a p1_a p2_a s_a sync_a fll_en_a ss_en_a dz_en_a vt_hold_a pd_a] dac_ctrl
.model dac_ctrl dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p

* OUTPUT BUFFERS
.subckt ctrl_out a y vddd
xb y a vddd 0 sg13g2_buf_1
* next gate or level shifter input
cload y 0 5f
.ends
xoband0 band0_a band0 vddd ctrl_out
xoband1 band1_a band1 vddd ctrl_out
xoband2 band2_a band2 vddd ctrl_out
xoband3 band3_a band3 vddd ctrl_out
xopw0 pw0_a pw0 vddd ctrl_out
xopw1 pw1_a pw1 vddd ctrl_out
xopw2 pw2_a pw2 vddd ctrl_out
xopw3 pw3_a pw3 vddd ctrl_out
xowin0 win0_a win0 vddd ctrl_out
xowin1 win1_a win1 vddd ctrl_out
xowin2 win2_a win2 vddd ctrl_out
xowin3 win3_a win3 vddd ctrl_out
xop0 p0_a p0 vddd ctrl_out
xop1 p1_a p1 vddd ctrl_out
xop2 p2_a p2 vddd ctrl_out
xos s_a s vddd ctrl_out
xosync sync_a sync vddd ctrl_out
xofll fll_en_a fll_en vddd ctrl_out
xoss ss_en_a ss_en vddd ctrl_out
xodz dz_en_a dz_en vddd ctrl_out
xohold vt_hold_a vt_hold vddd ctrl_out
xopd pd_a pd vddd ctrl_out

.option method=trap
.control
tran 10p 520n

* HANDOFF EDGE
let t_wide = -1
let t_fll = -1
meas tran t_wide when v(wide)=0.6 fall=1
meas tran t_fll when v(fll_en)=0.6 fall=1
let t_first = -1
let t_last = -1
let t_next = -1
meas tran t_first when v(ref_d)=0.6 rise=1 td=$&t_wide
meas tran t_last when v(ref_d)=0.6 rise=last from=0 to=$&t_fll
meas tran t_next when v(ref_d)=0.6 rise=2 td=$&t_wide
let tref = t_next - t_first
let handoff_cycle = floor((t_last - t_first) / tref + 0.5) + 1
let fll_delay_ns = (t_fll - t_last) * 1e9

* WINDOW CODE
let t_pre = t_fll - 5n
let t_post = t_fll + 5n
let win_before = 0
let win_after = 0
let bit = 0
while bit < 4
  meas tran level find v(win$&bit) at=$&t_pre
  let win_before = win_before + (level gt 0.6) * 2^bit
  meas tran level find v(win$&bit) at=$&t_post
  let win_after = win_after + (level gt 0.6) * 2^bit
  let bit = bit + 1
end

* LOADED CODES
let t_load = 200n
meas tran level find v(p0) at=$&t_load
let p_code = (level gt 0.6)
meas tran level find v(p1) at=$&t_load
let p_code = p_code + 2 * (level gt 0.6)
meas tran level find v(p2) at=$&t_load
let p_code = p_code + 4 * (level gt 0.6)
meas tran level find v(s) at=$&t_load
let s_code = (level gt 0.6)
let band_code = 0
let pw_code = 0
let bit = 0
while bit < 4
  meas tran level find v(band$&bit) at=$&t_load
  let band_code = band_code + (level gt 0.6) * 2^bit
  meas tran level find v(pw$&bit) at=$&t_load
  let pw_code = pw_code + (level gt 0.6) * 2^bit
  let bit = bit + 1
end
let sync_end_ns = -1
meas tran sync_end when v(sync)=0.6 fall=1
let sync_end_ns = sync_end * 1e9

* ACQUISITION ENABLES
meas tran level find v(fll_en) at=$&t_load
let fll_en_code = (level gt 0.6)
meas tran level find v(ss_en) at=$&t_load
let ss_en_code = (level gt 0.6)
meas tran level find v(vt_hold) at=$&t_load
let vt_hold_code = (level gt 0.6)

* SUPPLY
let i_vddd_ua = 0
meas tran i_vddd_avg avg i(vvddd) from=120n to=500n
let i_vddd_ua = -i_vddd_avg * 1e6

* VERDICT
let errors = (handoff_cycle ne 8) + (win_before ne 7) + (win_after ne 11)
let errors = errors + (fll_delay_ns lt 0) + (fll_delay_ns gt 1) + (t_first lt 0)
let errors = errors + (p_code ne 7) + (s_code ne 1) + (band_code ne 11) + (pw_code ne 9)
let errors = errors + (fll_en_code ne 1) + (ss_en_code ne 1) + (vt_hold_code ne 0)
* five writes after reset with the PW override, so SYNC ends after the REF edge at 75 ns
let errors = errors + (sync_end_ns lt 75) + (sync_end_ns gt 76)
echo "handoff_cycle = $&handoff_cycle"
echo "fll_delay_ns = $&fll_delay_ns"
echo "win_before = $&win_before"
echo "win_after = $&win_after"
echo "p_code = $&p_code"
echo "s_code = $&s_code"
echo "band_code = $&band_code"
echo "pw_code = $&pw_code"
echo "sync_end_ns = $&sync_end_ns"
echo "fll_en_code = $&fll_en_code"
echo "ss_en_code = $&ss_en_code"
echo "vt_hold_code = $&vt_hold_code"
echo "i_vddd_ua = $&i_vddd_ua"
echo "errors = $&errors"
.endc
.end

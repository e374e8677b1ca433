* behavioural stand-ins for the leaf cells

* COMMON DIGITAL MODELS
.model bh_adc12 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model bh_adc0 adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model bh_dac1 dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
.model bh_dff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model bh_inv d_inverter(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
.model bh_and d_and(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
.model bh_nor d_nor(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
.model bh_xor d_xor(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
.model bh_xnor d_xnor(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
.model bh_or d_or(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)
.model bh_reset d_buffer(rise_delay=150e-12 fall_delay=20e-12 input_load=1e-15)
.model bh_dz d_buffer(rise_delay=1.0e-9 fall_delay=10e-12 input_load=1e-15)
.model bh_high d_pullup(load=1e-15)

* BIAS
.subckt bias_behav VDDA VSS PD IB_RING IB_VT IB_DIV IB_PRE IB_FCP IB_PUL IB_GM IB_MON VMID VTH_HI VTH_LO
Bon on VSS V=1-u(v(PD,VSS)-0.5*v(VDDA,VSS))
Iring VDDA IB_RING 20u
Ivt VDDA IB_VT 20u
Idiv VDDA IB_DIV 20u
Ipre VDDA IB_PRE 20u
Ifcp VDDA IB_FCP 20u
Ipul VDDA IB_PUL 20u
Igm VDDA IB_GM 20u
Imon VDDA IB_MON 20u
Bmid mid VSS V=1.3*v(on)
Rmid mid VMID 2k
Bhi hi VSS V=1.75*v(on)
Rhi hi VTH_HI 10k
Blo lo VSS V=0.85*v(on)
Rlo lo VTH_LO 10k
Ion VDDA VSS 0.5m
.ends

* TUNING AND RING
* The pair passes the frequency as the latch share x = IL/(IA+IL) of a 400 uA total, with
* f = 5^(1-x) GHz. A fitted bh_fghz replaces this curve when the ring runs from the real vco_tune.
* Bands are log-spaced by 7.47 % and Kvco is 27 % of f per volt, clamped outside 0.5 to 2.2 V.
.func bh_fghz(x) {exp(1.6094379*(1-x))}
.subckt vco_tune_behav VDDA VSS VTUNE BAND0 BAND1 BAND2 BAND3 VT_HOLD VMID IB ITUNE_A ITUNE_L
Rib IB VSS 50k
Bband band VSS V=u(v(BAND0,VSS)-1.25)+2*u(v(BAND1,VSS)-1.25)+4*u(v(BAND2,VSS)-1.25)+8*u(v(BAND3,VSS)-1.25)
Bf fghz VSS V=1.28*exp(0.0721*v(band))*exp(0.27*(min(max(v(VTUNE,VSS),0.5),2.2)-1.3))
Bx x VSS V=1-min(max(ln(max(v(fghz),0.5))/ln(5),0),1)
Ba VDDA ITUNE_A I=400u*(1-v(x))
Bl VDDA ITUNE_L I=400u*v(x)
Bhold VTUNE VSS I=(v(VTUNE,VSS)-v(VMID,VSS))/300*u(v(VT_HOLD,VSS)-1.25)
Ivdd VDDA VSS 0.1m
.ends

.subckt ring_core_behav VDDA VSS ITUNE_A ITUNE_L IB PH0_P PH0_N PH1_P PH1_N PH2_P PH2_N PH3_P PH3_N
+ PH4_P PH4_N PH5_P PH5_N PH6_P PH6_N PH7_P PH7_N DIV_P DIV_N
.param fcentre=3.0
Rib IB VSS 50k
Va ITUNE_A da 0
Ra da VSS 3.5k
Vl ITUNE_L dl 0
Rl dl VSS 3.5k
Bx x VSS V=i(Vl)/max(i(Va)+i(Vl),1u)

* phase deviation in cycles against fcentre
Bint VSS dphi I=(bh_fghz(v(x))-fcentre)*min(time*1e12,1)
Cint dphi VSS 1e-9
Rint dphi VSS 1e12
Bth th VSS V=fcentre*1e9*time+v(dphi,VSS)

Bp0 PH0_P VSS V=v(VDDA,VSS)-0.2+0.2*tanh(4*sin(6.283185307*(v(th)-0/8)))
Bn0 PH0_N VSS V=v(VDDA,VSS)-0.2-0.2*tanh(4*sin(6.283185307*(v(th)-0/8)))
Bp1 PH1_P VSS V=v(VDDA,VSS)-0.2+0.2*tanh(4*sin(6.283185307*(v(th)-1/8)))
Bn1 PH1_N VSS V=v(VDDA,VSS)-0.2-0.2*tanh(4*sin(6.283185307*(v(th)-1/8)))
Bp2 PH2_P VSS V=v(VDDA,VSS)-0.2+0.2*tanh(4*sin(6.283185307*(v(th)-2/8)))
Bn2 PH2_N VSS V=v(VDDA,VSS)-0.2-0.2*tanh(4*sin(6.283185307*(v(th)-2/8)))
Bp3 PH3_P VSS V=v(VDDA,VSS)-0.2+0.2*tanh(4*sin(6.283185307*(v(th)-3/8)))
Bn3 PH3_N VSS V=v(VDDA,VSS)-0.2-0.2*tanh(4*sin(6.283185307*(v(th)-3/8)))
Bp4 PH4_P VSS V=v(VDDA,VSS)-0.2+0.2*tanh(4*sin(6.283185307*(v(th)-4/8)))
Bn4 PH4_N VSS V=v(VDDA,VSS)-0.2-0.2*tanh(4*sin(6.283185307*(v(th)-4/8)))
Bp5 PH5_P VSS V=v(VDDA,VSS)-0.2+0.2*tanh(4*sin(6.283185307*(v(th)-5/8)))
Bn5 PH5_N VSS V=v(VDDA,VSS)-0.2-0.2*tanh(4*sin(6.283185307*(v(th)-5/8)))
Bp6 PH6_P VSS V=v(VDDA,VSS)-0.2+0.2*tanh(4*sin(6.283185307*(v(th)-6/8)))
Bn6 PH6_N VSS V=v(VDDA,VSS)-0.2-0.2*tanh(4*sin(6.283185307*(v(th)-6/8)))
Bp7 PH7_P VSS V=v(VDDA,VSS)-0.2+0.2*tanh(4*sin(6.283185307*(v(th)-7/8)))
Bn7 PH7_N VSS V=v(VDDA,VSS)-0.2-0.2*tanh(4*sin(6.283185307*(v(th)-7/8)))
Bdp DIV_P VSS V=v(VDDA,VSS)-0.2+0.2*tanh(4*sin(6.283185307*v(th)))
Bdn DIV_N VSS V=v(VDDA,VSS)-0.2-0.2*tanh(4*sin(6.283185307*v(th)))
Ivdd VDDA VSS 16.6m
.ends

* DIVIDE BY TWO
* Master-slave latch pair with unit states, tau 8 ps, and an output edge of time constant
* edge (differential slope swing/edge at the crossing). The kick starts the pair in a
* known state because the cross-coupled operating point is otherwise ambiguous.
.subckt div2_behav VDDA VSS IN_P IN_N OUT_P OUT_N IB swing=0.37 edge=35p
Rib IB VSS 50k
Bclk clk VSS V=0.5*(1+tanh(v(IN_P,IN_N)/0.05))
Bkick kick VSS V=2.5*max(0,1-time*1e11)
Bm VSS m I=1e-3*(v(clk)*(-tanh(5*v(s))) + (1-v(clk))*tanh(5*v(m)+v(kick)) - v(m))
Cm m VSS 8f
Bs VSS s I=1e-3*((1-v(clk))*tanh(5*v(m)) + v(clk)*tanh(5*v(s)-v(kick)) - v(s))
Cs s VSS 8f
Bo VSS o I=1e-3*(v(s)-v(o))
Co o VSS {edge*1e-3}
Bop OUT_P VSS V=v(VDDA,VSS)-swing/2+swing/2*v(o)
Bon OUT_N VSS V=v(VDDA,VSS)-swing/2-swing/2*v(o)
Ivdd VDDA VSS 2m
.ends

* PRESCALER
* Two-state counter: 00 -> 01 -> (MC ? 10 : 00), 10 -> 00; CLKO is the low bit.
.subckt prescaler_behav VDDA VDDD VSS IN_P IN_N MC CLKO IB
Rib IB VSS 50k
Bin ind VSS V=v(IN_P,IN_N)
Aclk [ind] [clkd] bh_adc0
Amc [MC] [mcd] bh_adc12
Anor [c0 c1] n0 bh_nor
Aand [c0 mcd] n1 bh_and
Af0 n0 clkd NULL NULL c0 NULL bh_dff
Af1 n1 clkd NULL NULL c1 NULL bh_dff
Aout [c0] [clko1] bh_dac1
Bout CLKO VSS V=v(VDDD,VSS)*v(clko1)
Ivdd VDDA VSS 1.5m
.ends

* SWALLOW COUNTER
* Counts prescaler cycles 1..P, FB while the count equals P, MC = S on count 1; SYNC clears to 0.
.subckt swallow_counter_behav VDDD VSS CLK P0 P1 P2 S SYNC MC FB
Aclk [CLK] [clkd] bh_adc12
Ap0 [P0] [p0d] bh_adc12
Ap1 [P1] [p1d] bh_adc12
Ap2 [P2] [p2d] bh_adc12
As [S] [sd] bh_adc12
Async [SYNC] [syncd] bh_adc12
Ae0 [q0 p0d] e0 bh_xnor
Ae1 [q1 p1d] e1 bh_xnor
Ae2 [q2 p2d] e2 bh_xnor
Aeq [e0 e1 e2] eq bh_and
Aneq eq neq bh_inv
Anq0 q0 nq0 bh_inv
Ad0 [nq0 eq] d0 bh_or
Ax1 [q1 q0] x1 bh_xor
Ad1 [x1 neq] d1 bh_and
Ac1 [q1 q0] c1 bh_and
Ax2 [q2 c1] x2 bh_xor
Ad2 [x2 neq] d2 bh_and
Af0 d0 clkd NULL syncd q0 NULL bh_dff
Af1 d1 clkd NULL syncd q1 NULL bh_dff
Af2 d2 clkd NULL syncd q2 NULL bh_dff
Anq1 q1 nq1 bh_inv
Anq2 q2 nq2 bh_inv
Aone [q0 nq1 nq2 sd] mcd bh_and
Amc [mcd] [mc1] bh_dac1
Afb [eq] [fb1] bh_dac1
Bmc MC VSS V=v(VDDD,VSS)*v(mc1)
Bfb FB VSS V=v(VDDD,VSS)*v(fb1)
.ends

* REFERENCE BUFFER
.subckt ref_buffer_behav VDDA VDDD VSS REF REF_D REF_A
Rin REF VSS 100k
Bd REF_D VSS V=v(VDDD,VSS)*0.5*(1+tanh((v(REF,VSS)-0.5*v(VDDD,VSS))/0.03))
Ba REF_A VSS V=v(VDDA,VSS)*0.5*(1+tanh((v(REF,VSS)-0.5*v(VDDD,VSS))/0.03))
Ivdd VDDA VSS 0.2m
.ends

* PFD
* The dead zone delays each raw edge by 1 ns before it may open the difference pulse.
.subckt pfd_behav VDDD VSS REF FB SYNC DZ_EN UP DN UP_RAW DN_RAW
Aref [REF] [refd] bh_adc12
Afb [FB] [fbd] bh_adc12
Async [SYNC] [syncd] bh_adc12
Adz [DZ_EN] [dzd] bh_adc12
Ahi hi bh_high
Aup hi refd NULL rst upq NULL bh_dff
Adn hi fbd NULL rst dnq NULL bh_dff
Aboth [upq dnq] both bh_and
Adel both bothd bh_reset
Arst [bothd syncd] rst bh_or
Andn dnq ndn bh_inv
Anup upq nup bh_inv
Aupdz upq updz bh_dz
Adndz dnq dndz bh_dz
Andz dzd ndz bh_inv
Auen [updz ndz] uen bh_or
Aden [dndz ndz] den bh_or
Aupo [upq ndn uen] upo bh_and
Adno [dnq nup den] dno bh_and
Au [upo] [u1] bh_dac1
Ad [dno] [d1] bh_dac1
Aur [upq] [ur1] bh_dac1
Adr [dnq] [dr1] bh_dac1
Bu UP VSS V=v(VDDD,VSS)*v(u1)
Bd DN VSS V=v(VDDD,VSS)*v(d1)
Bur UP_RAW VSS V=v(VDDD,VSS)*v(ur1)
Bdr DN_RAW VSS V=v(VDDD,VSS)*v(dr1)
.ends

* WINDOW COMPARATOR
* A signed ramp (1 V/ns) integrates T_UP - T_DN and is latched at the REF falling edge,
* then cleared for about 1 ns.
.subckt window_comp_behav VDDD VSS UP_RAW DN_RAW REF WIN0 WIN1 WIN2 WIN3 WIDE LEAD
Bh half VSS V=0.5*v(VDDD,VSS)
Bdiff VSS ramp I=1e-3*(u(v(UP_RAW,half))-u(v(DN_RAW,half)))
Cramp ramp VSS 1p
Rramp ramp VSS 1e9
Rdel REF refdel 1k
Cdel refdel VSS 1.44p
Bclr ramp VSS I=v(ramp)*10m*u(v(half,REF))*u(v(refdel,half))
Bwin win VSS V=0.5+0.2*(u(v(WIN0,half))+2*u(v(WIN1,half))+4*u(v(WIN2,half))+8*u(v(WIN3,half)))
Bw wcmp VSS V=abs(v(ramp))-v(win)
Bl lcmp VSS V=v(ramp)
Aw [wcmp] [wd] bh_adc0
Al [lcmp] [ld] bh_adc0
Aref [REF] [refd] bh_adc12
Anref refd nrefd bh_inv
Afw wd nrefd NULL NULL wq NULL bh_dff
Afl ld nrefd NULL NULL lq NULL bh_dff
Aow [wq] [w1] bh_dac1
Aol [lq] [l1] bh_dac1
Bwo WIDE VSS V=v(VDDD,VSS)*v(w1)
Blo LEAD VSS V=v(VDDD,VSS)*v(l1)
.ends

* FLL CHARGE PUMP
.subckt fll_cp_behav VDDA VSS UP DN EN IB OUT
Rib IB VSS 50k
Bcp VSS OUT I=0.55m*(u(v(UP,VSS)-1.25)-u(v(DN,VSS)-1.25))*u(v(EN,VSS)-1.25)
+ *min(1,max(0,(v(VDDA,VSS)-v(OUT,VSS))/0.3))*min(1,max(0,v(OUT,VSS)/0.3))
.ends

* VTUNE MONITOR
.subckt vtune_monitor_behav VDDA VDDD VSS VTUNE VTH_HI VTH_LO VT_HIGH VT_LOW IB
Rib IB VSS 50k
Bh VT_HIGH VSS V=v(VDDD,VSS)*0.5*(1+tanh((v(VTUNE)-v(VTH_HI))/0.01))
Bl VT_LOW VSS V=v(VDDD,VSS)*0.5*(1+tanh((v(VTH_LO)-v(VTUNE))/0.01))
.ends

* PULSER
* A 1 V/ns ramp runs while REF_A is high, and PULSE is the part of it from 0.3 ns to 0.3 ns + tau.
.subckt pulser_behav VDDA VSS REF_A PW0 PW1 PW2 PW3 SS_EN IB VREF PULSE
Rib IB VSS 50k
Bh half VSS V=0.5*v(VDDA,VSS)
Bramp VSS ramp I=1e-3*u(v(REF_A,half))-v(ramp)*10m*u(v(half,REF_A))
Cramp ramp VSS 1p
Rramp ramp VSS 1e9
Btau tau VSS V=0.7+0.65/15*(u(v(PW0,half))+2*u(v(PW1,half))+4*u(v(PW2,half))+8*u(v(PW3,half)))
Bp PULSE VSS V=v(VDDA,VSS)*u(v(SS_EN,half))*0.25*(1+tanh((v(ramp)-0.3)/0.01))*(1+tanh((0.3+v(tau)-v(ramp))/0.01))
Ivdd VDDA VSS 0.2m
.ends

* SAMPLER
.subckt sspd_behav VDDA VSS IN_P IN_N CLK HOLD_P HOLD_N
Btr tr VSS V=0.5*(1-tanh((v(CLK,VSS)-0.5*v(VDDA,VSS))/0.1))
Bp VSS HOLD_P I=5m*v(tr)*(v(IN_P)-v(HOLD_P))
Bn VSS HOLD_N I=5m*v(tr)*(v(IN_N)-v(HOLD_N))
Chp HOLD_P VSS 100f
Chn HOLD_N VSS 100f
Rhp HOLD_P VSS 1e9
Rhn HOLD_N VSS 1e9
.ends

* GM CHARGE PUMP
.subckt gm_cp_behav VDDA VSS HOLD_P HOLD_N PULSE IB OUT
.param gm=60u imax=40u
Rib IB VSS 50k
Bgm VSS OUT I=imax*tanh(gm*v(HOLD_P,HOLD_N)/imax)*0.5*(1+tanh((v(PULSE,VSS)-1.25)/0.1))
+ *min(1,max(0,(v(VDDA,VSS)-v(OUT,VSS))/0.3))*min(1,max(0,v(OUT,VSS)/0.3))
Ivdd VDDA VSS 0.3m
.ends

* LOOP FILTER
.subckt loop_filter_behav VTUNE VSS
R1 VTUNE vz 2.6k
C1 vz VSS 40p
C2 VTUNE VSS 2.5p
.ends

* LEVEL SHIFTER
.subckt level_up_behav VDDA VDDD VSS A Y
By Y VSS V=v(VDDA,VSS)*0.5*(1+tanh((v(A,VSS)-0.5*v(VDDD,VSS))/0.03))
.ends

* ring noise at a held point of its cycle: device noise current into stage 0 of the ring by .noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fnoise=3e9
.param gate_a=0.9 gate_l=0.9 gate_b=0.9
.param hold_3p=2.2 hold_3n=2.2 hold_0p=2.2 hold_0n=2.2 hold_1p=2.2 hold_1n=2.2
.csparam fnoise={fnoise}

* The stage's devices are those of the extracted ring, whose extraction adds capacitance alone, so
* stage 0, its load stage 1 and the two phase buffers on its nodes come from the schematic cells. Their
* gates and every ring node they touch are held at the voltages of one instant of the extracted ring's
* free-running cycle, and the noise current that the held sources of stage 0 take is read as half
* their difference, the share along a kick's direction.
vdda vdda 0 {vdd}
vga vga 0 {gate_a}
vgl vgl 0 {gate_l}
vgb vgb 0 {gate_b}
vh3p s3_p 0 {hold_3p}
vh3n s3_n 0 {hold_3n}
vh0p s0_p 0 {hold_0p}
vh0n s0_n 0 {hold_0n}
vh1p s1_p 0 {hold_1p}
vh1n s1_n 0 {hold_1n}

xstage0 vdda 0 s3_n s3_p vga vgl s0_p s0_n ring_stage
xstage1 vdda 0 s0_p s0_n vga vgl s1_p s1_n ring_stage
xbuf0 vdda 0 s0_p s0_n vgb ph0_p ph0_n phase_buffer
xbuf4 vdda 0 s0_n s0_p vgb ph4_p ph4_n phase_buffer
cl0p ph0_p 0 40f
cl0n ph0_n 0 40f
cl4p ph4_p 0 40f
cl4n ph4_n 0 40f

* KICK DIRECTION
hkick_n kick mid vh0n 0.5
hkick_p mid 0 vh0p -0.5
iprobe s0_p s0_n dc 0 ac 1

* ngspice runs no .noise with KLU. Without rshunt one held point in sixteen found no operating point.
* noopiter, because the first Newton iteration of one held point at slow ended in NaN and no stepping
* method recovered from it.
.option sparse rshunt=1e12 noopiter
.control
op
noise v(kick) iprobe lin 1 $&fnoise $&fnoise 1
setplot noise1
print all
.endc
.end

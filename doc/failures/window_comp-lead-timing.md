# window_comp: LEAD changed just before the REF edge

The LEAD flip-flop was clocked by the DN_RAW edge. When FB led REF by e, DN_RAW rose before REF while the output latch was still open, so LEAD changed about e + 0.3 ns before the REF rising edge. For small errors that fell inside the setup window of pll_ctrl, which then could go metastable. It also meant that pll_ctrl saw the order of the current pair when FB led and of the previous pair when REF led, while WIDE always came from the previous pair. Run on the old circuit, the new lead_setup figure of the window_comp bench reads 0.03 ns at tt.

LEAD is now registered like WIDE. The master follows UP_RAW until the DN_RAW edge. The slave passes a REF-leading result from the DN_RAW edge, which is then the later of the two, and an FB-leading result only once UP_RAW and DN_RAW are both high. The output latch passes the slave while REF is low, so both outputs change only in the low half of the reference cycle and come from the same pair.

When the pair resets, the master opens again as `both` falls. One NMOS gated by DN_RAW was added in series in the slave's pull-down, so the slave is shut by the falling UP_RAW and DN_RAW two gate delays before that.

A first version clocked the slave from `both` and `both_n`, like the WIDE slave. The extra gate load on `both_n` delays the moment the WIDE master stops comparing, and in a sweep with 5 ps steps at WIN = 4 and tt it narrowed the windows by 16 ps (REF leading) and 26 ps (FB leading). Seven of the 32 windows of the block bench moved by one 0.1 ns step. With the slave clocked from UP_RAW, DN_RAW and dn_n, `both_n` keeps its old load, and the same sweep gives +5 ps and −14 ps.

# window_comp: LEAD changed just before the REF edge

The LEAD flip-flop was clocked by the DN_RAW edge. When FB led REF by e, DN_RAW rose before REF while the output latch was still open, so LEAD changed about e + 0.3 ns before the REF rising edge. For small errors that fell inside the setup window of pll_ctrl, which then could go metastable. It also meant that pll_ctrl saw the order of the current pair when FB led and of the previous pair when REF led, while WIDE always came from the previous pair.

LEAD is now registered like WIDE. Its master follows UP_RAW until the DN_RAW edge and holds the order from then on, the slave takes it at the edge of `both`, and the output latch passes it while REF is low. Both outputs therefore change only in the low half of the reference cycle and come from the same pair.

When the pair resets, `both` falls and the master opens again, so a REF-leading result could run through the slave before it shuts. One NMOS gated by DN_RAW was added in series in the slave's pull-down. DN_RAW falls ahead of `both`, so this path is open only while the slave is meant to be.

The window_comp bench now prints lead_setup_ns, the shortest time from a LEAD change to the next REF rising edge, and runs a sequence with alternating signs from 0.05 ns to cover the smallest errors.

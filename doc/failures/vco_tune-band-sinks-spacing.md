# vco_tune: band sinks resized for even steps, phase spacing over 3°

After the ring was retuned for its extracted wiring, its band steps bowed, and band_step_spread was 28.8 % at slow. We resized the sinks of bands 1 to 14 once from that run. Each band's frequency at VMID was averaged in log over tt, slow and fast and moved onto the straight line between bands 0 and 15, using the local slope of log frequency against log sink current. The ring bench then gave a spread of 5.6, 15.7 and 6.9 % at tt, slow and fast, with every other ring row still met.

However, the spacing bench at slow (`signoff sim signoff/pll.toml spacing --corner slow`, ten samples) then gave 0.86 to 3.11°, against 2.94° at most before. The smaller sink moved band 14 down by about 1.3 %. 3.0 GHz therefore needed VTUNE 1.33 V instead of 1.25 V in sample 3, and that sample's worst spacing rose from 2.94 to 3.11°.

The sinks keep their earlier sizes. Evening the steps needs a sink table that also leaves the VTUNE at which 3.0 GHz is held at slow where it is, or a ring with more margin on the spacing.

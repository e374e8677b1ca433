# sspd: internal clock buffer delayed the sample

We tried to sharpen the sampling edge with an inverter chain inside the cell (2u/1u, then 8u/4u on the switch gates, then a third inverter for the dummies). The held value settled late and the pedestal read +164 mV with 214 mV of droop, because the hold node was pushed above VDDA.

The first stage was too weak for its fanout at hv device speed, so the switch gates rose over about 400 ps and the sample was taken up to 0.4 ns after the REF_A edge, which is where the gm_cp pulse starts.

The switches are driven straight from CLK again, with one 4u/2u inverter for the dummies only. The sampling instant then follows the REF_A edge, which ref_buffer drives in 43 to 80 ps.

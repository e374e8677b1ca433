# ring_core layout: buffer VDDA rail drawn over the ring channel

With DRC clean, LVS failed with VDDA holding nine HBT bases and three collectors and two rhigh and two rppd ends missing. Tracing the Metal1 to Metal5 connectivity of the GDS in KLayout showed that both outputs of stage 3 were on the VDDA net.

The first buffer row had been placed below the top of the ring channel, not below its bottom, so the buffers' VDDA rail (1 um of Metal3) lay on the channel's last two tracks, S3_P and S3_N. DRC had nothing to report, because the overlapping shapes simply merged.

The rows are now placed from the bottom of the channel down, with at least 0.8 um between a cell's rails and the nearest track. LVS matched once this and the short at the pole capacitor drops were mended.

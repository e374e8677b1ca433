# vco_tune: sink currents off by a quarter

The first sizing mirrored IB from a diode of six 2 um fingers into single sinks up to 120 um wide. The widest sinks delivered 24 % less than their width ratio, and the fine tails 17 % less, because the narrow fingers of the diode have a different threshold from the wide sinks.

The diode is now two 10 um fingers, so every NMOS mirror in vco_tune runs near 1 uA per um of width, and the sinks were sized against the simulated currents. Splitting the band sinks into fingers of about 9 um moved the band edges at the slow and fast corners by 1 to 3 %, which the range margins cannot spare, so the schematic keeps single wide sinks and a layout must keep the same finger width in the diode and the sinks.

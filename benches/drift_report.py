import re
import sys
from pathlib import Path

import numpy as np

from benches.runlog import run_log
from model.measure import deviation_pct, kvco_per_volt
from model.figures import read_figures

NAMES = r"(f|vtune)_b\d\d_(m40|27|125)_\d"
BANDS = (0, 8, 15)
TEMPERATURES = ("m40", "27", "125")
BELOW, ABOVE = 0, 2       # VMID - 0.1 V, VMID + 0.1 V


def main(arguments):
    try:
        path = Path(arguments[0]) if arguments else run_log()
        figures = read_figures(path, NAMES)
        f, kvco = {}, {}
        for band in BANDS:
            for temperature in TEMPERATURES:
                key = f"b{band:02d}_{temperature}"
                below, above = figures.require([f"f_{key}_{point}" for point in (BELOW, ABOVE)])
                low, high = figures.require([f"vtune_{key}_{point}" for point in (BELOW, ABOVE)])
                if min(below, above) <= 0:
                    raise ValueError(f"band {band} at {temperature} C found no period at VMID -/+ 0.1 V")
                f[band, temperature] = np.sqrt(below * above)
                kvco[band, temperature] = kvco_per_volt([low, high], [below, above])
        for band in BANDS:
            if kvco[band, "27"] <= 0:
                raise ValueError(f"band {band} does not tune upward at 27 C, so its drift has no reference")
        drift = {band: deviation_pct([f[band, t] for t in ("m40", "125")], f[band, "27"]) for band in BANDS}
        kvco_drift = {band: deviation_pct([kvco[band, t] for t in ("m40", "125")], kvco[band, "27"]) for band in BANDS}
    except (ValueError, OSError) as error:
        sys.exit(f"drift_report: {error}")

    for band in BANDS:
        for temperature in TEMPERATURES:
            print(f"f_b{band:02d}_{temperature}_ghz = {f[band, temperature] / 1e9:.4f}")
            print(f"kvco_b{band:02d}_{temperature}_pct_per_v = {kvco[band, temperature]:.2f}")
        print(f"drift_b{band:02d}_pct = {drift[band]:.2f}")
        print(f"kvco_drift_b{band:02d}_pct = {kvco_drift[band]:.2f}")
    print(f"drift_pct = {max(drift.values()):.2f}")
    print(f"kvco_drift_pct = {max(kvco_drift.values()):.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])

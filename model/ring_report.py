import csv
import sys
from collections import defaultdict
from pathlib import Path

from .measure import BANDS, band_overlap, monotonic
from .runlog import read_figures, run_log

VTUNE_LOW = 0.9    # V, where fband_lo_NN is taken
VTUNE_HIGH = 1.7   # V, where fband_hi_NN is taken
NAMES = r"fband_(lo|hi)_\d\d|fsweep_\d\d_\d\d\d"


def tuning(figures):
    """Band end points and sweep points, each as {band: {vtune: f}}."""
    figures.require([f"fband_{end}_{band:02d}" for band in range(BANDS) for end in ("lo", "hi")])
    points = defaultdict(dict)
    for band in range(BANDS):
        points[band][VTUNE_LOW] = figures[f"fband_lo_{band:02d}"]
        points[band][VTUNE_HIGH] = figures[f"fband_hi_{band:02d}"]

    sweeps = defaultdict(dict)
    for name, value in figures.items():
        if name.startswith("fsweep_"):
            _, band, tens = name.split("_")
            if int(band) >= BANDS:
                raise ValueError(f"{name}: there is no band {int(band)}")
            sweeps[int(band)][int(tens) / 100] = value
    if not sweeps:
        raise ValueError(f"{figures.path}: no fsweep_NN_VVV lines")
    return points, sweeps


def write_bands(path, points, sweeps):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["band", "vtune_v", "f_hz", "source"])
        for band in range(BANDS):
            for vtune, f in sorted(points[band].items()):
                writer.writerow([band, f"{vtune:.2f}", f"{f:.6e}", "band"])
            for vtune, f in sorted(sweeps.get(band, {}).items()):
                writer.writerow([band, f"{vtune:.2f}", f"{f:.6e}", "sweep"])


def main(arguments):
    try:
        path = Path(arguments[0]) if arguments else run_log()
        points, sweeps = tuning(read_figures(path, NAMES))
        result = band_overlap([points[band][VTUNE_LOW] for band in range(BANDS)],
                              [points[band][VTUNE_HIGH] for band in range(BANDS)])
        steps = []
        for band, sweep in sorted(sweeps.items()):
            if len(sweep) < 2:
                raise ValueError(f"band {band} has a single sweep point")
            vtune = sorted(sweep)
            steps.append(monotonic(vtune, [sweep[v] for v in vtune]))
        write_bands(path.parent / "bands.csv", points, sweeps)
    except (ValueError, OSError) as error:
        sys.exit(f"ring_report: {error}")

    for problem in result.problems:
        print(f"ring_report: {problem}", file=sys.stderr)
    print(f"f_low_ghz = {result.f_low / 1e9:.4f}")
    print(f"f_high_ghz = {result.f_high / 1e9:.4f}")
    print(f"overlap_pct = {result.overlap_pct:.2f}")
    print(f"band_order_errors = {len(result.problems)}")
    print(f"sweep_min_step_mhz = {min(steps) / 1e6:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])

import csv
import re
import sys
from pathlib import Path

import numpy as np

from benches.runlog import run_log
from model.measure import BANDS, band_overlap, band_steps, kvco_per_volt, monotonic, spread, swing_extremes
from model.figures import read_figures

NAMES = r"vmid_v|(f|vtune)_\d\d_\d|swing_(ph|tap)_(min|max)_\d\d_\d"
EDGE_LOW, MID_LOW, MID_HIGH, EDGE_HIGH = 1, 2, 3, 4   # settings at 0.9 V, VMID -/+ 0.1 V and 1.7 V
SWEPT = (0, 8, 15)
CHANNELS = range(8, 16)
F_REF = 100e6


def settings(figures):
    """Frequency and VTUNE of every run, as {band: {setting: (vtune, f)}}."""
    runs = {}
    for name in figures:
        match = re.fullmatch(r"f_(\d\d)_(\d)", name)
        if not match:
            continue
        band, setting = int(match.group(1)), int(match.group(2))
        if band >= BANDS:
            raise ValueError(f"{name}: there is no band {band}")
        vtune = figures.require([f"vtune_{band:02d}_{setting}"])[0]
        if figures[name] <= 0:
            raise ValueError(f"band {band} found no period at VTUNE = {vtune:.3f} V")
        runs.setdefault(band, {})[setting] = (vtune, figures[name])
    for band in range(BANDS):
        missing = [s for s in (EDGE_LOW, MID_LOW, MID_HIGH, EDGE_HIGH) if s not in runs.get(band, {})]
        if missing:
            raise ValueError(f"{figures.path}: band {band} lacks the runs of setting {missing}")
    return runs


def swings(figures, kind):
    lows, highs = [], []
    for name, value in figures.items():
        match = re.fullmatch(rf"swing_{kind}_(min|max)_\d\d_\d", name)
        if match:
            (lows if match.group(1) == "min" else highs).append(value)
    if not lows or len(lows) != len(highs):
        raise ValueError(f"{figures.path}: {kind} swing lines missing or unpaired")
    return swing_extremes(lows, highs)


def holding_bands(low, high, f):
    """Bands whose VTUNE window from 0.9 to 1.7 V contains f."""
    return [band for band in range(BANDS) if low[band] <= f <= high[band]]


def write_bands(path, runs):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["band", "vtune_v", "f_hz"])
        for band in range(BANDS):
            for vtune, f in sorted(runs[band].values()):
                writer.writerow([band, f"{vtune:.3f}", f"{f:.6e}"])


def main(arguments):
    try:
        path = Path(arguments[0]) if arguments else run_log()
        figures = read_figures(path, NAMES)
        vmid = figures.require(["vmid_v"])[0]
        runs = settings(figures)

        at = lambda setting: np.array([runs[band][setting][1] for band in range(BANDS)])
        result = band_overlap(at(EDGE_LOW), at(EDGE_HIGH))
        kvco = np.array([kvco_per_volt([runs[band][MID_LOW][0], runs[band][MID_HIGH][0]],
                                       [runs[band][MID_LOW][1], runs[band][MID_HIGH][1]]) for band in range(BANDS)])
        kvco_ratio = spread(kvco, "Kvco/f at VMID")
        steps = band_steps(np.sqrt(at(MID_LOW) * at(MID_HIGH)))

        sweep_steps = []
        for band in SWEPT:
            points = sorted(runs[band].values())
            if len(points) < 6:
                raise ValueError(f"band {band} has {len(points)} VTUNE points, 6 expected")
            sweep_steps.append(monotonic([v for v, _ in points], [f for _, f in points]))
        phases, tap = swings(figures, "ph"), swings(figures, "tap")
        write_bands(path.parent / "bands.csv", runs)
    except (ValueError, OSError) as error:
        sys.exit(f"ring_report: {error}")

    for problem in result.problems:
        print(f"ring_report: {problem}", file=sys.stderr)
    print(f"vmid_v = {vmid:.4f}")
    print(f"f_low_ghz = {result.f_low / 1e9:.4f}")
    print(f"f_high_ghz = {result.f_high / 1e9:.4f}")
    print(f"overlap_pct = {result.overlap_pct:.2f}")
    print(f"band_order_errors = {len(result.problems)}")
    print(f"sweep_min_step_mhz = {min(sweep_steps) / 1e6:.3f}")
    for band in range(BANDS):
        print(f"kvco_b{band:02d}_pct_per_v = {kvco[band]:.2f}")
    print(f"kvco_mean_pct_per_v = {kvco.mean():.2f}")
    print(f"kvco_spread = {kvco_ratio.ratio:.3f}")
    print(f"band_step_mean_pct = {100 * (np.exp(steps.mean) - 1):.2f}")
    print(f"band_step_spread_pct = {steps.spread_pct:.2f}")
    print(f"ph_swing_low = {phases.low:.4f}")
    print(f"ph_swing_high = {phases.high:.4f}")
    print(f"tap_swing_low = {tap.low:.4f}")
    print(f"tap_swing_high = {tap.high:.4f}")
    low, high = np.minimum(at(EDGE_LOW), at(EDGE_HIGH)), np.maximum(at(EDGE_LOW), at(EDGE_HIGH))
    for channel in CHANNELS:
        bands = holding_bands(low, high, 2 * channel * F_REF)
        print(f"k{channel:02d}_bands = {len(bands)}")
        if bands:
            print(f"k{channel:02d}_band_first = {bands[0]}")
            print(f"k{channel:02d}_band_last = {bands[-1]}")


if __name__ == "__main__":
    main(sys.argv[1:])

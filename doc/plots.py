import argparse
import csv
import io
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

SIZE = (8, 5)   # inches, at 100 dpi
DPI = 100


# TUNING CURVES

def read_bands(path):
    curves = defaultdict(list)
    with open(path, newline="") as table:
        for row in csv.DictReader(table):
            point = float(row["vtune_v"]), float(row["f_hz"]), row.get("source", "")
            curves[int(row["band"])].append(point)
    if not curves:
        raise ValueError(f"{path} holds no bands")
    return curves


def plot_tuning(bands_csv, output):
    curves = read_bands(bands_csv)
    colors = plt.cm.viridis(np.linspace(0, 0.9, max(curves) + 1))
    figure, axes = plt.subplots(figsize=SIZE)
    for band, points in sorted(curves.items()):
        sweep = sorted((v, f) for v, f, source in points if source == "sweep")
        ends = sorted((v, f) for v, f, source in points if source != "sweep")
        if len(sweep) >= 2:
            vtune, f = zip(*sweep)
            axes.plot(vtune, np.array(f) / 1e9, color=colors[band], lw=1.2)
        if ends:
            vtune, f = zip(*ends)
            axes.plot(vtune, np.array(f) / 1e9, "o-", color=colors[band], ms=3, lw=1.2)
        last = max(points)
        axes.annotate(str(band), (last[0], last[1] / 1e9), xytext=(4, 0),
                      textcoords="offset points", fontsize=7, va="center")

    for f in (1.6, 3.0):
        axes.axhline(f, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("f (GHz)")
    axes.set_title("Ring tuning, every band")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


# LOCK TRANSIENT

def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, named by its header line or by the list given."""
    with open(path) as data:
        first = data.readline().split()
    try:
        [float(word) for word in first]
        names = columns
        rows = np.loadtxt(path, ndmin=2)
    except ValueError:
        names = first
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(names) != rows.shape[1]:
        raise ValueError(f"{path} has {rows.shape[1]} columns but {len(names)} names: {' '.join(names)}")
    return [name.lower() for name in names], rows


def trace(names, rows, wanted):
    """Time and values of the first column whose name holds wanted, with the time column before it."""
    for index, name in enumerate(names):
        if wanted in name and name != "time":
            times = [j for j in range(index) if names[j] == "time"]
            return rows[:, times[-1] if times else 0], rows[:, index]
    raise ValueError(f"no column named like {wanted!r} among {' '.join(names)}")


def read_step(path):
    """Cycle, transistor and model phase error (deg) from the loop bench's phase_step.csv."""
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise ValueError(f"{path} holds no cycles")
    columns = {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}
    for name in ("cycle", "reference_edge_s", "transistor_deg", "model_deg"):
        if name not in columns:
            raise ValueError(f"{path} has no column {name}")
    return columns


def plot_lock(data, step_csv, output, columns):
    names, rows = read_wrdata(data, columns)
    step = read_step(step_csv)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=SIZE, sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 2, 1]})
    time, vtune = trace(names, rows, "vtune")
    top.plot(time * 1e9, vtune, lw=1)
    top.set_ylabel("VTUNE (V)")
    top.set_title("Lock transient, settling run")
    top.grid(alpha=0.3)

    middle.plot(step["reference_edge_s"] * 1e9, step["transistor_deg"], "o-", ms=2.5, lw=1)
    middle.axhline(0, color="grey", lw=0.8)
    middle.set_ylabel("phase error (deg)")
    middle.grid(alpha=0.3)

    time, enable = trace(names, rows, "fll_en")
    bottom.plot(time * 1e9, enable, color="tab:red", lw=1)
    bottom.set_ylabel("FLL_EN (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def plot_step(step_csv, output):
    step = read_step(step_csv)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(step["cycle"], step["transistor_deg"], "o-", ms=3, lw=1,
              label="settling run (ring and dividers behavioural, the rest on transistors)")
    axes.plot(step["cycle"], step["model_deg"], "s--", ms=3, lw=1, label="edge-by-edge model")
    axes.axhline(0, color="grey", lw=0.8)
    axes.set_xlabel("reference cycle after the start")
    axes.set_ylabel("divide-by-2 phase error (deg)")
    axes.set_title("Response to a reference phase step")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


# LOOP DYNAMICS

CHANNELS = list(range(8, 16))


def read_dynamics(path):
    """Bandwidth and phase margin of each channel, in the order the model bench prints them."""
    figures = {"bandwidth_mhz": [], "phase_margin_deg": []}
    with open(path) as log:
        for line in log:
            name, _, value = line.partition(" = ")
            if name in figures:
                figures[name].append(float(value))
    for name, values in figures.items():
        if len(values) != len(CHANNELS):
            raise ValueError(f"{path}: {len(values)} values of {name}, one for each of {len(CHANNELS)} channels needed")
    return figures


def plot_dynamics(logs, corners, output):
    if len(logs) != len(corners):
        raise ValueError("give one corner name for each log")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for log, corner in zip(logs, corners):
        figures = read_dynamics(log)
        top.plot(CHANNELS, figures["bandwidth_mhz"], "o-", label=corner)
        bottom.plot(CHANNELS, figures["phase_margin_deg"], "o-", label=corner)
    for limit in (3, 8):
        top.axhline(limit, color="grey", lw=0.8, ls="--")
    bottom.axhline(45, color="grey", lw=0.8, ls="--")
    top.set_ylabel("bandwidth (MHz)")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("channel k (ring at 2k x 100 MHz)")
    top.set_title("Core loop, model bench")
    top.legend()
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


# PHASE NOISE
# doc/phase_noise.png is generated by `python3 doc/plots.py noise` from the phase_noise.csv that the model
# bench writes into its run folder at the slow corner.

def read_phase_noise(path):
    """Offset frequencies and the phase noise (dBc/Hz) of each source, as the model bench writes them."""
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows or "frequency_hz" not in rows[0] or "total" not in rows[0]:
        raise ValueError(f"{path} is not a phase noise table")
    f = np.array([float(row["frequency_hz"]) for row in rows])
    sources = {name: np.array([float(row[name]) for row in rows]) for name in rows[0] if name != "frequency_hz"}
    return f, sources


def plot_phase_noise(path, output, title):
    f, sources = read_phase_noise(path)
    figure, axes = plt.subplots(figsize=SIZE)
    names = sorted((name for name in sources if name != "total"), key=lambda name: -np.max(sources[name]))
    colors = plt.cm.tab20(np.linspace(0, 1, 20))
    for index, name in enumerate(names):
        axes.semilogx(f, sources[name], color=colors[index % 20], lw=1.2, label=name)
    axes.semilogx(f, sources["total"], color="black", lw=2, label="total")
    axes.set_ylim(max(np.max(sources["total"]) - 70, -180), np.max(sources["total"]) + 5)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()

    # Fifteen anti-aliased curves make a large PNG, so the image is reduced to a 64-colour palette.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(output, optimize=True)


def main(arguments):
    parser = argparse.ArgumentParser(description="Plots for the datasheet.")
    commands = parser.add_subparsers(dest="plot", required=True)
    tuning = commands.add_parser("tuning", help="tuning curves from a ring bench bands.csv")
    tuning.add_argument("bands_csv")
    tuning.add_argument("output")
    lock = commands.add_parser("lock", help="VTUNE, phase error and FLL_EN of a settling run")
    lock.add_argument("data", help="the settling run's wrdata file")
    lock.add_argument("step_csv", help="the loop bench's phase_step.csv")
    lock.add_argument("output")
    lock.add_argument("--columns", default="time,vtune,time,fll_en",
                      help="column names where the file has no header line")
    step = commands.add_parser("step", help="phase step of the transistors and the model")
    step.add_argument("step_csv")
    step.add_argument("output")
    dynamics = commands.add_parser("dynamics", help="bandwidth and phase margin against channel, from model bench logs")
    dynamics.add_argument("output")
    dynamics.add_argument("logs", nargs="+", help="the command.log of the model bench at each corner")
    dynamics.add_argument("--corners", default="tt,slow,fast")
    phase = commands.add_parser("noise", help="phase noise by source, from the model bench's phase_noise.csv")
    phase.add_argument("phase_noise_csv")
    phase.add_argument("output")
    phase.add_argument("--title", default="Phase noise at 3.0 GHz by source, slow corner (model estimate)")
    options = parser.parse_args(arguments)

    try:
        if options.plot == "tuning":
            plot_tuning(options.bands_csv, options.output)
        elif options.plot == "lock":
            plot_lock(options.data, options.step_csv, options.output, options.columns.split(","))
        elif options.plot == "noise":
            plot_phase_noise(options.phase_noise_csv, options.output, options.title)
        elif options.plot == "dynamics":
            plot_dynamics(options.logs, options.corners.split(","), options.output)
        else:
            plot_step(options.step_csv, options.output)
    except (ValueError, OSError, KeyError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])

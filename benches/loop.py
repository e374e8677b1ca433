#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

CELLS = ["bias", "vco_tune", "ring_core", "div2", "prescaler", "swallow_counter", "ref_buffer", "pfd",
         "window_comp", "fll_cp", "vtune_monitor", "pulser", "sspd", "gm_cp", "loop_filter", "level_up"]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RTL = ["benches/cosim/loop_ctrl.sv", "rtl/pll_fld.sv", "rtl/pll_ctrl.sv"]
F_REF = 100e6
T_REF = 1 / F_REF
LOCKED_CYCLES = 20

# band for 3.0 GHz at each corner, from the ring bench
BAND = {"tt": 12, "slow": 12, "fast": 12}

CORNER_LIBS = {
    "tt": ("mos_tt", "hbt_typ", "res_typ", "cap_typ"),
    "slow": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs"),
    "fast": ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs"),
}
CORNER_SUPPLY = {"tt": (2.5, 1.2, 27), "slow": (2.375, 1.14, 125), "fast": (2.625, 1.26, -40)}


# divide-by-2 output swing (V) and edge (s), from the div2 bench figures
DIV2_FIT = {"tt": (0.37, 35e-12), "slow": (0.50, 37e-12), "fast": (0.29, 33e-12)}


class LoopError(Exception):
    pass


# DECK ASSEMBLY

def hand_header(corner):
    mos, hbt, res, cap = CORNER_LIBS[corner]
    vdd, vddd, temp = CORNER_SUPPLY[corner]
    return "\n".join([
        f".lib cornerMOSlv.lib {mos}", f".lib cornerMOShv.lib {mos}", f".lib cornerHBT.lib {hbt}",
        f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}",
        f".param vdd={vdd} vddd={vddd}", f".temp {temp}", ""])


def split_subckts(text):
    """Top-level .subckt blocks by name, nested children kept with their parent."""
    blocks, name, depth, lines = {}, None, 0, []
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if depth == 0:
                name, lines = line.split()[1], []
            depth += 1
        if depth:
            lines.append(line)
        if word == ".ends":
            depth -= 1
            if depth == 0:
                blocks[name] = "\n".join(lines)
    return blocks


def behavioural_wrappers(names, fitted):
    text = (ROOT / "spice/behavioural.spice").read_text()
    wrappers = []
    for match in re.finditer(r"^\.subckt (\w+)_behav ((?:.*\n\+.*)*.*)$", text, re.M):
        cell = match.group(1)
        if cell in names:
            ports = " ".join(word for word in match.group(2).replace("\n+", " ").split() if "=" not in word)
            settings = " ".join(f"{key}={value}" for key, value in fitted.get(cell, {}).items())
            wrappers.append(f".subckt {cell} {ports}\nxb {ports} {cell}_behav {settings}\n.ends")
    missing = set(names) - {w.split()[1] for w in wrappers}
    if missing:
        raise LoopError(f"no behavioural stand-in for {', '.join(sorted(missing))}")
    return "\n".join(wrappers)


def fit_behavioural(corner):
    swing, edge = DIV2_FIT[corner]
    return {"div2": {"swing": swing, "edge": edge}}


def netlist_text(behavioural):
    """Transistor cells from the signoff netlist, or from build/netlist by hand."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        text = Path(path).read_text() if Path(path).is_file() else path
    else:
        text = "\n".join((ROOT / f"build/netlist/{cell}.spice").read_text()
                         for cell in CELLS if (ROOT / f"build/netlist/{cell}.spice").is_file()
                         and cell not in behavioural)
    blocks = split_subckts(text)
    found = [cell for cell in CELLS if cell in blocks and cell not in behavioural]
    missing = [cell for cell in CELLS if cell not in blocks and cell not in behavioural]
    kept = "\n".join(blocks[cell] for cell in found)
    # children of the leaf cells that xschem writes beside them
    extra = "\n".join(block for name, block in blocks.items() if name not in CELLS)
    return kept + "\n" + extra, found, missing


def write_deck(run_dir, corner, behavioural, cycles, options):
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        header_text = Path(header).read_text() if Path(header).is_file() else header
    else:
        header_text = hand_header(corner)
    cells, found, missing = netlist_text(behavioural)
    if missing and os.environ.get("SIGNOFF_DIR") and not options.allow_missing:
        raise LoopError(f"no netlist for {', '.join(missing)}")
    behavioural = sorted(set(behavioural) | set(missing))

    bench = (ROOT / "benches/loop_top.spice").read_text()
    bench = bench.replace('"+band=12"', f'"+band={BAND.get(corner, 12)}"')
    bench = re.sub(r"^\.param ref_cycles=\S+", f".param ref_cycles={cycles}", bench, flags=re.M)
    if options.vtune is not None:
        bench = re.sub(r"^\.param vtune_start=\S+", f".param vtune_start={options.vtune}", bench, flags=re.M)

    parts = [f"* closed loop at k = 15, {corner} corner", header_text, cells]
    if behavioural:
        parts += [(ROOT / "spice/behavioural.spice").read_text(), behavioural_wrappers(behavioural, fit_behavioural(corner))]
    parts += [(ROOT / "spice/pll_analog.spice").read_text(), (ROOT / "spice/pll_top.spice").read_text(),
              bench, ".end"]
    deck = run_dir / "loop.spice"
    deck.write_text("\n".join(parts) + "\n")
    return deck, found, behavioural


def device_counts(deck):
    """MOS and HBT instances of the flattened deck, kit standard cells included."""
    text = deck.read_text() + "\n" + STDCELLS.read_text()
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?$(.*?)^\.ends", text, re.M | re.S | re.I):
        blocks.setdefault(match.group(1).lower(), match.group(2))
    top = re.sub(r"^\.subckt.*?^\.ends.*?$", "", deck.read_text(), flags=re.M | re.S | re.I)

    def count(body, seen=()):
        mos = hbt = 0
        for line in re.sub(r"\n\+", " ", body).splitlines():
            words = line.split()
            if not words or words[0][0] not in "xX":
                continue
            names = [word.lower() for word in words[1:] if "=" not in word]
            model = names[-1] if names else ""
            if model.startswith(("sg13_lv_", "sg13_hv_")):
                mos += 1
            elif model.startswith("npn13g2"):
                hbt += 1
            elif model in blocks and model not in seen:
                inner = count(blocks[model], seen + (model,))
                mos, hbt = mos + inner[0], hbt + inner[1]
        return mos, hbt

    return count(top)


def build_cosim(run_dir):
    target = run_dir / "build/cosim/loop_ctrl.vvp"
    target.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wno-timescale", "-o", str(target), "-s", "loop_ctrl"]
    result = subprocess.run(command + [str(ROOT / f) for f in RTL], capture_output=True, text=True)
    if result.returncode:
        raise LoopError(f"iverilog failed: {result.stderr.strip()}")


def run_spice(run_dir, deck):
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(ROOT / "build/spiceinit"))
    start = time.time()
    with open(run_dir / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                                env=env)
    wall = time.time() - start
    text = (run_dir / "run.log").read_text(errors="replace")
    if result.returncode or re.search(r"^\s*(Error|ERROR)\b", text, re.M) or "simulation(s) aborted" in text:
        raise LoopError(f"ngspice failed (exit {result.returncode}), see {run_dir / 'run.log'}")
    return wall


# MEASUREMENTS

def read_run(path):
    if not path.is_file():
        raise LoopError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise LoopError(f"{path} is empty or garbled")
    return {name: data[:, index] for index, name in enumerate(names)}


def figures(run, vdd, vddd):
    t = run["time"]
    reference = measure.crossings(t, run["v(ref)"], level=vddd / 2)
    output = measure.crossings(t, run["v(ph0_p,ph0_n)"])
    if reference.size < LOCKED_CYCLES + 2:
        raise LoopError("the run holds too few reference cycles")

    # handoff and VTUNE step
    sync_end = measure.crossings(t, run["v(sync)"], level=vddd / 2, edge="fall")
    start = sync_end[0] if sync_end.size else t[0]
    handoff = measure.crossings(t, run["v(fll_en)"], level=vddd / 2, edge="fall")
    handoff = handoff[handoff > start]
    if not handoff.size:
        raise LoopError("FLL_EN never fell, so the detector did not hand off")
    handoff = handoff[0]
    if handoff > reference[-LOCKED_CYCLES - 1]:
        raise LoopError("the handoff came too late to leave 20 locked reference cycles")
    before = (t > handoff - T_REF) & (t <= handoff)
    after = (t > handoff) & (t <= handoff + T_REF)
    vtune_step = (run["v(vtune)"][after].mean() - run["v(vtune)"][before].mean()) * 1e3

    # locked window, the last 20 reference cycles
    window_start = reference[-LOCKED_CYCLES - 1]
    window_stop = reference[-1]
    locked = output[(output >= window_start) & (output <= window_stop)]
    drift = measure.drift_ps(reference, output, cycles=LOCKED_CYCLES)
    spur = measure.spur_dbc(locked, F_REF)
    power = measure.power_mw(t, [(vdd, -run["i(vdda)"]), (vddd, -run["i(vddd)"])], window_start, window_stop)
    return {
        "drift_ps": drift,
        "spur_dbc": spur,
        "power_mw": power,
        "handoff_ns": handoff * 1e9,
        "vtune_step_mv": vtune_step,
        "f_ghz": measure.frequency(locked) / 1e9,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="cells to run as behavioural stand-ins")
    parser.add_argument("--cycles", type=float, default=90, help="reference cycles to simulate")
    parser.add_argument("--vtune", type=float, default=None, help="VTUNE preset in V")
    parser.add_argument("--allow-missing", action="store_true")
    parser.add_argument("--deck-only", action="store_true")
    parser.add_argument("--slice", action="store_true", help="time the run only, measure nothing")
    options = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/run/loop/run"))
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNER_SUPPLY[corner][0]))
    vddd = float(os.environ.get("SIGNOFF_VDDD", CORNER_SUPPLY[corner][1]))
    behavioural = [name for name in options.behavioural.split(",") if name]

    try:
        deck, found, stand_ins = write_deck(run_dir, corner, behavioural, options.cycles, options)
        print(f"transistor cells: {' '.join(found) or 'none'}", file=sys.stderr)
        print(f"behavioural cells: {' '.join(stand_ins) or 'none'}", file=sys.stderr)
        mos, hbt = device_counts(deck)
        print(f"devices: {mos} MOS, {hbt} HBT", file=sys.stderr)
        if options.deck_only:
            return 0
        build_cosim(run_dir)
        wall = run_spice(run_dir, deck)
        print(f"wall time {wall:.0f} s", file=sys.stderr)
        if options.slice:
            steps = read_run(run_dir / "loop_run.txt")["time"].size
            print(f"slice_wall_s = {wall:.1f}\nslice_steps = {steps}\nslice_ms_per_step = {wall / steps * 1e3:.2f}")
            return 0
        results = figures(read_run(run_dir / "loop_run.txt"), vdd, vddd)
    except (LoopError, ValueError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

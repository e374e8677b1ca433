#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

CELLS = ["bias", "vco_tune", "ring_core", "div2", "prescaler", "swallow_counter", "ref_buffer", "pfd",
         "window_comp", "fll_cp", "vtune_monitor", "pulser", "sspd", "gm_cp", "loop_filter", "level_up"]
SETTLING_STAND_INS = ["ring_core", "div2", "prescaler", "swallow_counter"]
RTL = ["benches/cosim/loop_ctrl.sv", "rtl/pll_fld.sv", "rtl/pll_ctrl.sv"]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

F_REF = 100e6
T_REF = 1 / F_REF
F_TARGET = 3.0e9
LOCKED_CYCLES = 20
SETTLING_CYCLES = 80
TRANSISTOR_CYCLES = 10
N_DIVIDE = 15

# max time step, 50 a cycle of the fastest transistor waveform in each run
RING_STEP = 1 / F_TARGET / 50
DIVIDED_STEP = 2 / F_TARGET / 50

CORNER_LIBS = {
    "tt": ("mos_tt", "hbt_typ", "res_typ", "cap_typ"),
    "slow": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs"),
    "fast": ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs"),
}
CORNER_SUPPLY = {"tt": (2.5, 1.2, 27), "slow": (2.375, 1.14, 125), "fast": (2.625, 1.26, -40)}

# first band tried for 3.0 GHz, from the ring bench
BAND_GUESS = {"tt": 6, "slow": 6, "fast": 6}

# divide-by-2 output swing (V) and edge time constant (s), from the div2 bench figures
DIV2_FIT = {"tt": (0.37, 35e-12), "slow": (0.50, 37e-12), "fast": (0.29, 33e-12)}

# VTUNE points of the ring fit, each held for one window
FIT_VTUNE = [0.9, 1.1, 1.3, 1.5, 1.7]
FIT_WINDOW = 8e-9

STATIC_BUS = ["band0", "band1", "band2", "band3", "pw0", "pw1", "pw2", "pw3", "win0", "win1", "win2", "win3",
              "p0", "p1", "p2", "s", "sync", "fll_en", "ss_en", "dz_en", "vt_hold", "pd"]


class LoopError(Exception):
    pass


# DECK PARTS

def header_text(corner):
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text() if Path(path).is_file() else path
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
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".subckt":
            if depth == 0:
                name, lines = words[1], []
            depth += 1
        if depth:
            lines.append(line)
        if word == ".ends" and depth:
            depth -= 1
            if depth == 0:
                blocks[name] = "\n".join(lines)
    return blocks


def cell_text(transistor, allow_missing):
    """Leaf cells from the signoff netlist (or build/netlist by hand), less the stand-ins."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        text = Path(path).read_text() if Path(path).is_file() else path
    else:
        text = "\n".join((ROOT / f"build/netlist/{cell}.spice").read_text()
                         for cell in CELLS if (ROOT / f"build/netlist/{cell}.spice").is_file())
    blocks = split_subckts(text)
    missing = [cell for cell in transistor if cell not in blocks]
    if missing and not allow_missing:
        raise LoopError(f"no netlist for {', '.join(missing)}")
    found = [cell for cell in transistor if cell in blocks]
    # sub-schematics that xschem writes beside their leaf
    children = [block for name, block in blocks.items() if name not in CELLS]
    return "\n".join([blocks[cell] for cell in found] + children), found, missing


def behavioural_text(names, corner, ring_curve):
    text = (ROOT / "spice/behavioural.spice").read_text()
    if ring_curve is not None:
        c0, c1, c2 = ring_curve
        text = re.sub(r"^\.func bh_fghz\(x\).*$", f".func bh_fghz(x) {{{c0:.6g}+({c1:.6g})*x+({c2:.6g})*x*x}}",
                      text, flags=re.M)
    swing, edge = DIV2_FIT[corner]
    settings = {"div2": f"swing={swing} edge={edge:.3g}"}
    wrappers = []
    for match in re.finditer(r"^\.subckt (\w+)_behav ((?:.*\n\+.*)*.*)$", text, re.M):
        cell = match.group(1)
        if cell in names:
            ports = " ".join(word for word in match.group(2).replace("\n+", " ").split() if "=" not in word)
            wrappers.append(f".subckt {cell} {ports}\nxb {ports} {cell}_behav {settings.get(cell, '')}\n.ends")
    if len(wrappers) != len(names):
        raise LoopError("a behavioural stand-in is missing from spice/behavioural.spice")
    return text + "\n" + "\n".join(wrappers)


def static_bus(text, band, vddd_name="vddd"):
    """Control bus held at the locked state in place of the controller."""
    start = text.index("* CONTROL LOGIC")
    stop = text.index("* VTUNE PRESET")
    levels = {name: 0 for name in STATIC_BUS}
    for bit in range(4):
        levels[f"band{bit}"] = (band >> bit) & 1
        levels[f"pw{bit}"] = (8 >> bit) & 1
        levels[f"win{bit}"] = (10 >> bit) & 1
    levels.update({"p0": 1, "p1": 1, "p2": 1, "s": 1, "ss_en": 1, "dz_en": 1})
    lines = ["* CONTROL BUS, LOCKED STATE", ".include sg13g2_stdcell.spice"]
    for status in ["ref_d", "wide", "lead", "vt_high", "vt_low"]:
        lines.append(f"xb{status} {status}_buf {status} vbus 0 sg13g2_buf_1")
    for name, level in levels.items():
        lines.append(f"vbus_{name} {name} 0 {{{vddd_name}*{level}}}")
    return text[:start] + "\n".join(lines) + "\n\n" + text[stop:]


def loop_deck(run_dir, name, corner, stand_ins, cycles, vtune, band, ring_curve, allow_missing,
              controller=True, probes="", step=RING_STEP, klu=True):
    transistor = [cell for cell in CELLS if cell not in stand_ins]
    cells, found, missing = cell_text(transistor, allow_missing)
    stand_ins = sorted(set(stand_ins) | set(missing))

    bench = (ROOT / "benches/loop_top.spice").read_text()
    bench = bench.replace('"+band=12"', f'"+band={band}"')
    bench = re.sub(r"^\.param ref_cycles=\S+", f".param ref_cycles={cycles:g}", bench, flags=re.M)
    bench = re.sub(r"^\.param vtune_start=\S+", f".param vtune_start={vtune:.4f}", bench, flags=re.M)
    bench = bench.replace("wrdata loop_run.txt", f"wrdata {name}_run.txt")
    bench = re.sub(r"^\.tran \S+ (\S+) 0 \S+", rf".tran {step:.3g} \1 0 {step:.3g}", bench, flags=re.M)
    if probes:
        bench = re.sub(rf"^(wrdata {name}_run.txt .*)$", rf"\1 {probes}", bench, flags=re.M)
    if not controller:
        bench = static_bus(bench, band)
    # signoff's start-up file has no path to the kit's standard cells
    bench = bench.replace(".include sg13g2_stdcell.spice", f".include {STDCELLS}")

    parts = [f"* closed loop at k = 15, {corner} corner, {name} run", header_text(corner), cells]
    if stand_ins:
        parts.append(behavioural_text(stand_ins, corner, ring_curve))
    parts += [(ROOT / "spice/pll_analog.spice").read_text(), (ROOT / "spice/pll_top.spice").read_text(),
              bench, ".end"]
    text = "\n".join(parts) + "\n"
    if not klu:
        text = re.sub(r"^(\.option\b.*?) klu\b", r"\1", text, flags=re.M | re.I)
    deck = run_dir / f"{name}.spice"
    deck.write_text(text)
    return deck, found, stand_ins


def fit_deck(run_dir, corner, band, allow_missing):
    cells, _, missing = cell_text(["bias", "vco_tune", "ring_core", "div2"], allow_missing)
    if missing:
        raise LoopError(f"the ring fit needs {', '.join(missing)} on transistors")
    bits = "\n".join(f"vband{bit} band{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(4))
    points = []
    for index, level in enumerate(FIT_VTUNE):
        start = index * FIT_WINDOW
        points += [f"{start + 50e-12 if index else 0:.4g} {level}", f"{start + FIT_WINDOW:.4g} {level}"]
    loads = "\n".join(f"cl{k}{side} ph{k}_{side} 0 40f" for k in range(8) for side in "pn")
    phases = " ".join(f"ph{k}_p ph{k}_n" for k in range(8))
    bench = f"""
vdda vdda 0 {{vdd}}
vpd pd 0 0
vhold hold 0 0
{bits}
vtune vtune 0 pwl({' '.join(points)})
xbias vdda 0 pd ib_ring ib_vt ib_div ib_pre ib_fcp ib_pul ib_gm ib_mon vmid vth_hi vth_lo bias
vsink1 ib_pre 0 0.9
vsink2 ib_fcp 0 0.9
vsink3 ib_pul 0 0.9
vsink4 ib_gm 0 0.9
vsink5 ib_mon 0 0.9
xtune vdda 0 vtune band0 band1 band2 band3 hold vmid ib_vt itune_a itune_l vco_tune
vsense_a itune_a ring_a 0
vsense_l itune_l ring_l 0
xring vdda 0 ring_a ring_l ib_ring {phases} tap_p tap_n ring_core
xdiv vdda 0 tap_p tap_n half_p half_n ib_div div2
{loads}
* sampler and prescaler inputs
chp half_p 0 50f
chn half_n 0 50f
.option method=trap klu rshunt=1e12
.tran 6.6p {len(FIT_VTUNE) * FIT_WINDOW:.4g} 0 6.6p
.control
set wr_singlescale
set wr_vecnames
run
wrdata fit_run.txt v(ph0_p,ph0_n) i(vsense_a) i(vsense_l) v(vmid)
.endc
"""
    deck = run_dir / "fit.spice"
    deck.write_text("\n".join([f"* ring fit, band {band}, {corner} corner", header_text(corner), cells, bench,
                               ".end"]) + "\n")
    return deck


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


# RUNNING

def build_cosim(run_dir):
    target = run_dir / "build/cosim/loop_ctrl.vvp"
    target.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wno-timescale", "-o", str(target), "-s", "loop_ctrl"]
    result = subprocess.run(command + [str(ROOT / f) for f in RTL], capture_output=True, text=True)
    if result.returncode:
        raise LoopError(f"iverilog failed: {result.stderr.strip()}")


# The operating point of the whole deck sometimes ends in NaN in the bias core and
# converges again after a small change of the solver's path, so it is retried.
OPERATING_POINT_RETRIES = ["itl1=400", "noopiter", "", "gmin=1e-13"]


def run_spice(run_dir, deck):
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(ROOT / "build/spiceinit"))
    log_path = run_dir / f"{deck.stem}.log"
    original = deck.read_text()
    for extra in OPERATING_POINT_RETRIES:
        deck.write_text(re.sub(r"^(\.option method=trap.*)$", rf"\1 {extra}", original, count=1, flags=re.M))
        start = time.time()
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=log,
                                    stderr=subprocess.STDOUT, env=env)
        wall = time.time() - start
        text = log_path.read_text(errors="replace")
        if "operating point could not be simulated" in text or "initial timepoint" in text:
            print(f"{deck.stem}: no operating point with options '{extra}'", file=sys.stderr)
            continue
        if result.returncode or "simulation(s) aborted" in text or re.search(r"^Error:", text, re.M):
            raise LoopError(f"ngspice failed on {deck.name} (exit {result.returncode}), see {log_path}")
        print(f"{deck.stem}: {wall:.0f} s wall, options '{extra}'", file=sys.stderr)
        return wall
    raise LoopError(f"no operating point for {deck.name}, see {log_path}")


def read_run(path):
    if not path.is_file():
        raise LoopError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise LoopError(f"{path} is empty or garbled")
    return {name: data[:, index] for index, name in enumerate(names)}


# MEASUREMENTS

def ring_fit(run):
    """Quadratic f(x) of the ring against the latch share x, and the VTUNE of 3.0 GHz."""
    t = run["time"]
    edges = measure.crossings(t, run["v(ph0_p,ph0_n)"])
    share, frequency = [], []
    for index in range(len(FIT_VTUNE)):
        start, stop = index * FIT_WINDOW + FIT_WINDOW / 2, (index + 1) * FIT_WINDOW
        window = edges[(edges > start) & (edges < stop)]
        if window.size < 4:
            raise LoopError(f"the ring does not run at VTUNE = {FIT_VTUNE[index]} V")
        inside = (t > start) & (t < stop)
        amplifier, latch = run["i(vsense_a)"][inside].mean(), run["i(vsense_l)"][inside].mean()
        share.append(latch / (amplifier + latch))
        frequency.append(measure.frequency(window))
    share, frequency = np.array(share), np.array(frequency)
    if np.any(np.diff(frequency) <= 0):
        raise LoopError(f"the ring does not rise with VTUNE: {np.round(frequency / 1e9, 3)} GHz")
    curve = np.polyfit(share, frequency / 1e9, 2)[::-1]
    return curve, frequency, run["v(vmid)"][t > FIT_WINDOW / 2].mean()


def settling_figures(run, vddd):
    t = run["time"]
    reference = measure.crossings(t, run["v(ref)"], level=vddd / 2)
    output = measure.crossings(t, run["v(ph0_p,ph0_n)"])
    if reference.size < LOCKED_CYCLES + 2:
        raise LoopError("the settling run holds too few reference cycles")

    sync_end = measure.crossings(t, run["v(sync)"], level=vddd / 2, edge="fall")
    start = sync_end[0] if sync_end.size else t[0]
    handoff = measure.crossings(t, run["v(fll_en)"], level=vddd / 2, edge="fall")
    handoff = handoff[handoff > start]
    if not handoff.size:
        raise LoopError("FLL_EN never fell, so the detector did not hand off")
    handoff = handoff[0]
    window_start = reference[-LOCKED_CYCLES - 1]
    if handoff > window_start:
        raise LoopError("the handoff came too late to leave 20 locked reference cycles")

    before = (t > handoff - T_REF) & (t <= handoff)
    after = (t > handoff) & (t <= handoff + T_REF)
    vtune = run["v(vtune)"]
    locked = (t >= window_start) & (t <= reference[-1])
    edges = output[(output >= window_start) & (output <= reference[-1])]
    return {
        "drift_ps": measure.drift_ps(reference, output, cycles=LOCKED_CYCLES),
        "handoff_ns": handoff * 1e9,
        "vtune_step_mv": (vtune[after].mean() - vtune[before].mean()) * 1e3,
        "settled_f_ghz": measure.frequency(edges) / 1e9,
        "spur_dbc": measure.spur_dbc(edges, F_REF),
        "settled_vtune_v": vtune[locked].mean(),
        "settled_vmid_v": run["v(xpll.xcore.vmid)"][locked].mean(),
    }


def transistor_figures(run, vdd, vddd):
    t = run["time"]
    reference = measure.crossings(t, run["v(ref)"], level=vddd / 2)
    output = measure.crossings(t, run["v(ph0_p,ph0_n)"])
    half = measure.crossings(t, run["v(xpll.xcore.half_p,xpll.xcore.half_n)"])
    divided = measure.crossings(t, run["v(xpll.xcore.fb)"], level=vddd / 2)
    if reference.size < 4 or divided.size < 3:
        raise LoopError("the transistor run shows too few reference or divider edges")

    # every divider period holds N divide-by-2 cycles
    counts = [np.count_nonzero((half >= a) & (half < b)) for a, b in zip(divided[:-1], divided[1:])]
    if any(count != N_DIVIDE for count in counts):
        raise LoopError(f"the divider counts {counts}, not {N_DIVIDE}")

    # each sampler pulse moves VTUNE the way the held difference says
    hold = run["v(xpll.xcore.hold_p,xpll.xcore.hold_n)"]
    vtune = run["v(vtune)"]
    agree = []
    for edge in reference[1:-1]:
        sample = hold[np.searchsorted(t, edge + 2.5e-9)]
        step = vtune[np.searchsorted(t, edge + 4e-9)] - vtune[np.searchsorted(t, edge)]
        if abs(sample) > 0.02:
            agree.append(np.sign(step) == np.sign(sample))
    if not agree:
        raise LoopError("no sampler correction large enough to judge its sign")

    window = (reference[2], reference[-1])
    edges = output[(output >= window[0]) & (output <= window[1])]
    # The ring fit reads the ring a little slow, so this run starts near lock rather than in it, and its
    # sidebands are those of a ring still pulling in: the reference spur is taken from the settled run.
    return {
        "transistor_spur_dbc": measure.spur_dbc(edges, F_REF),
        "power_mw": measure.power_mw(t, [(vdd, -run["i(vdda)"]), (vddd, -run["i(vddd)"])], *window),
        "divider_count": float(counts[-1]),
        "correction_agree_pct": 100 * float(np.mean(agree)),
        "transistor_f_ghz": measure.frequency(edges) / 1e9,
        "transistor_vtune_v": vtune[(t >= window[0]) & (t <= window[1])].mean(),
        "transistor_vmid_v": run["v(xpll.xcore.vmid)"][(t >= window[0]) & (t <= window[1])].mean(),
    }


# FORMS OF THE RUN

def fit_ring(run_dir, corner, allow_missing):
    """Find the band that holds 3.0 GHz inside the VTUNE window, and fit the ring there."""
    band, tried = BAND_GUESS.get(corner, 8), {}
    for _ in range(5):
        deck = fit_deck(run_dir, corner, band, allow_missing)
        run_spice(run_dir, deck)
        curve, frequency, vmid = ring_fit(read_run(run_dir / "fit_run.txt"))
        tried[band] = frequency
        print(f"ring fit band {band}: {np.round(frequency / 1e9, 4)} GHz at VTUNE {FIT_VTUNE}", file=sys.stderr)
        if frequency[0] <= F_TARGET <= frequency[-1]:
            vtune = float(np.interp(F_TARGET, frequency, FIT_VTUNE))
            print(f"fit_vmid_v = {vmid:.4g} (ring fit)", file=sys.stderr)
            return band, curve, vtune

        # next band from the measured spacing of the bands, 3 % a band until two are known
        centres = {code: np.sqrt(f[0] * f[-1]) for code, f in tried.items()}
        codes = sorted(centres)
        ratio = 1.03
        if len(codes) > 1:
            ratio = (centres[codes[-1]] / centres[codes[0]]) ** (1 / (codes[-1] - codes[0]))
        step = int(round(np.log(F_TARGET / centres[band]) / np.log(ratio)))
        step = step or (1 if frequency[-1] < F_TARGET else -1)
        band = int(np.clip(band + step, 0, 15))
        if band in tried:
            break
    raise LoopError("no band reaches 3.0 GHz inside the VTUNE window")


def settling_run(run_dir, corner, vddd, band, curve, vtune, allow_missing):
    deck, _, stand_ins = loop_deck(run_dir, "settling", corner, SETTLING_STAND_INS, SETTLING_CYCLES, vtune,
                                   band, curve, allow_missing, probes="v(xpll.xcore.vmid)", step=DIVIDED_STEP)
    print(f"settling run: behavioural {' '.join(stand_ins)}; {'%d MOS, %d HBT' % device_counts(deck)}",
          file=sys.stderr)
    run_spice(run_dir, deck)
    return settling_figures(read_run(run_dir / "settling_run.txt"), vddd)


def transistor_run(run_dir, corner, vdd, vddd, band, vtune, allow_missing):
    """Every cell on transistors, and the prescaler behavioural if that deck does not run."""
    # The operating point of this deck ends in NaN with KLU under every retry, and converges
    # with the default sparse solver, so KLU is taken out of it.
    probes = ("v(xpll.xcore.half_p,xpll.xcore.half_n) v(xpll.xcore.fb) v(xpll.xcore.hold_p,xpll.xcore.hold_n)"
              " v(xpll.xcore.vmid)")
    for stand_ins in [[], ["prescaler"]]:
        deck, _, used = loop_deck(run_dir, "transistor", corner, stand_ins, TRANSISTOR_CYCLES, vtune, band, None,
                                  allow_missing, controller=False, probes=probes, klu=False)
        print(f"transistor run: behavioural {' '.join(used) or 'none'}; {'%d MOS, %d HBT' % device_counts(deck)}",
              file=sys.stderr)
        try:
            run_spice(run_dir, deck)
            figures = transistor_figures(read_run(run_dir / "transistor_run.txt"), vdd, vddd)
        except LoopError as error:
            print(f"transistor run: {error}", file=sys.stderr)
            continue
        figures["transistor_behavioural_cells"] = float(len(used))
        return figures
    raise LoopError("the transistor run failed with and without the prescaler stand-in")


def two_run_form(run_dir, corner, vdd, vddd, options):
    band, curve, vtune = fit_ring(run_dir, corner, options.allow_missing)
    print(f"band {band}, VTUNE for 3.0 GHz {vtune:.3f} V, f(x) = {curve} GHz", file=sys.stderr)

    # The transistor run starts from the fit's VTUNE, so it runs beside the settling run.
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, run_dir, corner, vddd, band, curve, vtune + options.vtune_offset,
                               options.allow_missing)
        locked = pool.submit(transistor_run, run_dir, corner, vdd, vddd, band, vtune, options.allow_missing)
        results, errors = {}, []
        for name, future in [("transistor", locked), ("settling", settling)]:
            try:
                figures = future.result()
            except LoopError as error:
                errors.append(f"{name} run: {error}")
                continue
            for figure in figures:
                print(f"{figure}: {name} run", file=sys.stderr)
            results.update(figures)

    # figures of a run that passed are printed even when the other failed
    if errors:
        for name, value in results.items():
            print(f"{name} = {value:.4g}")
        raise LoopError("; ".join(errors))
    return results


def single_form(run_dir, corner, vdd, vddd, options):
    band, curve, vtune = fit_ring(run_dir, corner, options.allow_missing)
    deck, _, stand_ins = loop_deck(run_dir, "loop", corner, options.stand_ins, options.cycles,
                                   vtune + options.vtune_offset, band, curve, options.allow_missing,
                                   probes="v(xpll.xcore.vmid)")
    print(f"whole run: behavioural {' '.join(stand_ins) or 'none'}; {'%d MOS, %d HBT' % device_counts(deck)}",
          file=sys.stderr)
    wall = run_spice(run_dir, deck)
    run = read_run(run_dir / "loop_run.txt")
    if options.slice:
        return {"slice_wall_s": wall, "slice_steps": float(run["time"].size),
                "slice_ms_per_step": wall / run["time"].size * 1e3}
    settled = settling_figures(run, vddd)
    window = (run["time"] > run["time"][-1] - LOCKED_CYCLES * T_REF)
    power = measure.power_mw(run["time"], [(vdd, -run["i(vdda)"]), (vddd, -run["i(vddd)"])],
                             run["time"][window][0], run["time"][-1])
    return {**settled, "power_mw": power}


def main():
    if sys.argv[1:2] == ["model"]:
        from model import bench
        return bench.main(sys.argv[2:])

    parser = argparse.ArgumentParser()
    parser.add_argument("--single", action="store_true", help="one run of the whole loop")
    parser.add_argument("--slice", action="store_true", help="time a single run only")
    parser.add_argument("--behavioural", default="", help="stand-ins for a single run")
    parser.add_argument("--cycles", type=float, default=90, help="reference cycles of a single run")
    parser.add_argument("--vtune-offset", type=float, default=0.01, help="VTUNE preset off lock, V")
    parser.add_argument("--allow-missing", action="store_true", help="stand in for cells with no netlist")
    options = parser.parse_args()
    options.stand_ins = [name for name in options.behavioural.split(",") if name]

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/run/loop/run"))
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNER_SUPPLY[corner][0]))
    vddd = float(os.environ.get("SIGNOFF_VDDD", CORNER_SUPPLY[corner][1]))

    try:
        build_cosim(run_dir)
        if options.single or options.slice:
            results = single_form(run_dir, corner, vdd, vddd, options)
        else:
            results = two_run_form(run_dir, corner, vdd, vddd, options)
    except (LoopError, ValueError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

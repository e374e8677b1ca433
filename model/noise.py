import argparse
import json
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fit, measure
from .params import F_REF, T_REF, Parameters, channel_hz

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

CHANNEL = 15                 # 3.0 GHz
BAND_HZ = (10e3, 50e6)       # integration band of the specification
STAGES = 4

# The reference is taken at the phase-noise mask for a 156.25 MHz reference clock in the Versal HBM
# Series Data Sheet: DC and AC Switching Characteristics, table "GTM Transceiver Reference Clock
# Oscillator Selection Phase Noise Mask", scaled to 100 MHz. A mask is the worst reference that
# the data sheet admits, so the estimate holds for any crystal oscillator that meets it.
REFERENCE_MASK_HZ = 156.25e6
REFERENCE_MASK = ((10e3, -112.0), (100e3, -128.0), (1e6, -145.0))   # offset (Hz), dBc/Hz

# ISF RUN
KICK_CHARGE_C = 50e-6 * 20e-12     # 50 uA for 15 ps flat and two 5 ps ramps
KICK_CENTRE_S = 12.5e-12           # from the start of a kick
KICKS = 20
KICK_SPACING = 1.618               # periods
KICK_START_S = 2.5e-9
CHECK_S = 3e-9                     # free run that checks the frequency
CHECK_STEPS = 100                  # a period in that run, which reads the frequency within 0.03 % of 200
FIT_FROM_S = 1.0e-9                # edges before this are the ring's start-up
SETTLE_S = 0.25e-9                 # edges this soon after a kick are left out
GUARD_S = 20e-12                   # and those this soon before one
DRIFT_DEGREE = 5                   # of the slow drift of the free-running period
RESIDUAL_LIMIT_S = 0.1e-12         # largest edge residual of a readable run
HARMONICS = 5                      # of the Fourier series fitted to the kick shifts
HELD_POINTS = 16                   # points of the cycle held for .noise
NODES = ("s0_p", "s0_n", "s1_p", "s1_n", "s2_p", "s2_n", "s3_p", "s3_n")


class NoiseError(Exception):
    pass


# IMPULSE SENSITIVITY

def kick_shifts(edges, kick_times, period_s, degree=DRIFT_DEGREE):
    """Time advance of the ring at each kick, from every edge of one transient.

    edges holds one array of crossing times for each signal. Each edge is written as
    t = offset(signal) + n T + drift(t) - sum of the shifts of the kicks before it, with the drift
    a polynomial in time, and the shifts are found by least squares. Edges are counted one cycle
    apart within each signal, and those just before a kick or within SETTLE_S after it are left
    out. Returns the shifts (s) and the largest residual (s).
    """
    kick_times = np.asarray(kick_times, dtype=float)
    rows, targets = [], []
    end = kick_times[-1] + SETTLE_S
    for signal, times in enumerate(edges):
        times = times[times > FIT_FROM_S]
        gaps = np.diff(times) / period_s
        if np.any((gaps < 0.5) | (gaps > 1.5)):
            raise NoiseError(f"signal {signal} of the ISF run misses or repeats an edge")
        cycles = np.arange(times.size, dtype=float)
        since = times[:, None] - kick_times[None, :]
        near = np.any((since > -GUARD_S) & (since < SETTLE_S), axis=1)
        for moment, cycle in zip(times[~near], cycles[~near]):
            rows.append((signal, moment, cycle))
            targets.append(moment - cycle * period_s)
    if not rows:
        raise NoiseError("the ISF run has no edges to fit")
    rows = np.array(rows)
    signal, moment = rows[:, 0].astype(int), rows[:, 1]
    if np.count_nonzero(moment > end) < 4:
        raise NoiseError("the ISF run ends before the last kick has settled")

    scale = (moment - FIT_FROM_S) / (moment.max() - FIT_FROM_S)
    columns = [(signal == k).astype(float) for k in range(len(edges))]
    columns += [scale**power for power in range(1, degree + 1)]
    columns += [-(moment > kick).astype(float) for kick in kick_times]
    design = np.array(columns).T
    solution, *_ = np.linalg.lstsq(design, np.array(targets), rcond=None)
    residual = np.array(targets) - design @ solution
    return solution[-len(kick_times):], float(np.max(np.abs(residual)))


def kick_phases(rising_edges, kick_times, period_s):
    """Phase of each kick's centre in the cycle of the reference edges, 0 to 1."""
    phases = []
    for kick in np.asarray(kick_times) + KICK_CENTRE_S:
        before = rising_edges[rising_edges < kick]
        if not before.size:
            raise NoiseError("a kick comes before the first edge of the ring")
        phases.append(((kick - before[-1]) / period_s) % 1.0)
    return np.array(phases)


@dataclass(frozen=True)
class Isf:
    """Time advance per unit of charge kicked across stage 0 (s/C), over the phase of the cycle."""
    phases: np.ndarray       # of the kicks, 0 to 1
    advance: np.ndarray      # s/C at each kick
    period_s: float
    coefficients: np.ndarray # cos and sin pairs of the Fourier series, mean first

    def __call__(self, phase):
        phase = 2 * np.pi * np.asarray(phase, dtype=float)
        value = np.full(phase.shape, self.coefficients[0])
        for k in range(1, (len(self.coefficients) - 1) // 2 + 1):
            value = value + self.coefficients[2 * k - 1] * np.cos(k * phase) + self.coefficients[2 * k] * np.sin(k * phase)
        return value

    @property
    def mean(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(np.sqrt(self.coefficients[0] ** 2 + np.sum(self.coefficients[1:] ** 2) / 2))

    def gamma(self, phase, q_max):
        """Hajimiri and Lee's dimensionless ISF, for a node charge q_max."""
        return 2 * np.pi / self.period_s * q_max * self(phase)


def fourier_fit(phases, values, harmonics=HARMONICS):
    if len(phases) < 2 * harmonics + 3:
        raise NoiseError(f"{len(phases)} kicks are too few for {harmonics} harmonics")
    angle = 2 * np.pi * np.asarray(phases)
    columns = [np.ones_like(angle)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * angle), np.sin(k * angle)]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, np.asarray(values), rcond=None)
    return solution


def isf_from_run(data, kick_times, period_s, charge=KICK_CHARGE_C):
    """The ISF from the ISF deck's waveforms: data holds time and the eight ring nodes."""
    time_s = data["time"]
    edges = []
    for stage in range(STAGES):
        difference = data[f"s{stage}_p"] - data[f"s{stage}_n"]
        edges += [measure.crossings(time_s, difference), measure.crossings(time_s, difference, edge="fall")]
    free = edges[0][(edges[0] > FIT_FROM_S) & (edges[0] < kick_times[0])]
    if free.size < 3:
        raise NoiseError("the ring made fewer than three cycles before the first kick")
    period = float(np.median(np.diff(free)))
    if abs(period / period_s - 1) > 0.1:
        raise NoiseError(f"the ring runs at {1e-9 / period:.3f} GHz, not near {1e-9 / period_s:.3f} GHz")

    shifts, residual = kick_shifts(edges, kick_times, period)
    if residual > RESIDUAL_LIMIT_S:
        raise NoiseError(f"the kick shifts leave an edge residual of {residual * 1e12:.3f} ps")
    phases = kick_phases(edges[0], kick_times, period)
    advance = shifts / charge
    return Isf(phases, advance, period, fourier_fit(phases, advance)), residual


def free_period(data, after=FIT_FROM_S):
    """Median period of stage 0 after the ring's start-up."""
    rising = measure.crossings(data["time"], data["s0_p"] - data["s0_n"])
    rising = rising[rising > after]
    if rising.size < 4:
        raise NoiseError("the ring made fewer than three cycles in its free run")
    return float(np.median(np.diff(rising)))


def held_points(data, before_s, period_s, count=HELD_POINTS):
    """Node and gate voltages at count phases of the last free cycle before before_s."""
    time_s = data["time"]
    rising = measure.crossings(time_s, data["s0_p"] - data["s0_n"])
    start = rising[rising < before_s - period_s]
    if not start.size:
        raise NoiseError("no free cycle of the ring before the first kick")
    phases = np.arange(count) / count
    moments = start[-1] + phases * period_s
    points = []
    for moment in moments:
        point = {name: float(np.interp(moment, time_s, data[name])) for name in NODES + ("itune_a", "itune_l", "ib_ring")}
        points.append(point)
    return phases, points


# DEVICE NOISE

NOISE_LINE = re.compile(r"^onoise_(\S+)\s*=\s*(\S+)\s*$")


def device_totals(names):
    """The names of whole devices among ngspice's noise vectors, without their parts (_ic, _flicker)."""
    names = set(names)
    return sorted(name for name in names
                  if not any(name[:i] in names for i, letter in enumerate(name) if letter == "_"))


def held_noise(log):
    """Noise current density (A/sqrt(Hz)) of every device into the kick direction, from a ring_noise log."""
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = NOISE_LINE.match(line)
        if match and match.group(1) != "spectrum":
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise NoiseError(f"{log}: no device noise printed")
    totals = {name: values[name] for name in device_totals(values)}
    if not all(np.isfinite(value) and value >= 0 for value in totals.values()):
        raise NoiseError(f"{log}: a device noise is not a finite density")
    return totals


def held_group(device):
    """Source group of a device of the held-stage deck, by its instance path."""
    parts = device.split(".")
    if len(parts) < 3:
        return "other"
    cell, element = parts[1], parts[2]
    if cell == "xstage0":
        number = int(re.sub(r"\D", "", element) or 0)
        if element.startswith("xq"):
            return "ring amplifier pairs" if number <= 8 else "ring latch pairs"
        if element.startswith("xr"):
            return "ring loads"
        if element.startswith("xm"):
            return "ring tails"
    if cell in ("xstage1", "xbuf0", "xbuf4"):
        return "next stage and buffers"
    return "other"


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with real values."""
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise NoiseError(f"{path}: not an ngspice ASCII raw file") from None
    names = [lines[start + i].split()[1] for i in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise NoiseError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    vectors = {}
    for i, name in enumerate(names):
        vectors.setdefault(name, table[:, i])
    return vectors


def tune_group(device, diodes):
    """Source group of a device of the tuning-noise deck."""
    parts = device.split(".")
    cell = parts[1] if len(parts) > 1 else ""
    if cell == "xtune":
        return "vco_tune"
    if cell == "xbias":
        return "bias"
    if cell == "xring" and len(parts) > 2 and parts[2] in diodes:
        return "ring tail mirrors"
    return "other"


def node_capacitance(netlist, node="s0_p"):
    """Extracted wiring capacitance of a ring node (F), the sum of ring_core's capacitors on it."""
    total = 0.0
    for line in _subcircuit(netlist, "ring_core").splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and node in (words[1].lower(), words[2].lower()):
            total += _spice_number(words[3])
    if total <= 0:
        raise NoiseError(f"{netlist}: no capacitance on {node} in ring_core")
    return total


def _subcircuit(netlist, name):
    text = Path(netlist).read_text(errors="replace")
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise NoiseError(f"{netlist}: no {name} subcircuit")
    return match.group(0)


def mirror_diodes(netlist):
    """Instance names (lower case) of ring_core's diode-connected ITUNE_A and ITUNE_L devices."""
    diodes = {}
    for line in _subcircuit(netlist, "ring_core").splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and "nmos" in words[5].lower():
            drain, gate, source = (word.lower() for word in words[1:4])
            nodes = {drain, source}
            for port in ("itune_a", "itune_l"):
                if gate == port and port in nodes:
                    diodes[words[0].lower()] = port
    if not {"itune_a", "itune_l"} <= set(diodes.values()):
        raise NoiseError(f"{netlist}: no diode-connected tail mirror in ring_core")
    return diodes


# SAMPLER HOLD CAPACITANCE

def cmim_density(header):
    """Area density of cap_cmim (F/m2) for the corner of a header file, from the kit's corner library."""
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[1].endswith("cornerCAP.lib"):
            library, section = Path(words[1]), words[2]
            text = library.read_text()
            block = re.search(rf"^\.LIB\s+{section}\b(.*?)^\.ENDL", text, re.I | re.M | re.S)
            value = block and re.search(r"cap_carea\s*=\s*([\d.eE*+-]+)", block.group(1))
            if value:
                area = 1.0
                for factor in value.group(1).split("*"):
                    area *= float(factor)
                return area / 1e-12
    raise NoiseError(f"{header}: no cap_cmim corner found")


CMIM_EDGE_F_PER_M = 40e-18 / 1e-6  # the kit's cmim_core CJSW


def hold_capacitance(netlist, density):
    """Capacitance on HOLD_P of the sspd cell: its cap_cmim and wire-estimate capacitors."""
    total = 0.0
    for line in _subcircuit(netlist, "sspd").splitlines():
        words = line.split()
        if len(words) < 3 or words[1].upper() != "HOLD_P":
            continue
        if words[0][0] in "Xx" and "cap_cmim" in (w.lower() for w in words):
            size = dict(word.lower().split("=") for word in words if "=" in word)
            width, length = float(size["w"]), float(size["l"])
            total += density * width * length + CMIM_EDGE_F_PER_M * 2 * (width + length)
        elif words[0][0] in "Cc":
            total += _spice_number(words[3])
    if total <= 0:
        raise NoiseError(f"{netlist}: no hold capacitor on HOLD_P of sspd")
    return total


def _spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.match(r"([\d.eE+-]+)([fpnum]?)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# PHASE NOISE OF EACH SOURCE, rad2/Hz single-sided at the ring output
# White device noise follows the linear time-variant theory of "A General Theory of Phase Noise in
# Electrical Oscillators" (Hajimiri and Lee), with the noise held at points of the cycle standing in for
# its noise-modulating function. Slow noise of the tail currents is taken as frequency noise through the
# fitted sensitivities in place of the ISF's mean, because it moves every stage's tail at once.

def ring_white(f, isf, held_phases, densities, f0):
    """Phase noise of white device noise into the ring's nodes: N w0^2 <h^2 S>/(2 pi f)^2."""
    advance = isf(held_phases)
    weight = np.mean(advance**2 * np.asarray(densities) ** 2)
    return STAGES * (2 * np.pi * f0) ** 2 * weight / (2 * np.pi * np.asarray(f)) ** 2


def frequency_noise(f, hz_per_root_hz):
    """Phase noise of a frequency noise density (Hz/sqrt(Hz)): S_f / f^2."""
    return np.asarray(hz_per_root_hz) ** 2 / np.asarray(f) ** 2


def sampled_white(variance, rate):
    """Single-sided density of a white sequence of one sample each 1/rate, below rate/2."""
    return 2 * variance / rate


def reference_noise(f, f0, mask=REFERENCE_MASK, mask_hz=REFERENCE_MASK_HZ, f_ref=F_REF):
    """Reference phase noise at the ring, from a mask at mask_hz scaled to f_ref and multiplied to f0."""
    offsets = np.log10([point[0] for point in mask])
    levels = np.array([point[1] for point in mask]) + 20 * np.log10(f_ref / mask_hz)
    level = np.interp(np.log10(f), offsets, levels)
    return 2 * 10 ** (level / 10) * (f0 / f_ref) ** 2


def r1_noise(f, r1, c1, c2, kvco_rad, temperature):
    """Phase noise of R1's 4kTR1 at VTUNE through C2 against R1 + C1, before the loop."""
    s = 2j * np.pi * np.asarray(f)
    divider = (1 / (s * c2)) / (r1 + 1 / (s * c1) + 1 / (s * c2))
    return 4 * BOLTZMANN * temperature * r1 * np.abs(divider) ** 2 * kvco_rad**2 / np.abs(s) ** 2


# LOOP SHAPING

def loop_gain(system, f):
    """G(e^{j 2 pi f T}) of a sampled state-space loop."""
    a, b, c, d = (np.asarray(m, dtype=float) for m in (system.A, system.B, system.C, system.D))
    z = np.exp(2j * np.pi * np.asarray(f) * system.dt)
    identity = np.eye(a.shape[0])
    return np.array([(c @ np.linalg.solve(point * identity - a, b) + d).item() for point in z])


def shaping(system, f):
    """|H|^2 for sources at the loop's input and |1 - H|^2 for those at the ring."""
    gain = loop_gain(system, f)
    return np.abs(gain / (1 + gain)) ** 2, np.abs(1 / (1 + gain)) ** 2


# INTEGRATION

def rms_jitter_s(f, phase_noise, f0):
    """rms jitter of a single-sided phase noise density (rad2/Hz) over the frequencies f."""
    variance = np.trapezoid(phase_noise, f) if hasattr(np, "trapezoid") else np.trapz(phase_noise, f)
    return float(np.sqrt(variance) / (2 * np.pi * f0))


def offsets(points=400, band=BAND_HZ):
    return np.geomspace(band[0], band[1], points)


# ESTIMATE FROM A FITTED PARAMETER SET

@dataclass
class Estimate:
    f: np.ndarray
    sources: dict            # name -> rad2/Hz at the ring output, loop shaped
    f0: float
    isf: Isf
    notes: list

    @property
    def total(self):
        return sum(self.sources.values())

    def jitter_ps(self, name=None):
        return 1e12 * rms_jitter_s(self.f, self.total if name is None else self.sources[name], self.f0)

    def table(self):
        lines = ["frequency_hz," + ",".join(self.sources) + ",total"]
        for i, frequency in enumerate(self.f):
            values = [self.sources[name][i] for name in self.sources] + [self.total[i]]
            lines.append(f"{frequency:.6g}," + ",".join(f"{10 * np.log10(v / 2):.3f}" for v in values))
        return "\n".join(lines) + "\n"


def temperature_k(corner):
    return float(os.environ.get("SIGNOFF_TEMP", fit.CORNER_SUPPLY.get(corner, fit.CORNER_SUPPLY["tt"])[2])) + KELVIN


def check_settings(band, vtune, period):
    """Settings of the ISF deck for the free run without kicks that checks the frequency."""
    return {"band": band, "vtune": f"{vtune:.4f}", "period": f"{period:.6e}", "kicks": 0, "start": f"{CHECK_S:.4e}",
            "steps": CHECK_STEPS}


def estimate(params, folder, table, fit_folder, corner="slow", netlist=None, stage_netlist=None):
    """Run the noise decks in folder and combine them with the loop of params at channel 15."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    notes = []
    f0 = channel_hz(CHANNEL)
    band = params.band_for(CHANNEL)
    pw = table[band]
    vtune = params.lock_vtune(band, f0)
    period = 1 / params.ring_hz(band, vtune)
    temperature = temperature_k(corner)
    header = fit._header(corner, folder)
    netlist = Path(netlist or fit._netlist(folder))
    stage_netlist = Path(stage_netlist or ROOT / "build/netlist/ring_core.spice")
    if not stage_netlist.is_file():
        raise NoiseError(f"{stage_netlist} not found; run make netlists")

    # FREQUENCY CHECK
    # The fitted band curve can miss the transistors by a few per cent, so a short free run at the
    # fitted VTUNE moves VTUNE by the fitted Kvco onto 3.0 GHz before the kicks.
    check = check_settings(band, vtune, period)
    fit.run_deck("isf", folder / "check", corner, check, netlist)
    running = free_period(read_waveforms(folder / "check" / "isf.txt"))
    vtune += (f0 - 1 / running) / params.kvco_hz_per_v(band, vtune)
    period = 1 / f0
    notes.append(f"free run at VTUNE {float(check['vtune']):.3f} V: {1e-9 / running:.4f} GHz, "
                 f"moved to {vtune:.3f} V")

    # IMPULSE SENSITIVITY
    settings = {"band": band, "vtune": f"{vtune:.4f}", "period": f"{period:.6e}", "kicks": KICKS,
                "spacing": KICK_SPACING, "start": f"{KICK_START_S:.4e}"}
    fit.run_deck("isf", folder, corner, settings, netlist)
    data = read_waveforms(folder / "isf.txt")
    kick_times = KICK_START_S + np.arange(KICKS) * KICK_SPACING * float(settings["period"])
    isf, residual = isf_from_run(data, kick_times, period)
    notes.append(f"ISF at band {band}, VTUNE {vtune:.3f} V: {KICKS} kicks of {KICK_CHARGE_C * 1e15:.2f} fC, "
                 f"edge residual {residual * 1e15:.1f} fs, advance per fC rms {isf.rms * 1e-15 * 1e12:.3f} ps, "
                 f"mean {isf.mean * 1e-15 * 1e12:+.3f} ps")

    # WHITE NOISE AT HELD POINTS OF THE CYCLE
    phases, points = held_points(data, kick_times[0], isf.period_s)
    swing = max(point["s0_p"] for point in points) - min(point["s0_p"] for point in points)
    q_max = node_capacitance(netlist) * swing / 2
    gamma = isf.gamma(np.linspace(0, 1, 64, endpoint=False), q_max)
    notes.append(f"Gamma rms {np.sqrt(np.mean(gamma**2)):.3f} and mean {np.mean(gamma):+.4f} for q_max = "
                 f"{q_max * 1e15:.1f} fC, the node's wiring capacitance times half its swing")
    groups = {}
    for index, point in enumerate(points):
        hold = {"fnoise": f"{1 / isf.period_s:.6e}", "gate_a": point["itune_a"], "gate_l": point["itune_l"],
                "gate_b": point["ib_ring"]}
        for stage, side in (("3", "p"), ("3", "n"), ("0", "p"), ("0", "n"), ("1", "p"), ("1", "n")):
            hold[f"hold_{stage}{side}"] = point[f"s{stage}_{side}"]
        hold = {key: value if isinstance(value, str) else f"{value:.6f}" for key, value in hold.items()}
        log = fit.run_deck("ring_noise", folder / f"held_{index:02d}", corner, hold, stage_netlist)
        for device, density in held_noise(log).items():
            group = groups.setdefault(held_group(device), np.zeros(len(points)))
            group[index] += density**2
    f = offsets()
    free = {name: ring_white(f, isf, phases, np.sqrt(power), f0) for name, power in groups.items()}

    # TUNING NOISE
    ring_fit = fit.settled_ring(fit_folder)
    tune = fit.vco_tune(fit_folder / "vco_tune.log")
    amp = float(np.interp(vtune, tune.vtune, tune.amp_a[band]))
    latch = float(np.interp(vtune, tune.vtune, tune.latch_a[band]))
    step = 1e-7
    dfda = float((ring_fit(amp + step, latch) - ring_fit(amp - step, latch)) / (2 * step))
    dfdl = float((ring_fit(amp, latch + step) - ring_fit(amp, latch - step)) / (2 * step))
    fit.run_deck("tune_noise", folder, corner, {"band": band, "vtune": f"{vtune:.4f}", "dfda": f"{dfda:.6e}",
                                                "dfdl": f"{dfdl:.6e}"}, netlist)
    vectors = read_raw(folder / "tune_noise.raw")
    diodes = mirror_diodes(netlist)
    tuning = {}
    for device in device_totals([name[len("onoise_"):] for name in vectors if name.startswith("onoise_")]):
        if device == "spectrum":
            continue
        group = tune_group(device, diodes)
        tuning[group] = tuning.get(group, 0) + vectors["onoise_" + device] ** 2
    if "ring tail mirrors" not in tuning:
        raise NoiseError("the tuning-noise deck gave no noise of ring_core's tail mirrors")
    # Each stage tail mirrors its diode five times with its own devices, and one stage of four moves
    # the frequency a twentieth as much, so the four tails add a twentieth of the diodes' noise power.
    tuning["ring stage tails"] = tuning["ring tail mirrors"] / 20
    grid = vectors["frequency"]
    for name, power in tuning.items():
        spectrum = np.exp(np.interp(np.log(f), np.log(grid), np.log(power)))
        free[f"{name} (tuning)"] = frequency_noise(f, np.sqrt(spectrum))

    # LOOP SOURCES
    from .loop import core_loop
    system = core_loop(params, CHANNEL, pw, band)
    through, around = shaping(system, f)
    half_hz = f0 / 2
    slope = params.sampler_slope_v_per_rad(half_hz)
    hold = hold_capacitance(netlist, cmim_density(header))
    sampler_variance = 2 * BOLTZMANN * temperature / hold / slope**2
    fit.run_deck("gm_noise", folder, corner, {"vtune": f"{vtune:.4f}"}, netlist)
    gm_f, gm_density = np.loadtxt(folder / "gm_noise.txt", unpack=True)
    duty = params.pulse_width(pw) / T_REF
    white = float(gm_density[np.argmin(np.abs(gm_f - 1e8))]) ** 2
    slow = np.clip(np.interp(np.log(f), np.log(gm_f), gm_density**2) - white, 0, None)
    gm_current = duty * white + duty**2 * slow
    beta = params.beta_cp(CHANNEL, pw)
    kvco = 2 * np.pi * params.kvco_hz_per_v(band, vtune)

    sources = {name: spectrum * around for name, spectrum in free.items()}
    sources["sampler kT/C"] = 4 * sampled_white(sampler_variance, F_REF) * through
    sources["gm_cp"] = 4 * gm_current / beta**2 * through
    sources["R1"] = r1_noise(f, params.r1_ohm, params.c1_f, params.c2_f, kvco, temperature) * around
    sources["reference"] = reference_noise(f, f0) * through
    notes.append(f"loop k = {CHANNEL}, band {band}, PW {pw}; hold {hold * 1e15:.1f} fF, sampler "
                 f"{slope * 1e3:.1f} mV/rad, pulse duty {duty:.3f}, beta_cp {beta * 1e6:.1f} uA/rad, "
                 f"Kvco {kvco / 2 / np.pi / 1e6:.0f} MHz/V")
    return Estimate(f, sources, f0, isf, notes)


def read_waveforms(path):
    names = ("time", "itune_a", "itune_l", "ib_ring") + NODES
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names) or table.shape[0] < 100:
        raise NoiseError(f"{path}: not the ISF deck's waveforms")
    return {name: table[:, i] for i, name in enumerate(names)}


def report(result, folder, say=print):
    """Write the phase noise table and ISF into folder and return the lines for stderr."""
    folder = Path(folder)
    (folder / "phase_noise.csv").write_text(result.table())
    isf = result.isf
    (folder / "isf.json").write_text(json.dumps({
        "period_s": isf.period_s, "phases": isf.phases.tolist(), "advance_s_per_c": isf.advance.tolist(),
        "coefficients": isf.coefficients.tolist()}))
    total = result.jitter_ps() ** 2
    lines = [f"estimate from .noise and the extracted ring's ISF, {BAND_HZ[0] / 1e3:g} kHz to "
             f"{BAND_HZ[1] / 1e6:g} MHz at {result.f0 / 1e9:.1f} GHz; share of the jitter power by source:"]
    for name in sorted(result.sources, key=lambda n: -result.jitter_ps(n)):
        part = result.jitter_ps(name)
        lines.append(f"  {name}: {part:.3f} ps ({100 * part**2 / total:.1f} %)")
    return result.notes + lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.noise",
                                     description="jitter estimate from a model run folder at the slow corner")
    parser.add_argument("run", help="folder of a model bench run, with parameters.json and fit/")
    parser.add_argument("--out", help="folder for the noise decks (default RUN/noise)")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--netlist", help="cell netlist with the extracted ring_core (default RUN/fit/cells.spice)")
    options = parser.parse_args(arguments)
    run = Path(options.run).resolve()
    params = Parameters.from_json((run / "parameters.json").read_text())
    netlist = options.netlist or run / "cells.spice"
    if (run / "header.spice").is_file():
        os.environ.setdefault("SIGNOFF_HEADER", str(run / "header.spice"))
    from .registers import pw_table
    started = time.time()
    cpu = os.times()
    try:
        result = estimate(params, options.out or run / "noise", pw_table(), run / "fit", options.corner, netlist)
    except (NoiseError, fit.FitError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for line in report(result, options.out or run / "noise"):
        print(line, file=sys.stderr)
    used = os.times()
    print(f"jitter_ps = {result.jitter_ps():.5g}")
    print(f"jitter estimate: {used.children_user + used.children_system - cpu.children_user - cpu.children_system:.0f} s "
          f"of ngspice CPU, {time.time() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

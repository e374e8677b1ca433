import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .figures import read_figures

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "fit"
CELLS = ["bias", "vco_tune", "ring_core", "div2", "prescaler", "swallow_counter", "ref_buffer", "pfd",
         "window_comp", "fll_cp", "vtune_monitor", "pulser", "sspd", "gm_cp", "loop_filter", "level_up"]

CORNER_LIBS = {
    "tt": ("mos_tt", "hbt_typ", "res_typ", "cap_typ"),
    "slow": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs"),
    "fast": ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs"),
}
CORNER_SUPPLY = {"tt": (2.5, 1.2, 27), "slow": (2.375, 1.14, 125), "fast": (2.625, 1.26, -40)}


class FitError(Exception):
    pass


# RUNNING A FIT DECK

def _header(corner, folder):
    """The header file that signoff gives a command bench, or one made alike for a local run."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return path
    mos, hbt, res, cap = CORNER_LIBS[corner]
    vdd, vddd, temp = CORNER_SUPPLY[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerMOSlv.lib {mos}", f".lib {models}/cornerMOShv.lib {mos}",
             f".lib {models}/cornerHBT.lib {hbt}", f".lib {models}/cornerRES.lib {res}",
             f".lib {models}/cornerCAP.lib {cap}", ".option method=trap klu", f".temp {temp}",
             f".param vdd={vdd}", f".param vddd={vddd}"]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return str(header)


def _netlist(folder):
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return path
    missing = [cell for cell in CELLS if not (ROOT / f"build/netlist/{cell}.spice").is_file()]
    if missing:
        raise FitError(f"no netlist for {', '.join(missing)}; run make netlists")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / f"build/netlist/{cell}.spice").read_text() for cell in CELLS))
    return str(netlist)


def _spiceinit(folder):
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    osdi = sorted((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {path}\n" for path in osdi))
    return str(folder)


def run_deck(name, folder, corner="tt", settings=None, netlist=None):
    """Run benches/fit/NAME.spice in folder with its .param settings replaced, and return its log.

    netlist, when given, stands in for the bench's cell netlist as $SIGNOFF_NETLIST.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = (DECKS / f"{name}.spice").read_text()
    for key, value in (settings or {}).items():
        text, count = re.subn(rf"(^\.param\b.*?\b{key}=)\S+", rf"\g<1>{value}", text, count=1, flags=re.M)
        if not count:
            raise FitError(f"{name}.spice has no .param {key}")
    deck = folder / f"{name}.spice"
    deck.write_text(text)

    cells = str(Path(netlist).resolve()) if netlist else _netlist(folder)
    env = dict(os.environ, SIGNOFF_HEADER=_header(corner, folder), SIGNOFF_NETLIST=cells,
               SPICE_USERINIT_DIR=_spiceinit(folder))
    env.setdefault("PDK_ROOT", "/opt/pdk")
    log = folder / f"{name}.log"
    start, before = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    # ngspice's warnings go to stderr, which would break lines of the figures if both shared a file.
    errors_log = folder / f"{name}.err"
    with open(log, "w") as output, open(errors_log, "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=errors, env=env)
    text = log.read_text(errors="replace") + errors_log.read_text(errors="replace")
    # A measure that finds no crossing is retried inside the deck, and its figures are checked here.
    errors = [line for line in text.splitlines() if re.match(r"Error\b", line) and "measure" not in line]
    if result.returncode or errors or re.search(r"simulation\(s\) aborted|timestep too small", text, re.I):
        raise FitError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"fit deck {name}: {time.time() - start:.0f} s, {cpu:.0f} s CPU", flush=True, file=sys.stderr)
    return log


# RING AND TUNING

@dataclass(frozen=True)
class RingFit:
    """f = sum of c[i, j] a^i l^j, with a and l the amplifier and latch tail currents in mA."""
    coefficients: np.ndarray
    amp_a: np.ndarray        # points of the fit
    latch_a: np.ndarray
    f_hz: np.ndarray         # as simulated
    residual: float          # largest relative error of the fit at its points
    scale: float = 1.0       # settled run over the short runs' fit at its point

    def __call__(self, amp_a, latch_a):
        return 1e9 * np.polynomial.polynomial.polyval2d(np.asarray(amp_a) * 1e3, np.asarray(latch_a) * 1e3,
                                                        self.coefficients)

    def at_share(self, share, total_a):
        """Frequency against the latch share at one tail total."""
        share = np.asarray(share, dtype=float)
        return self(total_a * (1 - share), total_a * share)


RING_DEGREE = 2          # in each current
RING_RESIDUAL = 0.015    # largest relative fit error accepted
RING_SLOTS = 16          # points the ring deck can take
RING_BANDS = (0, 5, 10, 15)
RING_VTUNE = (0.3, 1.3, 2.3)
SETTLED_HZ = 3.0e9       # the top channel, where the loop bench's transistor run locks
SETTLED_DRIFT = 1e-3     # largest change between the settled run's last two 4 ns windows
SETTLED_SCALE = 0.05     # largest correction of the short runs' fit
SETTLED_MOVE = 0.05      # V of VTUNE that the correction may move the point before it is run again


def ring_points(tune_fit):
    """Tail currents at which the ring deck is run: a few bands at a few VTUNE points, slowest first."""
    points = []
    for band in RING_BANDS:
        for vtune in RING_VTUNE:
            points.append((float(np.interp(vtune, tune_fit.vtune, tune_fit.amp_a[band])),
                           float(np.interp(vtune, tune_fit.vtune, tune_fit.latch_a[band]))))
    settings = {"count": len(points)}
    for index, (amp, latch) in enumerate(points):
        settings[f"amp_{index}"] = f"{amp:.6e}"
        settings[f"latch_{index}"] = f"{latch:.6e}"
    return settings


def ring(log, settled=None):
    """Ring frequency over its tail currents, fitted to the ring deck's points.

    settled, the log of the ring_settled deck, scales the fit onto that run at its point.
    """
    figures = read_figures(log, r"ring_(points|amp_\d+|latch_\d+|f_\d+)")
    (count,) = figures.require(["ring_points"])
    points = range(int(count))
    amp = np.array(figures.require([f"ring_amp_{i}" for i in points]))
    latch = np.array(figures.require([f"ring_latch_{i}" for i in points]))
    f = np.array(figures.require([f"ring_f_{i}" for i in points]))
    if count < (RING_DEGREE + 1) ** 2:
        raise FitError(f"{log}: {int(count)} ring points, at least {(RING_DEGREE + 1) ** 2} needed")
    dead = np.flatnonzero(f <= 0)
    if dead.size:
        raise FitError(f"{log}: the ring did not run with tails of {amp[dead[0]] * 1e6:.1f} and "
                       f"{latch[dead[0]] * 1e6:.1f} uA")

    design = np.polynomial.polynomial.polyvander2d(amp * 1e3, latch * 1e3, [RING_DEGREE, RING_DEGREE])
    solution, *_ = np.linalg.lstsq(design, f / 1e9, rcond=None)
    residual = float(np.max(np.abs(design @ solution * 1e9 / f - 1)))
    if residual > RING_RESIDUAL:
        raise FitError(f"{log}: the ring fit misses a point by {100 * residual:.2f} %")
    fitted = RingFit(solution.reshape(RING_DEGREE + 1, RING_DEGREE + 1), amp, latch, f, residual)
    if settled is None:
        return fitted

    names = ["ring_settled_amp", "ring_settled_latch", "ring_settled_f", "ring_settled_drift"]
    amp, latch, f, drift = read_figures(settled, "|".join(names)).require(names)
    if f <= 0:
        raise FitError(f"{settled}: the settled run did not time the ring")
    if abs(drift) > SETTLED_DRIFT:
        raise FitError(f"{settled}: the ring still drifts by {100 * drift:.3f} % between its last windows")
    scale = f / fitted(amp, latch)
    if abs(scale - 1) > SETTLED_SCALE:
        raise FitError(f"{settled}: the settled run is {100 * (scale - 1):+.2f} % off the short runs' fit")
    return RingFit(fitted.coefficients * scale, fitted.amp_a, fitted.latch_a, fitted.f_hz, residual, float(scale))


def settled_ring(folder):
    """The ring fit of a fit folder, scaled onto its settled run."""
    folder = Path(folder)
    return ring(folder / "ring.log", folder / "ring_settled.log")


def settled_point(ring_fit, tune_fit, f_hz=SETTLED_HZ):
    """ring_settled settings at the tail currents where the fit puts f_hz, in the band that reaches it nearest VMID."""
    curves = band_curves(ring_fit, tune_fit)
    best = None
    for band, row in enumerate(curves):
        if np.any(np.diff(row) < 0) or not row[0] <= f_hz <= row[-1]:
            continue
        vtune = float(np.interp(f_hz, row, tune_fit.vtune))
        if best is None or abs(vtune - tune_fit.vmid_v) < abs(best[1] - tune_fit.vmid_v):
            best = (band, vtune)
    if best is None:
        raise FitError(f"no band reaches {f_hz / 1e9:.2f} GHz in the short runs' fit")
    band, vtune = best
    amp = float(np.interp(vtune, tune_fit.vtune, tune_fit.amp_a[band]))
    latch = float(np.interp(vtune, tune_fit.vtune, tune_fit.latch_a[band]))
    return {"amp": f"{amp:.6e}", "latch": f"{latch:.6e}", "fest": f"{f_hz:.6g}", "band": band,
            "vtune": f"{vtune:.4f}"}


def point_moved(point, moved):
    """Whether a corrected fit puts the settled point in another band or more than SETTLED_MOVE away."""
    return moved["band"] != point["band"] or abs(float(moved["vtune"]) - float(point["vtune"])) > SETTLED_MOVE


@dataclass(frozen=True)
class TuneFit:
    vtune: np.ndarray        # V
    amp_a: np.ndarray        # amp_a[band, vtune], amplifier tail current into ring_core
    latch_a: np.ndarray
    vmid_v: float


def vco_tune(log, bands=16):
    """vco_tune's two tail currents over every band and VTUNE, from the vco_tune deck's output."""
    figures = read_figures(log, r"vmid_v|tune_[al]_\d+")
    (vmid,) = figures.require(["vmid_v"])
    index = sorted({int(name.split("_")[2]) for name in figures if name.startswith("tune_a_")})
    millivolts = sorted({i % 10000 for i in index})
    if len(millivolts) < 2:
        raise FitError(f"{log}: no VTUNE sweep")
    names = [[f"tune_{{}}_{band * 10000 + mv}" for mv in millivolts] for band in range(bands)]
    amp = np.array([figures.require([name.format("a") for name in row]) for row in names])
    latch = np.array([figures.require([name.format("l") for name in row]) for row in names])

    # ngspice gives the current through each sense source from ITUNE into ring_core
    if np.any(amp <= 0) or np.any(latch < 0):
        raise FitError(f"{log}: a tail current flows the wrong way")
    return TuneFit(np.array(millivolts) / 1000, amp, latch, vmid)


def band_curves(ring_fit, tune_fit):
    """Every band's frequency over VTUNE, from vco_tune's tail currents and the ring fit."""
    return ring_fit(tune_fit.amp_a, tune_fit.latch_a)


# DIVIDE-BY-2 AND SAMPLER

@dataclass(frozen=True)
class Div2Fit:
    half_hz: float
    swing_v: float           # single-ended
    slope_v_per_s: float     # differential, at the rising zero crossing
    edge_s: float            # time constant of an edge with that slope, swing / slope


def div2(log):
    """The divide-by-2 output's swing and edge, from the sampler deck's output."""
    figures = read_figures(log, r"div2_(swing_v|slope_v_per_s)|sampler_fhalf_hz")
    swing, slope, half_hz = figures.require(["div2_swing_v", "div2_slope_v_per_s", "sampler_fhalf_hz"])
    if not 0.05 < swing < 1.0:
        raise FitError(f"{log}: the divide-by-2 swing of {swing:.3f} V means it did not divide")
    if slope <= 0:
        raise FitError(f"{log}: the divide-by-2 edge does not rise at its rising crossing")
    return Div2Fit(half_hz, swing, slope, swing / slope)


def falling_zero(values):
    """Index i and fraction x where a periodic sequence falls through zero between i and i + 1."""
    count = len(values)
    found = [i for i in range(count) if values[i] >= 0 > values[(i + 1) % count]]
    if len(found) != 1:
        raise FitError(f"the curve falls through zero {len(found)} times in a cycle, not once")
    i = found[0]
    return i, values[i] / (values[i] - values[(i + 1) % count])


def _slope_at(values, i, x):
    """Derivative per sample step of the cubic through samples i - 1 to i + 2, at i + x."""
    count = len(values)
    before, here, after, far = (values[(i + k) % count] for k in (-1, 0, 1, 2))
    return (-before * (3 * x * x - 6 * x + 2) / 6 + here * (3 * x * x - 4 * x - 1) / 2
            - after * (3 * x * x - 2 * x - 2) / 2 + far * (3 * x * x - 1) / 6)


def _at(values, i, x):
    count = len(values)
    return values[i] + x * (values[(i + 1) % count] - values[i])


@dataclass(frozen=True)
class SamplerFit:
    half_hz: float
    slope_v_per_s: float     # held difference per second of sampling-edge shift at the lock zero
    peak_v: float            # half the peak-to-peak held difference
    linear_rad: float        # phase either side of the lock zero within 10 % of the tangent


def sampler_curve(log):
    """The divide-by-2 frequency and one cycle of held differences of the sampler deck's S-curve."""
    figures = read_figures(log, r"sampler_(points|fhalf_hz|hold_\d+)")
    count, half_hz = figures.require(["sampler_points", "sampler_fhalf_hz"])
    held = np.array(figures.require([f"sampler_hold_{i}" for i in range(int(count))]))
    if count < 8:
        raise FitError(f"{log}: {int(count)} points of the S-curve, at least 8 needed")
    return half_hz, held


def sampler(log):
    """The S-curve behind the real div2, from the sampler deck's output."""
    half_hz, held = sampler_curve(log)
    step = 2 * np.pi / held.size
    i, x = falling_zero(held)
    slope = -_slope_at(held, i, x) / step
    if slope <= 0:
        raise FitError(f"{log}: the S-curve does not fall at its lock zero")

    linear = min(_linear_side(held, i, x, slope, step, side) for side in (1, -1))
    return SamplerFit(half_hz, slope * 2 * np.pi * half_hz, float(held.max() - held.min()) / 2, linear)


LINEAR_TOLERANCE = 0.1


def _linear_side(held, i, x, slope, step, side):
    """Phase from the zero, on one side, at which the curve leaves its tangent by LINEAR_TOLERANCE.

    Samples within half a step of the zero are skipped: there the tangent is so small that the
    error of the interpolated zero, not the bend of the curve, sets their ratio. Between samples
    the ratio of curve to tangent is taken as straight.
    """
    count = len(held)
    last_phase, last_ratio = 0.0, 1.0
    for n in range(1, count // 2 + 1):
        index = i + n if side > 0 else i + 1 - n
        phase = ((index - i - x) * step + np.pi) % (2 * np.pi) - np.pi
        if abs(phase) < step / 2:
            continue
        ratio = held[index % count] / (-slope * phase)
        if abs(ratio - 1) > LINEAR_TOLERANCE:
            limit = 1 + LINEAR_TOLERANCE * np.sign(ratio - 1)
            return float(last_phase + (abs(phase) - last_phase) * (limit - last_ratio) / (ratio - last_ratio))
        last_phase, last_ratio = abs(phase), ratio
    return float(last_phase)


# GM/CP AND PULSER

@dataclass(frozen=True)
class GmFit:
    half_hz: float
    width_s: float           # pulse width of the run
    charge_per_rad: float    # C per rad of divide-by-2 phase at the falling zero of the charge
    held_per_rad: float      # V per rad of the sampled held difference there
    gain_c_per_v: float      # their ratio
    limit_v: float           # held difference where the charge bends over (tanh)
    offset_c: float          # charge where the held difference is zero
    pulse_delay_s: float


def gm(log, half_hz=1.5e9):
    """Charge per cycle against the sampling phase, from the gm deck's output."""
    figures = read_figures(log, r"gm_(cycles|pulse_delay_s|charge_\d+|width_\d+|hold_\d+)")
    count, delay = figures.require(["gm_cycles", "gm_pulse_delay_s"])
    samples = range(int(count))
    charge = np.array(figures.require([f"gm_charge_{i}" for i in samples]))
    width = np.array(figures.require([f"gm_width_{i}" for i in samples]))
    held = np.array(figures.require([f"gm_hold_{i}" for i in samples]))
    if count < 8:
        raise FitError(f"{log}: {int(count)} cycles, at least 8 needed")
    if np.ptp(width) > 0.05 * width.mean() or width.mean() <= 0:
        raise FitError(f"{log}: the pulse width moves from cycle to cycle or is missing")

    step = 2 * np.pi / count
    i, x = falling_zero(charge)
    charge_slope = -_slope_at(charge, i, x) / step
    held_slope = -_slope_at(held, i, x) / step
    if charge_slope <= 0 or held_slope <= 0:
        raise FitError(f"{log}: charge or held difference does not fall at the lock zero")
    gain = charge_slope / held_slope

    j, y = falling_zero(held)
    offset = _at(charge, j, y)

    # The largest charge sets where the tanh bends, and a straight curve gives a large limit.
    peak = np.argmax(np.abs(held))
    ratio = (charge[peak] - offset) / (gain * held[peak])
    limit = 10.0
    if ratio < 0.999:
        low, high = 1e-3, 10.0
        for _ in range(60):
            limit = (low + high) / 2
            if limit * np.tanh(held[peak] / limit) / held[peak] < ratio:
                low = limit
            else:
                high = limit
    return GmFit(half_hz, float(width.mean()), charge_slope, held_slope, gain, float(limit), float(offset),
                 delay)


@dataclass(frozen=True)
class PulserFit:
    widths_s: tuple          # PW = 0 to 15
    delay_s: float           # REF_A to PULSE
    sample_lag_s: float      # REF_D to REF_A


def pulser(log, codes=16):
    """Pulse width for every PW code, straight between the codes run, from the pulser deck's output."""
    figures = read_figures(log, r"pulser_(codes|delay_s|sample_lag_s|code_\d+|width_\d+)")
    count, delay, lag = figures.require(["pulser_codes", "pulser_delay_s", "pulser_sample_lag_s"])
    run = np.array(figures.require([f"pulser_code_{i}" for i in range(int(count))]))
    width = np.array(figures.require([f"pulser_width_{i}" for i in range(int(count))]))
    if count < 2 or run[0] != 0 or run[-1] != codes - 1:
        raise FitError(f"{log}: the codes run must span 0 to {codes - 1}")
    if np.any(np.diff(width) <= 0):
        raise FitError(f"{log}: the pulse does not widen with PW")
    if delay <= 0 or lag <= 0:
        raise FitError(f"{log}: a delay is not positive")
    return PulserFit(tuple(float(w) for w in np.interp(np.arange(codes), run, width)), delay, lag)


# FREQUENCY LOOP

@dataclass(frozen=True)
class FrequencyFit:
    up_a: float
    down_a: float
    extra_c: float           # pulse charge beyond current times the width past the dead zone
    dead_zone_s: float
    window_lead_s: tuple     # (base, step) against WIN
    window_lag_s: tuple


PUMPED_C = 20e-15            # a pair that moves more charge than this has pumped
PUMP_CLEAR_S = 0.25e-9


def _bracket(below, above, what):
    if not below.size or not above.size or below.max() >= above.min():
        raise FitError(f"the run does not bracket the {what}")
    return (below.max() + above.min()) / 2


def frequency(log):
    """Pump current, dead zone at the pump and the WIN windows, from the frequency deck's output."""
    figures = read_figures(log, r"freq_(pairs|error_\d+|win_\d+|charge_\d+|wide_\d+|lead_\d+)")
    (count,) = figures.require(["freq_pairs"])
    pairs = range(int(count))
    error = np.array(figures.require([f"freq_error_{i}" for i in pairs]))
    code = np.array(figures.require([f"freq_win_{i}" for i in pairs]))
    charge = np.array(figures.require([f"freq_charge_{i}" for i in pairs]))
    wide = np.array(figures.require([f"freq_wide_{i}" for i in pairs]))
    lead = np.array(figures.require([f"freq_lead_{i}" for i in pairs]))
    if np.any(lead != (error > 0)):
        raise FitError(f"{log}: LEAD is wrong at an error of {error[lead != (error > 0)][0] * 1e9:.2f} ns")
    if np.any(np.sign(charge[np.abs(charge) > PUMPED_C]) != np.sign(error[np.abs(charge) > PUMPED_C])):
        raise FitError(f"{log}: the pump moves charge the wrong way")

    # pump line and dead zone, each side
    sides = []
    for sign in (1, -1):
        size, moved = sign * error, sign * charge
        side = size > 0
        pumped = side & (moved > PUMPED_C)
        dead_zone = _bracket(size[side & ~pumped], size[pumped], "dead zone")

        # Pulses just past the dead zone come through level_up cut short, so the line is
        # drawn through the pairs that clear it by a quarter of a nanosecond.
        clear = pumped & (size > dead_zone + PUMP_CLEAR_S)
        if np.count_nonzero(clear) < 3:
            raise FitError(f"{log}: fewer than three pairs clear of the dead zone on one side")
        current, intercept = np.polyfit(size[clear], moved[clear], 1)
        sides.append((current, dead_zone, intercept + current * dead_zone))
    (up, zone_up, extra_up), (down, zone_down, extra_down) = sides

    # windows at each WIN code, each side
    codes = np.unique(code)
    if codes.size != 2:
        raise FitError(f"{log}: the run needs exactly two WIN codes")
    laws = []
    for sign in (1, -1):
        edges = []
        for value in codes:
            side = (code == value) & (sign * error > 0)
            size = sign * error[side]
            edges.append(_bracket(size[wide[side] == 0], size[wide[side] == 1], f"WIN = {value:g} window"))
        step = (edges[1] - edges[0]) / (codes[1] - codes[0])
        laws.append((float(edges[0] - step * codes[0]), float(step)))
    return FrequencyFit(float(up), float(down), float((extra_up + extra_down) / 2),
                        float((zone_up + zone_down) / 2), laws[0], laws[1])


# VTUNE

@dataclass(frozen=True)
class VtuneFit:
    vmid_v: float
    hold_time_s: float
    vt_high_v: float
    vt_low_v: float
    r1_ohm: float
    c1_f: float
    c2_f: float


def vtune(log):
    """VMID, the VT_HOLD preset, vtune_monitor's trip points and R1, C1, C2, from the vtune deck's output."""
    names = ["vtune_vmid_v", "vtune_end_v", "vtune_hold_time_s", "monitor_high_on_v", "monitor_low_on_v",
             "filter_r1_ohm", "filter_c1_f", "filter_c2_f"]
    figures = read_figures(log, "|".join(names))
    vmid, end, hold, high, low, r1, c1, c2 = figures.require(names)
    if abs(end - vmid) > 0.01:
        raise FitError(f"{log}: VT_HOLD leaves VTUNE at {end:.3f} V against VMID {vmid:.3f} V")
    if not low < vmid < high:
        raise FitError(f"{log}: the monitor thresholds {low:.3f} and {high:.3f} V do not straddle VMID")
    if min(hold, r1, c1, c2) <= 0:
        raise FitError(f"{log}: a time constant or filter element is not positive")
    return VtuneFit(vmid, hold, high, low, r1, c1, c2)


# A PARAMETER SET FROM EVERY FIT

SAMPLER_CHANNELS = (8, 15)
FREQUENCY_SCALE = {"tt": 1.0, "slow": 1.25, "fast": 0.8}   # the frequency deck's errors follow R.C
FB_LAG_S = 0.227e-9     # not fitted: the counter's CLK-to-FB delay at tt from the swallow_counter bench
PFD_RESET_S = 0.5e-9    # not fitted: about the reset pulse of the pfd bench at tt


def parameters(corner, folder, report=None, windows=(7, 11)):
    """Run every fit deck at a corner in folder, and return the Parameters they give.

    windows holds the WIN_L and WIN_U codes at which the frequency deck measures the windows.
    """
    from .params import Parameters

    folder = Path(folder)
    report = report or (lambda name, value: None)

    tune = vco_tune(run_deck("vco_tune", folder, corner))
    short = ring(run_deck("ring", folder, corner, ring_points(tune)))
    point = settled_point(short, tune)
    run_deck("ring_settled", folder, corner, point)
    ring_fit = settled_ring(folder)

    # The correction can move 3.0 GHz into another band or along the curve, where the short
    # runs' fit misses by another share, so the settled run is made once more at the new point.
    moved = settled_point(ring_fit, tune)
    if point_moved(point, moved):
        run_deck("ring_settled", folder, corner, moved)
        ring_fit = settled_ring(folder)
    curves = band_curves(ring_fit, tune)

    # Where vco_tune is fully steered the curve is flat, and the fit may wobble there by a
    # few hundred Hz, which is levelled. A fall of more than 1e-4 is a real fault.
    if np.any(np.diff(curves, axis=1) < -1e-4 * curves[:, 1:]):
        raise FitError("a fitted band curve falls as VTUNE rises")
    curves = np.maximum.accumulate(curves, axis=1)
    report("fit_ring_residual_pct", 100 * ring_fit.residual)
    report("fit_ring_settled_pct", 100 * (ring_fit.scale - 1))

    samplers, divider = [], None
    for channel in SAMPLER_CHANNELS:
        log = run_deck("sampler", folder / f"k{channel}", corner, {"channel": channel})
        samplers.append(sampler(log))
        divider = div2(log)
    report("fit_div2_swing_v", divider.swing_v)
    report("fit_div2_edge_ps", divider.edge_s * 1e12)

    gm_fit = gm(run_deck("gm", folder, corner, {"fhalf": divider.half_hz, "swing": f"{divider.swing_v:.6g}",
                                                "slope": f"{divider.slope_v_per_s:.6g}"}), divider.half_hz)
    pulse = pulser(run_deck("pulser", folder, corner))
    win_l, win_u = windows
    loop_fll = frequency(run_deck("frequency", folder, corner, {"scale": FREQUENCY_SCALE.get(corner, 1.0),
                                                                "win_l": win_l, "win_u": win_u}))
    filt = vtune(run_deck("vtune", folder, corner))

    # The tracked S-curve gives the slope's change from channel to channel, and the gm deck's
    # sampled curve gives its value, which the sampling aperture makes about a fifth lower.
    aperture = gm_fit.held_per_rad * 2 * np.pi * divider.half_hz / samplers[-1].slope_v_per_s
    report("fit_sampler_slope_v_per_rad", gm_fit.held_per_rad)
    report("fit_sampler_aperture", aperture)
    report("fit_beta_cp_ua_per_rad", gm_fit.charge_per_rad / 1e-8 * 1e6)
    report("fit_dead_zone_ns", loop_fll.dead_zone_s * 1e9)

    vdd = float(os.environ.get("SIGNOFF_VDD", CORNER_SUPPLY.get(corner, CORNER_SUPPLY["tt"])[0]))
    return Parameters(
        corner=corner,
        vtune_points=tuple(float(v) for v in tune.vtune),
        band_hz=tuple(tuple(float(f) for f in row) for row in curves),
        div2_swing_v=divider.swing_v,
        div2_edge_s=divider.edge_s,
        sampler_half_hz=tuple(float(s.half_hz) for s in samplers),
        sampler_slope_v_per_s=tuple(float(s.slope_v_per_s * aperture) for s in samplers),
        sampler_peak_v=tuple(float(s.peak_v) for s in samplers),
        pulse_width_s=pulse.widths_s,
        pulse_delay_s=pulse.delay_s,
        gm_charge_a_per_v=float(gm_fit.gain_c_per_v / gm_fit.width_s),
        gm_settle_s=0.0,
        gm_limit_v=gm_fit.limit_v,
        fll_up_a=loop_fll.up_a,
        fll_down_a=loop_fll.down_a,
        fll_extra_c=loop_fll.extra_c,
        dead_zone_s=loop_fll.dead_zone_s,
        pfd_reset_s=PFD_RESET_S,
        window_lead_s=loop_fll.window_lead_s,
        window_lag_s=loop_fll.window_lag_s,
        vmid_v=filt.vmid_v,
        vt_high_v=filt.vt_high_v,
        vt_low_v=filt.vt_low_v,
        hold_time_s=filt.hold_time_s,
        vdda_v=vdd,
        r1_ohm=filt.r1_ohm,
        c1_f=filt.c1_f,
        c2_f=filt.c2_f,
        sample_lag_s=pulse.sample_lag_s,
        fb_lag_s=FB_LAG_S,
    )


def source(params, name, note):
    """Python text of a parameter set, for typing into model/corners.py."""
    lines = [f"# {line}" if line else "#" for line in note.splitlines()]
    lines.append(f"{name} = Parameters(")
    for key, value in params.__dict__.items():
        if key.startswith("_"):
            continue
        if key == "band_hz":
            rows = []
            for row in value:
                numbers = [f"{f / 1e9:.4f}" for f in row]
                chunks = [", ".join(numbers[i:i + 14]) for i in range(0, len(numbers), 14)]
                rows.append("        (" + ",\n         ".join(chunks) + "),")
            lines.append("    band_hz=_ghz((\n" + "\n".join(rows) + "\n    )),")
        elif isinstance(value, tuple):
            numbers = [f"{v:.5g}" for v in value]
            chunks = [", ".join(numbers[i:i + 8]) for i in range(0, len(numbers), 8)]
            lines.append(f"    {key}=(" + (",\n" + " " * (len(key) + 6)).join(chunks) + ",),")
        elif isinstance(value, str):
            lines.append(f"    {key}={value!r},")
        else:
            lines.append(f"    {key}={value:.5g},")
    lines.append(")")
    return "\n".join(lines) + "\n"

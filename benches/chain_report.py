import re
import sys
from typing import NamedTuple

import numpy as np

from benches import runlog
from model.figures import read_figures

NAMES = r"(e|q|p|wide|lead)_\d\d"
PUMP_FC = 20.0            # a step with this much charge has pumped
QUIET_FC = 2.0            # and one with less than this has not
FIT_SPAN_NS = 1.0         # errors beyond the first pumping step used for the lines
PULSE_NS = 0.05           # narrower level_up output pulses are left out of the width line
LEAD_GUARD_NS = 0.15      # LEAD is not judged closer to zero error than this
MIN_CYCLES = 8


class Cycle(NamedTuple):
    error_ns: float       # FB edge minus REF edge at the pfd inputs
    charge_fc: float      # charge into VTUNE over the cycle
    pulse_ns: float       # UP width minus DN width at the level_up outputs
    wide: int             # 0 low, 2 high, 1 changed between the two reads
    lead: int


class Pump(NamedTuple):
    dead_zone_ns: float
    onset_ns: float       # first step that pumped
    current_ua: float     # charge per ns of error beyond the dead zone
    onset_fc: float       # charge of the charge line at the dead zone
    rms_fc: float
    dropouts: int         # steps beyond the first pumping one that did not pump


class Window(NamedTuple):
    edge_ns: float
    errors: int


def cycles(figures):
    """The cycles of a run, in order, from its e_NN, q_NN, wide_NN and lead_NN lines."""
    numbers = sorted({int(name.split("_")[1]) for name in figures if re.fullmatch(NAMES, name)})
    if len(numbers) < MIN_CYCLES:
        raise ValueError(f"{figures.path}: {len(numbers)} cycles, at least {MIN_CYCLES} needed")
    if numbers != list(range(len(numbers))):
        raise ValueError(f"{figures.path}: cycle numbers are not 00 to {len(numbers) - 1:02d}")
    result = []
    for number in numbers:
        error, charge, pulse, wide, lead = figures.require(
            [f"{kind}_{number:02d}" for kind in ("e", "q", "p", "wide", "lead")])
        for name, flag in (("wide", wide), ("lead", lead)):
            if flag not in (0, 1, 2):
                raise ValueError(f"{figures.path}: {name}_{number:02d} = {flag} is not 0, 1 or 2")
        result.append(Cycle(error, charge, pulse, int(wide), int(lead)))
    return result


def pump_fit(error_ns, charge_fc, pulse_ns):
    """Dead zone at the pump, with the charge per ns of error beyond it.

    The arrays hold one sign of error, charge and output pulse width as positive
    numbers. The dead zone is where the level_up output pulse width extrapolates to
    zero, held between the last quiet step and the first step that pumped, so a
    pump that loses short pulses widens it. The charge line is fitted to the steps
    that pumped within FIT_SPAN_NS of the first one.
    """
    x = np.asarray(error_ns, dtype=float)
    y = np.asarray(charge_fc, dtype=float)
    width = np.asarray(pulse_ns, dtype=float)
    if not x.size == y.size == width.size:
        raise ValueError("error, charge and pulse width differ in length")
    if np.any(x <= 0):
        raise ValueError("errors must be positive")
    order = np.argsort(x)
    x, y, width = x[order], y[order], width[order]
    pumping = y >= PUMP_FC
    if np.count_nonzero(pumping) < 3:
        raise ValueError("fewer than three steps deliver charge")
    first = x[np.argmax(pumping)]
    quiet = x[(x < first) & (y < QUIET_FC)]
    dropouts = int(np.count_nonzero(~pumping[x > first]))

    span = pumping & (x <= first + FIT_SPAN_NS)
    if np.count_nonzero(span) < 2:
        raise ValueError("fewer than two pumping steps to fit")
    slope, offset = np.polyfit(x[span], y[span], 1)
    if slope <= 0:
        raise ValueError("charge does not grow with the error")

    pulses = (width >= PULSE_NS) & (x <= first + FIT_SPAN_NS)
    if np.count_nonzero(pulses) < 2:
        raise ValueError("fewer than two output pulses to fit")
    gain, start = np.polyfit(x[pulses], width[pulses], 1)
    if gain <= 0:
        raise ValueError("output pulses do not grow with the error")
    dead = float(np.clip(-start / gain, quiet.max() if quiet.size else 0.0, first))

    residual = y[span] - (slope * x[span] + offset)
    return Pump(dead, float(first), float(slope), float(slope * dead + offset),
                float(np.sqrt(np.mean(residual ** 2))), dropouts)


def window_edge(error_ns, wide):
    """Midpoint between the last narrow and the first wide step, with the steps that disagree.

    error_ns holds one sign of error as positive numbers. A step whose flag changed
    between the two reads counts as an error.
    """
    order = np.argsort(error_ns)
    x = np.asarray(error_ns, dtype=float)[order]
    flag = np.asarray(wide)[order]
    if not np.any(flag == 2):
        raise ValueError(f"WIDE never set up to {x.max():.3f} ns")
    if not np.any(flag == 0):
        raise ValueError(f"WIDE set already at {x.min():.3f} ns")

    # the edge that leaves the fewest steps on the wrong side
    best = None
    for index in range(1, x.size):
        wrong = int(np.count_nonzero(flag[:index] != 0) + np.count_nonzero(flag[index:] != 2))
        if best is None or wrong < best[1]:
            best = (index, wrong)
    index, wrong = best
    return Window(float((x[index - 1] + x[index]) / 2), wrong)


def lead_errors(run):
    return sum(1 for cycle in run if abs(cycle.error_ns) > LEAD_GUARD_NS
               and cycle.lead != (2 if cycle.error_ns > 0 else 0))


def stalls(run):
    """Cycles with WIDE set in which the pump delivered no charge."""
    return sum(1 for cycle in run if cycle.wide != 0 and abs(cycle.charge_fc) < PUMP_FC)


def report(run):
    figures = {}
    pumps, windows = {}, {}
    for side, sign in (("up", 1), ("dn", -1)):
        chosen = [cycle for cycle in run if sign * cycle.error_ns > 0]
        if len(chosen) < MIN_CYCLES // 2:
            raise ValueError(f"{len(chosen)} cycles with {side} errors")
        error = [sign * cycle.error_ns for cycle in chosen]
        try:
            pumps[side] = pump_fit(error, [sign * cycle.charge_fc for cycle in chosen],
                                   [sign * cycle.pulse_ns for cycle in chosen])
            windows[side] = window_edge(error, [cycle.wide for cycle in chosen])
        except ValueError as problem:
            raise ValueError(f"{side}: {problem}") from None
        figures[f"dz_{side}_ns"] = pumps[side].dead_zone_ns
        figures[f"onset_{side}_ns"] = pumps[side].onset_ns
        figures[f"i_{side}_ua"] = pumps[side].current_ua
        figures[f"q0_{side}_fc"] = pumps[side].onset_fc
        figures[f"win_{side}_ns"] = windows[side].edge_ns

    figures["dead_zone_low_ns"] = min(pump.dead_zone_ns for pump in pumps.values())
    # the first step that pumped, because the pump may still be quiet between it and the dead zone
    figures["dead_zone_ratio"] = (max(pump.onset_ns for pump in pumps.values())
                                  / min(window.edge_ns for window in windows.values()))
    figures["fit_rms_fc"] = max(pump.rms_fc for pump in pumps.values())
    figures["flag_errors"] = (sum(window.errors for window in windows.values()) + lead_errors(run)
                              + sum(pump.dropouts for pump in pumps.values()) + stalls(run))
    return figures


def main(arguments):
    runlog.report("chain_report", arguments, lambda path: report(cycles(read_figures(path, NAMES))))


if __name__ == "__main__":
    main(sys.argv[1:])

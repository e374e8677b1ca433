from dataclasses import dataclass

import control
import numpy as np
from scipy.linalg import expm

TREF = 10e-9      # s, 100 MHz reference
PULSE_DELAY = 0.8e-9   # s, from the sampling edge to the middle of PULSE


@dataclass(frozen=True)
class Filter:
    r1: float   # ohm
    c1: float   # F
    c2: float   # F

    @property
    def fz(self):
        return 1 / (2 * np.pi * self.r1 * self.c1)

    @property
    def fp(self):
        return (self.c1 + self.c2) / (2 * np.pi * self.r1 * self.c1 * self.c2)

    def transfer(self):
        """F(s), the impedance of R1-C1 in parallel with C2."""
        r1, c1, c2 = self.r1, self.c1, self.c2
        return control.tf([r1 * c1, 1], [r1 * c1 * c2, c1 + c2, 0])


# FILTER SIZING

def size_filter(wc, zeta, beta_kvco, c2_ratio=1 / 16):
    """R1 and C1 for a crossover wc (rad/s) and damping zeta, with C2 = c2_ratio * C1."""
    for name, value in (("wc", wc), ("zeta", zeta), ("beta_kvco", beta_kvco), ("c2_ratio", c2_ratio)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive, got {value}")
    r1 = 2 * wc / beta_kvco
    c1 = 2 * zeta**2 * beta_kvco / wc**2
    return Filter(r1, c1, c2_ratio * c1)


def beta_kvco_for(wc, zeta, c1):
    """Loop gain beta_cp * Kvco (A/(V s)) that a given C1 needs for wc and zeta."""
    return c1 * wc**2 / (2 * zeta**2)


# OPEN LOOP

def open_loop(beta_kvco, loop_filter, tref=None, delay=PULSE_DELAY):
    """Open-loop gain G(s) = (beta_cp Kvco / 2) F(s) / s, to the phase at the divide-by-2.

    With tref given, the loop is taken in its exact sampled-data form: the charge
    of each reference cycle is an impulse that lands delay after the sampling
    edge, and the divide-by-2 phase is read at the next edge.
    """
    continuous = control.tf([beta_kvco / 2], [1, 0]) * loop_filter.transfer()
    if tref is None:
        return continuous
    if not 0 <= delay < tref:
        raise ValueError(f"delay must lie within one reference period, got {delay}")

    # G(z) = T sum over n >= 1 of h(nT - delay) z^-n, with h the impulse response of G(s)
    state = control.ss(continuous)
    transition = expm(state.A * tref)
    kick = tref * expm(state.A * (tref - delay)) @ state.B
    return control.ss(transition, kick, state.C, 0, tref)


def _margins(loop):
    _, phase_margin, _, _, crossover, _ = control.stability_margins(loop)
    if not np.isfinite(crossover) or not np.isfinite(phase_margin):
        raise ValueError("the open loop has no unity-gain crossover")
    return crossover, phase_margin


def bandwidth_mhz(loop):
    """Unity-gain frequency of the open loop, in MHz."""
    return float(_margins(loop)[0] / (2 * np.pi) / 1e6)


def phase_margin_deg(loop):
    return float(_margins(loop)[1])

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


# LOOP OF A FITTED PARAMETER SET

def core_loop(params, channel, pw, band=None):
    """Sampled open loop of one channel, in the band the search settles on, from a parameter set."""
    from .params import T_REF, channel_hz

    band = params.band_for(channel) if band is None else band
    f = channel_hz(channel)
    kvco = 2 * np.pi * params.kvco_hz_per_v(band, params.lock_vtune(band, f))
    loop_filter = Filter(params.r1_ohm, params.c1_f, params.c2_f)
    delay = params.pulse_delay_s + params.pulse_width(pw) / 2
    return open_loop(params.beta_cp(channel, pw) * kvco, loop_filter, tref=T_REF, delay=delay)


def loop_gain(params, channel, pw, band=None):
    """beta_cp Kvco in A/(V s), with Kvco in rad/s per volt of the ring."""
    from .params import channel_hz

    band = params.band_for(channel) if band is None else band
    f = channel_hz(channel)
    return params.beta_cp(channel, pw) * 2 * np.pi * params.kvco_hz_per_v(band, params.lock_vtune(band, f))


def dynamics(params, channel, table):
    """Bandwidth (MHz) and phase margin (deg) of a channel, with PW from the band's table entry."""
    band = params.band_for(channel)
    loop = core_loop(params, channel, table[band], band)
    return bandwidth_mhz(loop), phase_margin_deg(loop)


# PW TABLE
# Each band gets the code that brings its typical loop gain nearest a common target. The
# target is chosen near the gain the filter was sized for, so that the largest and
# smallest gain over every corner and channel sit as evenly as they can about it.

def _band_gain(params, band, pw):
    from .params import F_REF

    f = params.ring_hz(band, params.vmid_v)
    half_hz = f / 2
    active = max(params.pulse_width(pw) - params.gm_settle_s, 0.0)
    beta = params.gm_charge_a_per_v * active * params.sampler_slope_v_per_rad(half_hz) / (1 / F_REF)
    return beta * 2 * np.pi * params.kvco_hz_per_v(band, params.vmid_v)


def table_for(typical, target):
    """PW code of every band that puts its typical loop gain nearest target."""
    from .params import BANDS, PW_CODES

    table = []
    for band in range(BANDS):
        gains = np.array([_band_gain(typical, band, pw) for pw in range(PW_CODES)])
        table.append(int(np.argmin(np.abs(np.log(gains / target)))))
    return table


def gain_spread(sets, table, nominal):
    """Smallest and largest loop gain over every parameter set and channel, as ratios to nominal."""
    from .params import CHANNELS

    ratios = [loop_gain(params, channel, table[params.band_for(channel)]) / nominal
              for params in sets for channel in CHANNELS]
    return min(ratios), max(ratios)


def centred_table(typical, sets, nominal, reach=1.3, steps=105):
    """The PW table whose gains over sets stray least from nominal, in ratio either way.

    Targets are tried within reach of nominal. Returns the table and the smallest
    and largest gain as ratios to nominal.
    """
    best = None
    for target in nominal * np.geomspace(1 / reach, reach, steps):
        table = table_for(typical, target)
        low, high = gain_spread(sets, table, nominal)
        worst = max(high, 1 / low)
        if best is None or worst < best[0] - 1e-9:
            best = (worst, table, low, high)
    _, table, low, high = best
    return table, low, high


def centred_filter(nominal, low, high, crossover_hz=5e6, zeta=0.9):
    """Filter sized by equation (7) for the geometric middle of a gain spread."""
    return size_filter(2 * np.pi * crossover_hz, zeta, nominal * np.sqrt(low * high))


# FLD CAPTURE RULE

def lock_in_relative(params, channel, pw):
    """Core loop's lock-in range, about 2 zeta wn, as a share of the divide-by-2 frequency."""
    gain = loop_gain(params, channel, pw)
    wn = np.sqrt(gain / (2 * params.c1_f))
    zeta = params.r1_ohm / 2 * np.sqrt(gain * params.c1_f / 2)
    return 2 * zeta * wn / (2 * np.pi) / (channel * 1e8)


def fld_m_for(params, channel, pw, window_s, tref=1e-8):
    """Least M for which the error left at handoff, 2 eps_L/((M - 1) Tref), lies inside the lock-in range."""
    return int(np.ceil(1 + 2 * window_s / (tref * lock_in_relative(params, channel, pw))))


# DESIGN FIGURES

CROSSOVER_HZ = 5e6
ZETA = 0.9


def design(typical, sets, crossover_hz=CROSSOVER_HZ, zeta=ZETA):
    """Nominal gain of the drawn C1, the PW table centred on it, the spread left and R1 from equation (7)."""
    wc = 2 * np.pi * crossover_hz
    nominal = beta_kvco_for(wc, zeta, typical.c1_f)
    table, low, high = centred_table(typical, sets, nominal)
    return nominal, table, low, high, size_filter(wc, zeta, nominal, typical.c2_f / typical.c1_f)


def main(arguments=None):
    """PW_TABLE, the loop-gain spread, the filter and FLD_M from parameter sets.

    With no arguments the sets typed into model/corners.py are used; otherwise the
    parameters.json of the model bench at tt, slow and fast, in that order.
    """
    import sys

    from .params import CHANNELS, Parameters

    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments:
        if len(arguments) != 3:
            raise SystemExit("usage: python3 -m model.loop [tt.json slow.json fast.json]")
        sets = [Parameters.from_json(open(path).read()) for path in arguments]
    else:
        from .corners import FAST, SLOW, TYPICAL
        sets = [TYPICAL, SLOW, FAST]
    typical, slow = sets[0], sets[1]

    nominal, table, low, high, sized = design(typical, sets)
    print(f"nominal loop gain = {nominal:.4g} A/(V s), from C1 = {typical.c1_f * 1e12:.4g} pF at "
          f"{CROSSOVER_HZ / 1e6:g} MHz and zeta = {ZETA}")
    print(f"R1 from equation (7) = {sized.r1:.4g} ohm, drawn {typical.r1_ohm:.4g} ohm")
    print("PW_TABLE, band 0 first = " + ", ".join(str(code) for code in table))
    print(f"loop gain spread = {low:.3f} to {high:.3f} of nominal, {high / low:.2f} to 1 (window 0.57 to 1.70)")
    for params in sets:
        rows = [dynamics(params, channel, table) for channel in CHANNELS]
        print(f"{params.corner}: bandwidth_mhz " + " ".join(f"{row[0]:.2f}" for row in rows)
              + "  phase_margin_deg " + " ".join(f"{row[1]:.1f}" for row in rows))

    from .registers import reset_code
    win_l = reset_code("WIN_L")
    band = slow.band_for(15)
    for lead in (True, False):
        window = slow.window_s(win_l, lead)
        print(f"FLD_M at k = 15, slow, WIN_L = {win_l} ({'REF first' if lead else 'FB first'}, {window * 1e9:.2f} ns) "
              f"= {fld_m_for(slow, 15, table[band], window)}")
    worst = max((fld_m_for(params, channel, table[params.band_for(channel)],
                           max(params.window_s(win_l, True), params.window_s(win_l, False))), params.corner, channel)
                for params in sets for channel in CHANNELS)
    print(f"largest FLD_M over every corner and channel = {worst[0]} ({worst[1]}, k = {worst[2]})")


if __name__ == "__main__":
    main()

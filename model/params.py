import json
from bisect import bisect_right
from dataclasses import asdict, dataclass, fields, replace

import numpy as np

F_REF = 100e6
T_REF = 1 / F_REF
BANDS = 16
PW_CODES = 16
CHANNELS = tuple(range(8, 16))

VTUNE_WINDOW = (0.9, 1.7)   # V, where a band must hold its channel


def channel_hz(channel):
    """Ring frequency of channel k, where the divide-by-2 runs at k times the reference."""
    return 2 * channel * F_REF


def divider_setting(channel):
    """P and S of the pulse-swallow divider, N = 2P + S = k."""
    return channel // 2, channel % 2


@dataclass(frozen=True)
class Parameters:
    corner: str

    # RING
    vtune_points: tuple          # V
    band_hz: tuple               # band_hz[band][i], ring frequency at vtune_points[i]

    # DIVIDE-BY-2
    div2_swing_v: float          # single-ended
    div2_edge_s: float           # time constant of the output edge

    # SAMPLER
    sampler_half_hz: tuple       # divide-by-2 frequencies of the S-curve fits
    sampler_slope_v_per_s: tuple # held difference per second of sampling-edge shift, at the lock zero
    sampler_peak_v: tuple        # half the peak-to-peak held difference

    # PULSER
    pulse_width_s: tuple         # tau_pul for PW = 0 to 15
    pulse_delay_s: float         # sampling edge to the start of PULSE

    # GM/CP
    gm_charge_a_per_v: float     # charge per held volt and per second of pulse
    gm_settle_s: float           # pulse time lost while the output settles after the held step
    gm_limit_v: float            # held difference where the charge bends over (tanh)

    # FREQUENCY LOOP, at the pump
    fll_up_a: float
    fll_down_a: float
    fll_extra_c: float           # charge of a pump pulse beyond current times width
    dead_zone_s: float           # |T_UP - T_DN| below which nothing is pumped
    pfd_reset_s: float

    # WINDOW COMPARATOR, window = base + step * WIN
    window_lead_s: tuple         # (base, step), REF first
    window_lag_s: tuple          # (base, step), FB first

    # VTUNE
    vmid_v: float
    vt_high_v: float
    vt_low_v: float
    hold_time_s: float           # time constant of the VT_HOLD preset to VMID
    vdda_v: float

    # FILTER
    r1_ohm: float
    c1_f: float
    c2_f: float

    # EDGE TIMING
    sample_lag_s: float          # REF_A sampling edge after the REF_D edge
    fb_lag_s: float              # FB edge after the counted divide-by-2 edge

    def __post_init__(self):
        curves = np.asarray(self.band_hz, dtype=float)
        points = np.asarray(self.vtune_points, dtype=float)
        if curves.shape != (BANDS, points.size) or points.size < 2:
            raise ValueError(f"band_hz must be {BANDS} rows of {points.size} frequencies")
        if np.any(np.diff(points) <= 0):
            raise ValueError("vtune_points must rise")
        if not np.all(np.isfinite(curves)) or np.any(curves <= 0):
            raise ValueError("every band frequency must be positive")
        if np.any(np.diff(curves, axis=1) < 0):
            raise ValueError("a band falls as VTUNE rises")
        if len(self.pulse_width_s) != PW_CODES:
            raise ValueError(f"pulse_width_s needs {PW_CODES} codes")
        sizes = {len(self.sampler_half_hz), len(self.sampler_slope_v_per_s), len(self.sampler_peak_v)}
        if len(sizes) != 1:
            raise ValueError("the sampler fits differ in length")
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, float) and not np.isfinite(value):
                raise ValueError(f"{item.name} is not finite")
        for name in ("r1_ohm", "c1_f", "c2_f", "hold_time_s", "fll_up_a", "fll_down_a", "gm_limit_v"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        object.__setattr__(self, "_curves", curves)
        object.__setattr__(self, "_points", points)
        object.__setattr__(self, "_point_list", points.tolist())
        object.__setattr__(self, "_curve_lists", curves.tolist())
        object.__setattr__(self, "_slope_lists", [np.gradient(row, points).tolist() for row in curves])

    # RING

    def ring_hz(self, band, vtune):
        return _interpolate(vtune, self._point_list, self._curve_lists[band])

    def kvco_hz_per_v(self, band, vtune):
        """Slope of the band curve at vtune, from the neighbouring fit points."""
        return _interpolate(vtune, self._point_list, self._slope_lists[band])

    def lock_vtune(self, band, f):
        """VTUNE where a band runs at f, clamped to the fitted range."""
        return float(np.interp(f, self._curves[band], self._points))

    def holds(self, band, f):
        low, high = VTUNE_WINDOW
        return self.ring_hz(band, low) <= f <= self.ring_hz(band, high)

    def band_for(self, channel):
        """Band the search should settle on: the one whose frequency at VMID lies nearest the channel."""
        target = channel_hz(channel)
        distance = [abs(np.log(self.ring_hz(band, self.vmid_v) / target)) for band in range(BANDS)]
        return int(np.argmin(distance))

    # SAMPLER

    def sampler_slope_v_per_rad(self, half_hz):
        slope = np.interp(half_hz, self.sampler_half_hz, self.sampler_slope_v_per_s)
        return float(slope / (2 * np.pi * half_hz))

    def held_v(self, phase, half_hz):
        """Held difference at a divide-by-2 phase (rad) from the lock zero, where it falls through 0."""
        peak = float(np.interp(half_hz, self.sampler_half_hz, self.sampler_peak_v))
        return -peak * np.tanh(self.sampler_slope_v_per_rad(half_hz) / peak * np.sin(phase))

    # GM/CP

    def pulse_width(self, pw):
        return self.pulse_width_s[pw]

    def charge_c(self, held_v, pw):
        active = max(self.pulse_width(pw) - self.gm_settle_s, 0.0)
        return self.gm_charge_a_per_v * active * self.gm_limit_v * np.tanh(held_v / self.gm_limit_v)

    def beta_cp(self, channel, pw):
        """Sampled phase-detector gain in A per rad of divide-by-2 phase, as a mean over Tref."""
        half_hz = channel * F_REF
        active = max(self.pulse_width(pw) - self.gm_settle_s, 0.0)
        return self.gm_charge_a_per_v * active * self.sampler_slope_v_per_rad(half_hz) / T_REF

    # WINDOW COMPARATOR

    def window_s(self, code, lead):
        base, step = self.window_lead_s if lead else self.window_lag_s
        return base + step * code

    # STORAGE

    def to_json(self):
        return json.dumps(asdict(self))

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        for item in fields(cls):
            if isinstance(data.get(item.name), list):
                data[item.name] = _tuples(data[item.name])
        return cls(**data)

    def with_changes(self, **changes):
        return replace(self, **changes)


def _interpolate(x, points, values):
    """np.interp for one number, without its overhead."""
    if x <= points[0]:
        return values[0]
    if x >= points[-1]:
        return values[-1]
    index = bisect_right(points, x)
    share = (x - points[index - 1]) / (points[index] - points[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def _tuples(value):
    return tuple(_tuples(item) for item in value) if isinstance(value, list) else value

import math
from dataclasses import dataclass

import numpy as np

from .params import T_REF, channel_hz, divider_setting

LONG_STEP = 2.5e-9    # s, longest integration step with no pump current
SHORT_STEP = 0.25e-9  # s, longest step while a pump drives VTUNE
COMPLIANCE = 0.25     # V, a pump stops this close to either rail


@dataclass(frozen=True)
class Controls:
    """pll_ctrl's outputs as they stand just after a REF edge."""
    band: int
    pw: int
    win: int
    p: int
    s: int
    sync: bool
    fll_en: bool
    ss_en: bool
    dz_en: bool
    vt_hold: bool
    pd: bool


@dataclass(frozen=True)
class Status:
    """What pll_ctrl samples at the next REF edge."""
    wide: bool
    lead: bool
    vt_high: bool
    vt_low: bool


def locked_controls(params, channel, band=None, pw=None, fll_en=False):
    """Controls of a loop in track mode at a channel, with the band the search should find."""
    band = params.band_for(channel) if band is None else band
    p, s = divider_setting(channel)
    return Controls(band=band, pw=8 if pw is None else pw, win=10, p=p, s=s, sync=False, fll_en=fll_en,
                    ss_en=True, dz_en=True, vt_hold=False, pd=False)


class Filter:
    """R1-C1 in parallel with C2 on VTUNE, driven by a current i held over each step.

    With Q = C1 v1 + C2 v2 the charge and d = v2 - v1 the voltage across R1,
    dQ/dt = i and dd/dt = i/C2 - wp d, where wp = (C1 + C2)/(R1 C1 C2).
    """

    def __init__(self, r1, c1, c2, vtune):
        self.c1, self.c2 = c1, c2
        self.wp = (c1 + c2) / (r1 * c1 * c2)
        self.charge = (c1 + c2) * vtune
        self.across = 0.0

    @property
    def vtune(self):
        return (self.charge + self.c1 * self.across) / (self.c1 + self.c2)

    def response(self, i, dt):
        """Charge, voltage across R1, and the integral of VTUNE after dt at current i."""
        settled = i / (self.c2 * self.wp)
        decay = math.exp(-self.wp * dt)
        charge = self.charge + i * dt
        across = settled + (self.across - settled) * decay
        area = (self.charge * dt + i * dt * dt / 2
                + self.c1 * (settled * dt + (self.across - settled) * (1 - decay) / self.wp))
        return charge, across, area / (self.c1 + self.c2)

    def advance(self, i, dt):
        self.charge, self.across, area = self.response(i, dt)
        return area

    def inject(self, q):
        """A charge q delivered at once onto the VTUNE node."""
        self.charge += q
        self.across += q / self.c2

    def relax(self, target, fraction):
        """Move both capacitor voltages a fraction of the way to target."""
        self.charge += (self.c1 + self.c2) * (target - self.charge / (self.c1 + self.c2)) * fraction
        self.across *= 1 - fraction

    def set(self, vtune):
        self.charge = (self.c1 + self.c2) * vtune
        self.across = 0.0


class Loop:
    """The PLL stepped once per REF_D edge, with pll_ctrl's controls as input.

    Phases are counted in divide-by-2 cycles, with an integer at the sampler's
    lock zero, so phase_error is the divide-by-2 phase at the sampling edge.
    """

    def __init__(self, params, channel=15, divider_phase=0.0, vtune=None, ring_offset=0.0):
        if not 0 <= divider_phase <= 1:
            raise ValueError(f"divider_phase must lie in 0 to 1, got {divider_phase}")
        self.params = params
        self.channel = channel
        self.ring_offset = ring_offset
        self.force_ring_hz = None
        self.time = 0.0
        self.filter = Filter(params.r1_ohm, params.c1_f, params.c2_f, 0.0 if vtune is None else vtune)

        # The counter is divider_phase of the way through its count of N, and the
        # divide-by-2 phase follows from that count. Counted edges lie half a cycle
        # from the sampler's lock zero.
        n = channel
        self.phase = divider_phase * n
        self.next_fb = (math.floor((self.phase + 0.5) / n) + 1) * n - 0.5
        self.controls = None
        self._now = 0.0
        self.phase_error = self._wrapped(self.phase)

        # PFD and window comparator
        self.up = self.down = False
        self.up_since = self.down_since = 0.0
        self.reset_at = None
        self.pending_fb = []
        self.bin = 0.0
        self.status = Status(False, False, False, False)

        # pulses
        self.pump_pulse = 0
        self.gm_current = 0.0
        self.held_charge = 0.0

    # OBSERVED STATE

    @property
    def vtune(self):
        return self.filter.vtune

    @property
    def ring_hz(self):
        if self.controls is not None and self.controls.pd:
            return 0.0
        return self._ring_hz(self.vtune)

    @property
    def frequency_error(self):
        """Relative error of the ring against the channel."""
        return self.ring_hz / channel_hz(self.channel) - 1

    def _ring_hz(self, vtune):
        if self.force_ring_hz is not None:
            return self.force_ring_hz
        band = 0 if self.controls is None else self.controls.band
        return self.params.ring_hz(band, vtune) * (1 + self.ring_offset)

    def _kvco(self, vtune):
        if self.force_ring_hz is not None:
            return 0.0
        band = 0 if self.controls is None else self.controls.band
        return self.params.kvco_hz_per_v(band, vtune) * (1 + self.ring_offset)

    @staticmethod
    def _wrapped(phase):
        fraction = phase - math.floor(phase)
        return 2 * math.pi * (fraction - 1 if fraction > 0.5 else fraction)

    # ONE REFERENCE PERIOD

    def step(self, controls):
        """Advance from this REF_D edge to the next, and return what pll_ctrl samples there."""
        params = self.params
        previous, self.controls = self.controls, controls
        start = self._now = self.time
        n = 2 * controls.p + controls.s

        # SYNC and PD hold the counter and the PFD, and the count starts again
        # at the first divide-by-2 edge after they fall.
        restart = False
        if controls.sync or controls.pd:
            self.next_fb = None
            self.pending_fb = []
            self.up = self.down = False
            self.reset_at = None
        elif self.next_fb is None or (previous is not None and previous.pd):
            self.next_fb = math.floor(self.phase - 0.5) + 0.5 + n
            restart = True
        if not controls.fll_en:
            self.pump_pulse = 0

        # The PFD was still clear at the REF_D edge where SYNC fell.
        if not restart:
            self._reference_edge(start)
        sample = start + params.sample_lag_s
        pulse_start = sample + params.pulse_delay_s
        pulse_end = pulse_start + params.pulse_width(controls.pw)
        events = [(sample, "sample"), (pulse_start, "pulse_on"), (pulse_end, "pulse_off"),
                  (start + T_REF / 2, "decide"), (start + T_REF, "end")]
        events.sort()

        for at, name in events:
            self._run_until(at)
            if name == "sample":
                self._sample(controls)
            elif name == "pulse_on":
                self.gm_current = self.held_charge / params.pulse_width(controls.pw) if self._gm_on() else 0.0
            elif name == "pulse_off":
                self.gm_current = 0.0
            elif name == "decide":
                self._decide(controls)

        self.time = start + T_REF
        vtune = self.vtune
        monitor = not controls.pd
        return Status(self.status.wide, self.status.lead, monitor and vtune > params.vt_high_v,
                      monitor and vtune < params.vt_low_v)

    def _gm_on(self):
        return self.controls.ss_en and not self.controls.pd

    def _sample(self, controls):
        half_hz = self.ring_hz / 2 or self.channel * 1e8
        self.phase_error = self._wrapped(self.phase)
        self.held_charge = self.params.charge_c(self.params.held_v(self.phase_error, half_hz), controls.pw)

    def _decide(self, controls):
        """Window comparator result for the PFD cycle around this REF_D edge."""
        difference = self.bin
        self.bin = 0.0
        if controls.pd:
            self.status = Status(False, False, False, False)
            return
        lead = difference > 0
        wide = abs(difference) > self.params.window_s(controls.win, lead)
        self.status = Status(wide, lead, False, False)

    # PFD

    def _reference_edge(self, at):
        if self.next_fb is None:
            return
        if not self.up:
            self.up, self.up_since = True, at
            self._both_high(at)

    def _feedback_edge(self, at):
        if not self.down:
            self.down, self.down_since = True, at
            self._both_high(at)

    def _both_high(self, at):
        if self.up and self.down:
            self._end_pump_pulse()
            self.reset_at = at + self.params.pfd_reset_s

    def _pump_current(self, at):
        controls, params = self.controls, self.params
        if not controls.fll_en or controls.pd or self.next_fb is None or self.up == self.down:
            return 0.0
        dead_zone = params.dead_zone_s if controls.dz_en else 0.0
        vtune = self.vtune
        if self.up and at >= self.up_since + dead_zone and vtune < params.vdda_v - COMPLIANCE:
            self.pump_pulse = 1
            return params.fll_up_a
        if self.down and at >= self.down_since + dead_zone and vtune > COMPLIANCE:
            self.pump_pulse = -1
            return -params.fll_down_a
        return 0.0

    def _end_pump_pulse(self):
        if self.pump_pulse:
            self.filter.inject(self.pump_pulse * self.params.fll_extra_c)
            self.pump_pulse = 0

    def _dead_zone_ends(self):
        if not self.controls.fll_en or self.up == self.down:
            return None
        dead_zone = self.params.dead_zone_s if self.controls.dz_en else 0.0
        return (self.up_since if self.up else self.down_since) + dead_zone

    # INTEGRATION

    def _run_until(self, stop):
        now = self._now
        while now < stop - 1e-18:
            limit = stop
            if self.reset_at is not None and now < self.reset_at < limit:
                limit = self.reset_at
            ends = self._dead_zone_ends()
            if ends is not None and now < ends < limit:
                limit = ends
            if self.pending_fb and now < self.pending_fb[0] < limit:
                limit = self.pending_fb[0]

            current = self._pump_current(now) + self.gm_current
            longest = SHORT_STEP if current else LONG_STEP
            dt = min(limit - now, longest)
            crossed = self._advance(now, dt, current)
            now = crossed if crossed is not None else now + dt

            # The FB edge follows the counted divide-by-2 edge by the divider's delay.
            if crossed is not None:
                self.pending_fb.append(now + self.params.fb_lag_s)
            if self.pending_fb and now >= self.pending_fb[0] - 1e-18:
                self.pending_fb.pop(0)
                if self.next_fb is not None:
                    self._end_pump_pulse()
                    self._feedback_edge(now)
            if self.reset_at is not None and now >= self.reset_at - 1e-18:
                self.up = self.down = False
                self.reset_at = None
        self._now = now

    def _advance(self, now, dt, current):
        """Integrate VTUNE and the ring phase over dt, stopping early at a counted divide-by-2 edge.

        The band curve is taken as straight between the two ends of the step, so
        the phase is the exact integral of that line over the filter's response.
        Returns the time of the FB edge if one falls inside the step.
        """
        filt = self.filter
        hold = self.controls.vt_hold and not self.controls.pd
        running = not self.controls.pd
        v0 = filt.vtune
        charge, across, area = filt.response(current, dt)
        v1 = (charge + filt.c1 * across) / (filt.c1 + filt.c2)
        middle = (v0 + v1) / 2
        f_middle = self._ring_hz(middle) if running else 0.0
        kvco = self._kvco(middle) if running else 0.0
        advance = (f_middle * dt + kvco * (area - middle * dt)) / 2

        crossing = None
        fb = self.next_fb
        if fb is not None and running and self.phase + advance >= fb > self.phase:
            fraction = self._crossing(fb - self.phase, advance, dt, current, middle, f_middle, kvco)
            dt = fraction
            charge, across, area = filt.response(current, dt)
            advance = fb - self.phase
            crossing = now + dt
            self.next_fb += 2 * self.controls.p + self.controls.s

        self.bin += dt * (int(self.up) - int(self.down))
        filt.charge, filt.across = charge, across
        self.phase += advance
        if hold:
            filt.relax(self.params.vmid_v, 1 - math.exp(-dt / self.params.hold_time_s))
        return crossing

    def _crossing(self, wanted, advance, dt, current, middle, f_middle, kvco):
        """Time within the step at which the phase has grown by wanted, by Newton's method."""
        t = dt * wanted / advance
        for _ in range(20):
            charge, across, area = self.filter.response(current, t)
            grown = (f_middle * t + kvco * (area - middle * t)) / 2
            vtune = (charge + self.filter.c1 * across) / (self.filter.c1 + self.filter.c2)
            rate = (f_middle + kvco * (vtune - middle)) / 2
            change = (grown - wanted) / rate
            t = min(max(t - change, 0.0), dt)
            if abs(change) < 1e-16:
                break
        return t


# PHASE STEP

def phase_step(params, channel, start_deg, cycles, band=None, pw=8, fld_m=8, win=None, win_track=None):
    """Divide-by-2 phase error (deg) at each sampling edge after a start with a phase error.

    The start matches the loop bench's settling run: the ring sits in its band
    exactly on the channel, FLL_EN is high with the FB edge inside the dead zone,
    and the detector hands off after fld_m cycles without WIDE. WIN is win until
    the handoff and win_track after it, by default pll_ctrl's WIN_L and WIN_U.
    """
    if win is None or win_track is None:
        from .registers import reset_code
        win = reset_code("WIN_L") if win is None else win
        win_track = reset_code("WIN_U") if win_track is None else win_track
    controls = locked_controls(params, channel, band=band, pw=pw, fll_en=True)
    controls = Controls(**{**controls.__dict__, "win": win})
    f = channel_hz(channel)
    loop = Loop(params, channel, vtune=params.lock_vtune(controls.band, f))
    loop.phase = start_deg / 360 - f / 2 * params.sample_lag_s

    # The counted edge nearest the first REF_D edge gives the first FB edge. If
    # it came before that REF_D edge, DN is already high.
    edge = round(loop.phase - params.fb_lag_s * f / 2 - 0.5) + 0.5
    fb_time = (edge - loop.phase) / (f / 2) + params.fb_lag_s
    if fb_time <= 0:
        loop.down, loop.down_since = True, fb_time
    elif edge <= loop.phase:
        loop.pending_fb = [fb_time]
    loop.next_fb = edge + channel if edge <= loop.phase else edge

    errors, quiet = [], 0
    for _ in range(cycles):
        status = loop.step(controls)
        errors.append(math.degrees(loop.phase_error))
        quiet = 0 if status.wide else quiet + 1
        if controls.fll_en and quiet >= fld_m:
            controls = Controls(**{**controls.__dict__, "fll_en": False, "win": win_track})
    return np.array(errors)

import math

import numpy as np
import pytest

from model import loop as phase_domain
from model.edge import Controls, Filter, Loop, locked_controls, phase_step
from model.params import BANDS, T_REF, Parameters, channel_hz

VTUNE = tuple(np.round(np.arange(0, 2.51, 0.1), 2))


def synthetic(**changes):
    """Log-even bands 7.5 % apart, Kvco/f of 20 %/V clamped outside 0.6 to 2.0 V, and round block figures."""
    bands = tuple(tuple(1.3e9 * 1.075**band * math.exp(0.2 * (min(max(v, 0.6), 2.0) - 1.3)) for v in VTUNE)
                  for band in range(BANDS))
    figures = dict(
        corner="test", vtune_points=VTUNE, band_hz=bands, div2_swing_v=0.37, div2_edge_s=35e-12,
        sampler_half_hz=(0.8e9, 1.5e9), sampler_slope_v_per_s=(4.4e9, 4.4e9), sampler_peak_v=(0.34, 0.34),
        pulse_width_s=tuple(0.7e-9 + 0.04e-9 * code for code in range(16)), pulse_delay_s=0.4e-9,
        gm_charge_a_per_v=1.8e-4, gm_settle_s=0.3e-9, gm_limit_v=0.26,
        fll_up_a=0.55e-3, fll_down_a=0.55e-3, fll_extra_c=100e-15, dead_zone_s=1.1e-9, pfd_reset_s=0.5e-9,
        window_lead_s=(0.5e-9, 0.2e-9), window_lag_s=(0.5e-9, 0.2e-9),
        vmid_v=1.3, vt_high_v=1.75, vt_low_v=0.85, hold_time_s=150e-9, vdda_v=2.5,
        r1_ohm=2.6e3, c1_f=40e-12, c2_f=2.5e-12, sample_lag_s=0.5e-9, fb_lag_s=0.3e-9)
    figures.update(changes)
    return Parameters(**figures)


@pytest.fixture
def params():
    return synthetic()


def free_running(params, channel, band, **changes):
    controls = locked_controls(params, channel, band=band)
    return Controls(**{**controls.__dict__, "ss_en": False, "fll_en": False, **changes})


# FILTER
# A charge q lands on C2 at once and spreads over C1 + C2 with the time constant 1/wp.

def test_filter_charge_spreads_over_both_capacitors():
    filt = Filter(2.6e3, 40e-12, 2.5e-12, 1.3)
    filt.inject(100e-15)
    assert filt.vtune == pytest.approx(1.3 + 100e-15 / 2.5e-12)
    filt.advance(0.0, 200e-9)
    assert filt.vtune == pytest.approx(1.3 + 100e-15 / 42.5e-12, rel=1e-9)


def test_filter_constant_current_settles_to_ramp_plus_r1_step():
    """C1 takes i C1/(C1+C2), so R1 carries that, and VTUNE sits C1/(C1+C2) of its drop above the mean."""
    filt = Filter(2.6e3, 40e-12, 2.5e-12, 1.0)
    i, dt = 10e-6, 300e-9
    filt.advance(i, dt)
    ramp = 1.0 + i * dt / 42.5e-12
    assert filt.vtune == pytest.approx(ramp + i * 2.6e3 * (40 / 42.5) ** 2, rel=1e-6)


def test_filter_matches_small_euler_steps():
    filt = Filter(2.6e3, 40e-12, 2.5e-12, 1.0)
    i, dt = 30e-6, 20e-9
    area = filt.advance(i, dt)

    v1 = v2 = 1.0
    total, h = 0.0, 1e-13
    for _ in range(int(dt / h)):
        across = (v2 - v1) / 2.6e3
        v1 += h * across / 40e-12
        v2 += h * (i - across) / 2.5e-12
        total += h * v2
    assert filt.vtune == pytest.approx(v2, rel=1e-5)
    assert area == pytest.approx(total, rel=1e-5)


# RING AND DIVIDER

def test_free_ring_advances_by_its_frequency(params):
    controls = free_running(params, 15, 12)
    loop = Loop(params, 15, vtune=1.3)
    loop.step(controls)
    start = loop.phase
    for _ in range(10):
        loop.step(controls)
    assert loop.ring_hz == pytest.approx(params.ring_hz(12, 1.3))
    assert loop.phase - start == pytest.approx(10 * T_REF * params.ring_hz(12, 1.3) / 2, rel=1e-9)


def test_ring_offset_and_forced_frequency(params):
    loop = Loop(params, 15, vtune=1.3, ring_offset=0.02)
    loop.step(free_running(params, 15, 12))
    assert loop.ring_hz == pytest.approx(1.02 * params.ring_hz(12, 1.3))
    loop.force_ring_hz = 2.8e9
    assert loop.ring_hz == 2.8e9


@pytest.mark.parametrize("offset, lead", [(-0.05, True), (0.05, False)])
def test_lead_gives_the_sign_of_the_frequency_error_after_sync(params, offset, lead):
    """A slow ring puts FB after REF, so LEAD, and a fast one before it.

    The first FB edge after SYNC comes up to a divide-by-2 cycle late, so a fast
    ring reads as LEAD for the first cycles.
    """
    band = 12
    vtune = params.lock_vtune(band, channel_hz(15) * (1 + offset))
    loop = Loop(params, 15, vtune=vtune)
    loop.step(free_running(params, 15, band, sync=True))
    statuses = [loop.step(free_running(params, 15, band, win=4)) for _ in range(6)]
    assert all(status.lead == lead for status in statuses[3:])
    assert statuses[-1].wide and not statuses[0].wide


def test_power_down_stops_ring_and_status(params):
    loop = Loop(params, 15, vtune=1.3)
    status = loop.step(free_running(params, 15, 12, pd=True))
    assert loop.ring_hz == 0
    assert status == (False, False, False, False) or not any(status.__dict__.values())


def test_vt_hold_presets_vtune_to_vmid(params):
    loop = Loop(params, 15, vtune=0.0)
    for _ in range(int(6 * params.hold_time_s / T_REF)):
        status = loop.step(free_running(params, 15, 12, vt_hold=True))
    assert loop.vtune == pytest.approx(params.vmid_v, abs=0.01)
    assert not status.vt_low and not status.vt_high


@pytest.mark.parametrize("vtune, high, low", [(2.0, True, False), (0.5, False, True), (1.3, False, False)])
def test_vtune_monitor(params, vtune, high, low):
    status = Loop(params, 15, vtune=vtune).step(free_running(params, 15, 12))
    assert (status.vt_high, status.vt_low) == (high, low)


# WINDOW COMPARATOR TIMING
# window_comp hands WIDE and LEAD out together while REF is low, so both come from
# the pair around the REF edge that starts a step and are sampled at the next.

class RecordedLoop(Loop):
    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        self.fb_edges = []

    def _feedback_edge(self, at):
        self.fb_edges.append(at)
        super()._feedback_edge(at)


def test_wide_and_lead_come_from_the_pair_that_starts_the_step(params):
    """FB starts 3 ns late and moves 150 ps earlier every cycle, to 4 ns early."""
    controls = free_running(params, 15, 12, win=0)
    n = 2 * controls.p + controls.s
    loop = RecordedLoop(params, 15, divider_phase=0.7, vtune=1.3)
    loop.force_ring_hz = 2 * n / (T_REF - 0.15e-9)
    steps = []
    for _ in range(48):
        start = loop.time
        steps.append((start, loop.step(controls)))

    fb_edges = np.array(loop.fb_edges)
    checked = []
    for start, status in steps:
        error = fb_edges[np.argmin(np.abs(fb_edges - start))] - start
        if abs(error) > 4.1e-9 or abs(error) < 0.03e-9 or abs(abs(error) - 0.5e-9) < 0.03e-9:
            continue
        assert status.lead == (error > 0), error
        assert status.wide == (abs(error) > 0.5e-9), error
        checked.append(error)
    assert min(checked) < -3.9e-9 and max(checked) > 2.9e-9
    assert any(-0.2e-9 < error < 0 for error in checked) and any(0 < error < 0.2e-9 for error in checked)


# FREQUENCY LOOP

@pytest.mark.parametrize("offset", [-0.1, -0.03, 0.03, 0.1])
def test_fll_alone_pulls_the_ring_to_the_channel(params, offset):
    """The mean frequency over the last 100 cycles, from the phase, since VTUNE ripples within a cycle."""
    band = 12
    loop = Loop(params, 15, vtune=params.lock_vtune(band, channel_hz(15) * (1 + offset)))
    controls = free_running(params, 15, band, fll_en=True, dz_en=False)
    for _ in range(700):
        loop.step(controls)
    start = loop.phase
    for _ in range(100):
        loop.step(controls)
    assert 2 * (loop.phase - start) / (100 * T_REF) == pytest.approx(channel_hz(15), rel=1e-4)


# CORE LOOP
# Small steps stay on the linear part of the S-curve, where the edge model must
# agree with the sampled-data phase-domain model of the same parameters.

def linear_response(params, channel, pw, start_deg, cycles):
    band = params.band_for(channel)
    f = channel_hz(channel)
    kvco = 2 * np.pi * params.kvco_hz_per_v(band, params.lock_vtune(band, f))
    loop_filter = phase_domain.Filter(params.r1_ohm, params.c1_f, params.c2_f)
    delay = params.pulse_delay_s + params.pulse_width(pw) / 2
    open_loop = phase_domain.open_loop(params.beta_cp(channel, pw) * kvco, loop_filter, tref=T_REF, delay=delay)
    error = 1 / (1 + open_loop)
    _, response = phase_domain.control.step_response(error, T=np.arange(cycles) * T_REF)
    return start_deg * np.squeeze(response)


@pytest.mark.parametrize("channel", [8, 15])
def test_small_phase_step_matches_the_phase_domain_model(params, channel):
    edge = phase_step(params, channel, 2.0, 80, fld_m=1)
    linear = linear_response(params, channel, 8, 2.0, 80)
    assert np.max(np.abs(edge - linear)) < 0.05 * 2.0


@pytest.mark.parametrize("start", [20.0, -20.0])
def test_phase_step_settles_from_either_side(params, start):
    errors = phase_step(params, 15, start, 150)
    assert errors[0] == pytest.approx(start, abs=1e-6)
    assert abs(errors[-1]) < 0.5
    assert np.sign(errors[5]) == np.sign(start)


def test_phase_step_hands_off_after_m_quiet_cycles(params):
    slow = phase_step(params, 15, 20.0, 60, fld_m=200)
    fast = phase_step(params, 15, 20.0, 60, fld_m=8)
    assert np.allclose(slow, fast, atol=0.2)


# PARAMETERS

def test_parameters_survive_json(params):
    again = Parameters.from_json(params.to_json())
    assert again == params
    assert again.ring_hz(3, 1.234) == params.ring_hz(3, 1.234)


def test_parameters_reject_a_falling_band():
    bands = [list(row) for row in synthetic().band_hz]
    bands[4][10] = bands[4][9] * 0.9
    with pytest.raises(ValueError, match="falls"):
        synthetic(band_hz=tuple(tuple(row) for row in bands))


@pytest.mark.parametrize("changes, message", [
    ({"pulse_width_s": (1e-9,) * 15}, "16 codes"),
    ({"band_hz": ((1e9,) * len(VTUNE),) * 15}, "16 rows"),
    ({"r1_ohm": 0.0}, "positive"),
    ({"vmid_v": float("nan")}, "finite"),
    ({"sampler_peak_v": (0.3,)}, "differ"),
])
def test_parameters_reject_garbled_figures(changes, message):
    with pytest.raises(ValueError, match=message):
        synthetic(**changes)


def test_beta_cp_falls_as_one_over_channel(params):
    assert params.beta_cp(8, 8) / params.beta_cp(15, 8) == pytest.approx(15 / 8)


def test_band_for_picks_the_nearest_band_at_vmid(params):
    for channel in range(8, 16):
        band = params.band_for(channel)
        ratio = params.ring_hz(band, params.vmid_v) / channel_hz(channel)
        assert abs(np.log(ratio)) <= np.log(1.075) / 2 + 1e-9

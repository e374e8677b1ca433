import numpy as np
import pytest

from model.loop import (TREF, Filter, bandwidth_mhz, beta_kvco_for, open_loop, phase_margin_deg,
                        size_filter)

MHZ = 2 * np.pi * 1e6


# ARCHITECTURE FILTER
# Crossover 5 MHz, damping 0.9, C1 = 40 pF and C2 = C1/16, as in the architecture's
# core loop. Its review found R1 2.58 kohm, fz 1.54 MHz, fp 26.2 MHz, a crossover of
# 4.9 MHz and 59.6 deg with sampling.

@pytest.fixture
def design():
    beta_kvco = beta_kvco_for(5 * MHZ, 0.9, 40e-12)
    return beta_kvco, size_filter(5 * MHZ, 0.9, beta_kvco)


def test_filter_sizing(design):
    beta_kvco, loop_filter = design
    assert beta_kvco == pytest.approx(2.437e4, rel=1e-3)
    assert loop_filter.r1 == pytest.approx(2.58e3, rel=0.005)
    assert loop_filter.c1 == pytest.approx(40e-12, rel=1e-9)
    assert loop_filter.c2 == pytest.approx(2.5e-12, rel=1e-9)
    assert loop_filter.fz == pytest.approx(1.54e6, rel=0.005)
    assert loop_filter.fp == pytest.approx(26.2e6, rel=0.005)


def test_sampled_loop_dynamics(design):
    loop = open_loop(*design, tref=TREF)
    assert bandwidth_mhz(loop) == pytest.approx(4.9, abs=0.05)
    assert phase_margin_deg(loop) == pytest.approx(59.6, abs=1.0)


def test_sampling_costs_phase(design):
    continuous = open_loop(*design)
    late = open_loop(*design, tref=TREF, delay=5e-9)
    assert phase_margin_deg(continuous) == pytest.approx(61.9, abs=0.1)
    assert phase_margin_deg(open_loop(*design, tref=TREF)) < phase_margin_deg(continuous) - 2
    assert phase_margin_deg(late) < phase_margin_deg(open_loop(*design, tref=TREF)) - 4


def test_sampled_form_matches_the_aliased_continuous_gain(design):
    beta_kvco, loop_filter = design
    delay, omega = 0.8e-9, 3 * MHZ
    sampled = open_loop(beta_kvco, loop_filter, tref=TREF, delay=delay)(np.exp(1j * omega * TREF))

    continuous = open_loop(beta_kvco, loop_filter)
    images = omega + 2 * np.pi / TREF * np.arange(-4000, 4001)
    aliased = np.sum(continuous(1j * images) * np.exp(-1j * images * delay))
    assert sampled == pytest.approx(aliased, rel=1e-3)


def test_bandwidth_window_over_the_gain_budget(design):
    beta_kvco, loop_filter = design
    low = open_loop(0.57 * beta_kvco, loop_filter, tref=TREF)
    high = open_loop(1.70 * beta_kvco, loop_filter, tref=TREF)
    assert 3 < bandwidth_mhz(low) < 3.1
    assert 7.9 < bandwidth_mhz(high) < 8
    assert phase_margin_deg(low) > 45 and phase_margin_deg(high) > 45


# REFERENCE PAPER EXAMPLE
# Phase-domain analysis of a sub-sampling PLL with a frequency-locked loop and an
# FLD-qualified handoff, Section IV: Kvco 400 MHz/V and beta_cp 12 uA/rad with
# R1 2.3 kohm, C1 19 pF and C2 1.8 pF give fz 3.67 MHz, fp 40.4 MHz, about 5.65 MHz
# and 50.2 deg. Its component values and its damping of about 0.61 are rounded, so
# fz and fp agree to 1% and 5%, and equation (7) gives C1 to within 8%.
# The paper works from the continuous G(s) with no sampling delay, and that form
# matches it. The exact sampled-data form loses about 3 deg.

PAPER = Filter(2.3e3, 19e-12, 1.8e-12)
PAPER_BETA_KVCO = 12e-6 * 2 * np.pi * 400e6


def test_paper_filter_corners():
    assert PAPER.fz == pytest.approx(3.67e6, rel=0.01)
    assert PAPER.fp == pytest.approx(40.4e6, rel=0.05)


def test_paper_loop_without_sampling_delay():
    loop = open_loop(PAPER_BETA_KVCO, PAPER)
    assert bandwidth_mhz(loop) == pytest.approx(5.65, rel=0.05)
    assert phase_margin_deg(loop) == pytest.approx(50.2, abs=0.5)


def test_paper_loop_with_sampling_misses_its_margin():
    assert phase_margin_deg(open_loop(PAPER_BETA_KVCO, PAPER, tref=TREF)) < 50.2 - 2


def test_paper_sizing_from_equation_7():
    loop_filter = size_filter(5.65 * MHZ, 0.61, PAPER_BETA_KVCO)
    assert loop_filter.r1 == pytest.approx(2.3e3, rel=0.03)
    assert loop_filter.c1 == pytest.approx(19e-12, rel=0.08)


# BAD INPUT

@pytest.mark.parametrize("arguments", [(0, 0.9, 2e4), (5 * MHZ, -1, 2e4), (5 * MHZ, 0.9, np.nan),
                                       (5 * MHZ, 0.9, 2e4, 0)])
def test_size_filter_rejects_bad_targets(arguments):
    with pytest.raises(ValueError, match="positive"):
        size_filter(*arguments)


def test_open_loop_rejects_a_delay_past_the_next_edge(design):
    with pytest.raises(ValueError, match="delay"):
        open_loop(*design, tref=TREF, delay=TREF)


# LOOP OF A FITTED PARAMETER SET

from model.loop import (centred_table, core_loop, dynamics, fld_m_for, gain_spread, lock_in_relative,  # noqa: E402
                        loop_gain, table_for)
from model.params import CHANNELS, channel_hz  # noqa: E402
from tests.test_edge import synthetic  # noqa: E402


def test_loop_gain_is_beta_times_kvco():
    params = synthetic()
    band = params.band_for(15)
    kvco = 2 * np.pi * params.kvco_hz_per_v(band, params.lock_vtune(band, channel_hz(15)))
    assert loop_gain(params, 15, 8) == pytest.approx(params.beta_cp(15, 8) * kvco)
    assert bandwidth_mhz(core_loop(params, 15, 8)) == dynamics(params, 15, [8] * 16)[0]


def test_longer_pulse_raises_the_bandwidth():
    params = synthetic()
    assert dynamics(params, 12, [15] * 16)[0] > dynamics(params, 12, [0] * 16)[0] * 1.5


def test_table_evens_out_bands_of_unequal_gain():
    """With Kvco/f of 20 %/V in even bands and 10 %/V in odd ones, odd bands need the longer pulse."""
    import math
    points = synthetic().vtune_points
    bands = tuple(tuple(1.3e9 * 1.075**band * math.exp((0.2 if band % 2 == 0 else 0.1) * (min(max(v, 0.6), 2.0) - 1.3))
                        for v in points) for band in range(16))
    params = synthetic(band_hz=bands)
    table = table_for(params, loop_gain(params, 12, 4))
    assert all(table[band] > table[band - 1] + 4 for band in range(1, 16, 2))


def test_centred_table_puts_the_spread_evenly_about_nominal():
    params = synthetic()
    weak = synthetic(gm_charge_a_per_v=params.gm_charge_a_per_v / 1.6)
    strong = synthetic(gm_charge_a_per_v=params.gm_charge_a_per_v * 1.6)
    nominal = loop_gain(params, 12, 4)
    table, low, high = centred_table(params, [weak, params, strong], nominal)
    assert low * high == pytest.approx(1, abs=0.15)
    assert (low, high) == gain_spread([weak, params, strong], table, nominal)


def test_fld_m_from_the_capture_rule():
    params = synthetic()
    lock_in = lock_in_relative(params, 15, 8)
    m = fld_m_for(params, 15, 8, 1.65e-9)
    assert 2 * 1.65e-9 / ((m - 1) * 1e-8) <= lock_in < 2 * 1.65e-9 / ((m - 2) * 1e-8)
    assert fld_m_for(params, 15, 8, 3.3e-9) > 1.9 * (m - 1)


def test_every_channel_has_dynamics():
    params = synthetic()
    for channel in CHANNELS:
        bandwidth, margin = dynamics(params, channel, [8] * 16)
        assert 0.5 < bandwidth < 20 and 20 < margin < 90


def test_design_sizes_r1_for_the_gain_that_c1_asks():
    from model.loop import CROSSOVER_HZ, ZETA, design
    params = synthetic()
    nominal, table, low, high, sized = design(params, [params])
    assert nominal == pytest.approx(beta_kvco_for(2 * np.pi * CROSSOVER_HZ, ZETA, params.c1_f))
    assert sized.r1 == pytest.approx(2 * 2 * np.pi * CROSSOVER_HZ / nominal)
    assert sized.c1 == pytest.approx(params.c1_f)
    assert max(high, 1 / low) < 1.06
    assert len(table) == 16

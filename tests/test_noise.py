import re
import subprocess

import control
import numpy as np
import pytest

from model import noise

CASES = noise.ROOT / "tests" / "cases" / "noise"
F0 = 3.0e9


# INTEGRATION
# A flat -100 dBc/Hz from 10 kHz to 50 MHz is 2e-10 rad2/Hz over 49.99 MHz: 0.1 rad, 5.305 ps at 3 GHz.

def test_flat_phase_noise_integrates_to_known_jitter():
    f = noise.offsets()
    flat = np.full(f.shape, 2 * 10 ** (-100 / 10))
    expected = np.sqrt(2e-10 * (50e6 - 10e3)) / (2 * np.pi * F0)
    assert noise.rms_jitter_s(f, flat, F0) == pytest.approx(expected, rel=1e-9)
    assert noise.rms_jitter_s(f, flat, F0) * 1e12 == pytest.approx(5.3043, abs=1e-3)


def test_one_over_f_squared_integrates_to_known_jitter():
    f = noise.offsets(2000)
    level = 1e-2                        # rad2/Hz times Hz2
    expected = np.sqrt(level * (1 / 10e3 - 1 / 50e6)) / (2 * np.pi * F0)
    assert noise.rms_jitter_s(f, level / f**2, F0) == pytest.approx(expected, rel=1e-3)


def test_jitter_doubles_with_four_times_the_noise():
    f = noise.offsets()
    single = noise.rms_jitter_s(f, 1e-12 / f, F0)
    assert noise.rms_jitter_s(f, 4e-12 / f, F0) == pytest.approx(2 * single, rel=1e-12)


# IMPULSE SENSITIVITY

def test_isf_of_a_sine_has_known_rms_and_mean():
    isf = noise.Isf(np.zeros(1), np.zeros(1), 333e-12, np.array([0.2, 1.0, 0.0, 0.0, 0.5]))
    assert isf.mean == pytest.approx(0.2)
    assert isf.rms == pytest.approx(np.sqrt(0.04 + 0.5 + 0.125))
    assert isf(0.25) == pytest.approx(0.2)
    assert isf(0.125) == pytest.approx(0.2 + np.sqrt(0.5) + 0.5)
    gamma = isf.gamma(0.0, 1e-13)
    assert gamma == pytest.approx(2 * np.pi / 333e-12 * 1e-13 * 1.2)


def test_fourier_fit_recovers_its_series():
    phases = (np.arange(21) * 0.618034) % 1
    values = 1e-3 * (0.1 + np.cos(2 * np.pi * phases) - 0.3 * np.sin(4 * np.pi * phases))
    coefficients = noise.fourier_fit(phases, values, harmonics=3)
    assert coefficients == pytest.approx(1e-3 * np.array([0.1, 1, 0, 0, -0.3, 0, 0]), abs=1e-12)


def test_fourier_fit_refuses_too_few_kicks():
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(np.linspace(0, 1, 8, endpoint=False), np.zeros(8), harmonics=5)


def synthetic_edges(shifts, kick_times, period, drift):
    """Rising and falling edges of two signals of a ring whose period drifts, kicked by known advances."""
    edges = []
    for offset in (0.0, 0.5, 0.125, 0.625):
        moments = []
        for n in range(400):
            t = 0.5e-9 + (n + offset) * period
            t += drift * (t / 1e-8) ** 2
            t -= sum(shift for shift, kick in zip(shifts, kick_times) if t > kick + 1e-12)
            moments.append(t)
        edges.append(np.array(moments))
    return edges


def test_kick_shifts_recovers_known_advances_of_either_sign():
    period = 333e-12
    kick_times = 2.5e-9 + np.arange(20) * 1.618 * period
    shifts = 1e-12 * np.sin(2 * np.pi * np.arange(20) * 0.618)
    for sign in (1, -1):
        edges = synthetic_edges(sign * shifts, kick_times, period, drift=0.3e-12)
        found, residual = noise.kick_shifts(edges, kick_times, period)
        assert found == pytest.approx(sign * shifts, abs=2e-15)
        assert residual < 1e-14


def test_kick_shifts_fails_on_a_missing_edge():
    period = 333e-12
    kick_times = 2.5e-9 + np.arange(20) * 1.618 * period
    edges = synthetic_edges(np.zeros(20), kick_times, period, 0.0)
    edges[1] = np.delete(edges[1], 200)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(edges, kick_times, period)


def test_kick_shifts_fails_when_the_run_ends_at_the_last_kick():
    period = 333e-12
    kick_times = 2.5e-9 + np.arange(20) * 1.618 * period
    edges = [times[times < kick_times[-1]] for times in synthetic_edges(np.zeros(20), kick_times, period, 0.0)]
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(edges, kick_times, period)


# DEVICE NOISE

def test_held_noise_keeps_whole_devices_and_groups_them():
    totals = noise.held_noise(CASES / "ring_noise.log")
    assert totals == {"n.xstage0.xm1.nsg13_hv_nmos": 3e-12, "n.xstage0.xr1.nr1": 2e-12,
                      "q.xstage0.xq1.qnpn13g2": 1e-12, "q.xstage0.xq9.qnpn13g2": 1e-12,
                      "r.xstage0.xq9.rsub": 1e-14, "q.xbuf0.xq1.qnpn13g2": 5e-13}
    groups = {name: noise.held_group(name) for name in totals}
    assert groups["q.xstage0.xq1.qnpn13g2"] == "ring amplifier pairs"
    assert groups["q.xstage0.xq9.qnpn13g2"] == "ring latch pairs"
    assert groups["r.xstage0.xq9.rsub"] == "ring latch pairs"
    assert groups["n.xstage0.xr1.nr1"] == "ring loads"
    assert groups["n.xstage0.xm1.nsg13_hv_nmos"] == "ring tails"
    assert groups["q.xbuf0.xq1.qnpn13g2"] == "next stage and buffers"


def test_held_noise_fails_on_a_log_without_noise(tmp_path):
    log = tmp_path / "ring_noise.log"
    log.write_text("Error: no such plot named noise1\n")
    with pytest.raises(noise.NoiseError):
        noise.held_noise(log)


# three points of an ASCII .noise raw file, as ngspice's write command lays it out
TUNE_NOISE_RAW = """Title: * tuning noise case
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 3
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xtune.xm1.nsg13_hv_nmos\tvoltage-density
\t3\tonoise_n.xtune.xm1.nsg13_hv_nmos_flicker\tvoltage-density
\t4\tonoise_q.xbias.xq1.qnpn13g2\tvoltage-density
Values:
 0\t1.000000e+04
\t5.000000e+03
\t3.000000e+03
\t2.900000e+03
\t4.000000e+03
 1\t1.000000e+05
\t2.000000e+03
\t1.200000e+03
\t1.000000e+03
\t1.600000e+03
 2\t1.000000e+06
\t1.000000e+03
\t6.000000e+02
\t2.000000e+02
\t8.000000e+02
"""


def test_read_raw_gives_each_vector(tmp_path):
    path = tmp_path / "tune_noise.raw"
    path.write_text(TUNE_NOISE_RAW)
    vectors = noise.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e4, 1e5, 1e6])
    assert vectors["onoise_n.xtune.xm1.nsg13_hv_nmos"] == pytest.approx([3e3, 1.2e3, 600])
    names = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_")]
    assert noise.device_totals(names) == ["n.xtune.xm1.nsg13_hv_nmos", "q.xbias.xq1.qnpn13g2", "spectrum"]


def test_read_raw_fails_on_a_cut_file(tmp_path):
    path = tmp_path / "tune_noise.raw"
    path.write_text(TUNE_NOISE_RAW.rsplit("\n", 3)[0])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


# SOURCES

def test_white_ring_noise_follows_the_isf_and_the_stages():
    isf = noise.Isf(np.zeros(1), np.zeros(1), 1 / F0, np.array([0.0, 2e3, 0.0]))   # s/C
    phases = np.arange(16) / 16
    density = np.full(16, 1e-11)                                                    # A/sqrt(Hz)
    f = np.array([1e6])
    expected = 4 * (2 * np.pi * F0) ** 2 * (2e3**2 / 2) * 1e-22 / (2 * np.pi * 1e6) ** 2
    assert noise.ring_white(f, isf, phases, density, F0)[0] == pytest.approx(expected, rel=1e-9)


def test_frequency_noise_becomes_phase_noise_over_f_squared():
    assert noise.frequency_noise(np.array([1e5]), 100.0)[0] == pytest.approx(1e4 / 1e10)


def test_sampled_white_noise_density():
    assert noise.sampled_white(1e-6, 1e8) == pytest.approx(2e-14)


def test_reference_mask_is_scaled_to_the_reference_and_the_ring():
    level = noise.reference_noise(np.array([10e3]), F0)[0]
    expected_dbc = -112 + 20 * np.log10(100 / 156.25) + 20 * np.log10(30)
    assert 10 * np.log10(level / 2) == pytest.approx(expected_dbc, abs=1e-9)


def test_r1_noise_at_low_offset_is_divided_by_the_capacitors():
    f = np.array([1e3])
    r1, c1, c2, kvco = 1e3, 100e-12, 10e-12, 2 * np.pi * 1e9
    divider = c1 / (c1 + c2)
    expected = 4 * noise.BOLTZMANN * 300 * r1 * divider**2 * kvco**2 / (2 * np.pi * 1e3) ** 2
    assert noise.r1_noise(f, r1, c1, c2, kvco, 300)[0] == pytest.approx(expected, rel=1e-3)


# LOOP SHAPING
# G(z) = k/(z - 1): H = k/(z - 1 + k), and the ring's share is (z - 1)/(z - 1 + k).

def test_shaping_of_a_known_sampled_loop():
    k, period = 0.3, 1e-8
    system = control.ss([[1.0]], [[1.0]], [[k]], [[0.0]], period)
    f = np.array([1e5, 5e6, 2e7])
    z = np.exp(2j * np.pi * f * period)
    through, around = noise.shaping(system, f)
    assert through == pytest.approx(np.abs(k / (z - 1 + k)) ** 2, rel=1e-12)
    assert around == pytest.approx(np.abs((z - 1) / (z - 1 + k)) ** 2, rel=1e-12)
    assert through[0] == pytest.approx(1, abs=1e-3)
    assert around[0] < 1e-3


def sine_ring(period, duration=20e-9, step=1.67e-12):
    """Waveforms of an undisturbed four-stage ring, 45 degrees a stage."""
    time_s = np.arange(0, duration, step)
    data = {"time": time_s, "itune_a": np.full(time_s.shape, 1.2), "itune_l": np.full(time_s.shape, 0.75),
            "ib_ring": np.full(time_s.shape, 0.98)}
    for stage in range(4):
        swing = 0.13 * np.sin(2 * np.pi * (time_s / period - stage / 8))
        data[f"s{stage}_p"], data[f"s{stage}_n"] = 2.2 + swing, 2.2 - swing
    return data


def test_isf_of_an_undisturbed_ring_is_nil_and_its_held_points_follow_the_cycle():
    period = 1 / 3e9
    data = sine_ring(period)
    kick_times = noise.KICK_START_S + np.arange(noise.KICKS) * noise.KICK_SPACING * period
    isf, residual = noise.isf_from_run(data, kick_times, period)
    assert isf.period_s == pytest.approx(period, rel=1e-4)
    assert np.max(np.abs(isf.advance)) * noise.KICK_CHARGE_C < 1e-15
    phases, points = noise.held_points(data, kick_times[0], isf.period_s)
    assert phases[4] == pytest.approx(0.25)
    assert points[4]["s0_p"] - points[4]["s0_n"] == pytest.approx(0.26, abs=2e-3)
    assert points[0]["s0_p"] - points[0]["s0_n"] == pytest.approx(0, abs=2e-3)


def test_isf_run_off_frequency_fails():
    data = sine_ring(1 / 2.5e9)
    period = 1 / 3e9
    kick_times = noise.KICK_START_S + np.arange(noise.KICKS) * noise.KICK_SPACING * period
    with pytest.raises(noise.NoiseError):
        noise.isf_from_run(data, kick_times, period)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_waveforms(tmp_path / "isf.txt")


# SAMPLER HOLD CAPACITANCE
# A 2.6 um square cap_cmim at 1.1 x 1.5 fF/um2 with 40 aF/um of edge, and the drawn 5 fF.

def test_hold_capacitance_of_the_sampler(tmp_path):
    library = tmp_path / "cornerCAP.lib"
    library.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n"
                       ".LIB cap_wcs\n.param cap_carea = 1.1*1.5E-15\n.ENDL cap_wcs\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {library} cap_wcs\n.temp 125\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sspd VDDA VSS IN_P IN_N CLK HOLD_P HOLD_N\n"
                       "XC1 HOLD_P VSS cap_cmim w=2.6e-6 l=2.6e-6 m=1\n"
                       "XC2 HOLD_N VSS cap_cmim w=2.6e-6 l=2.6e-6 m=1\n"
                       "C5 HOLD_P VSS 5f m=1\n.ends\n")
    density = noise.cmim_density(header)
    assert density == pytest.approx(1.65e-3)
    expected = 1.65e-3 * 2.6e-6**2 + 40e-12 * 2 * 5.2e-6 + 5e-15
    assert noise.hold_capacitance(netlist, density) == pytest.approx(expected)


def test_hold_capacitance_fails_without_a_hold_capacitor(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sspd VDDA VSS IN_P IN_N CLK HOLD_P HOLD_N\n.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.hold_capacitance(netlist, 1.5e-3)


def test_mirror_diodes_are_found_by_their_connection(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring_core VDDA VSS ITUNE_A ITUNE_L IB\n"
                       "XM6 VSS ITUNE_A ITUNE_A VSS sg13_hv_nmos l=1u w=5u m=2\n"
                       "XM8 ITUNE_L ITUNE_L VSS VSS sg13_hv_nmos l=1u w=5u m=2\n"
                       "XM9 xstage0_tail_a ITUNE_A VSS VSS sg13_hv_nmos l=1u w=5u m=20\n"
                       "Cw1 s0_p VDDA 1.5e-14\nCw2 VSS s0_p 2.5e-14\n.ends\n")
    assert noise.mirror_diodes(netlist) == {"xm6": "itune_a", "xm8": "itune_l"}
    assert noise.tune_group("n.xring.xm6.nsg13_hv_nmos", {"xm6": "itune_a"}) == "ring tail mirrors"
    assert noise.tune_group("n.xring.xm9.nsg13_hv_nmos", {"xm6": "itune_a"}) == "other"
    assert noise.tune_group("q.xtune.xq1.qnpn13g2", {}) == "vco_tune"
    assert noise.node_capacitance(netlist) == pytest.approx(4e-14)


def test_mirror_diodes_missing_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring_core VDDA VSS ITUNE_A ITUNE_L IB\n"
                       "XM8 ITUNE_L ITUNE_L VSS VSS sg13_hv_nmos l=1u w=5u m=2\n.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.mirror_diodes(netlist)


# DECK SETTINGS

def written_isf_deck(tmp_path, monkeypatch, settings):
    """The ISF deck as run_deck writes it, with ngspice left out."""
    monkeypatch.setattr(noise.fit.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0))
    noise.fit.run_deck("isf", tmp_path, "slow", settings, netlist=tmp_path / "cells.spice")
    return (tmp_path / "isf.spice").read_text()


def test_frequency_check_runs_at_its_own_step(tmp_path, monkeypatch):
    text = written_isf_deck(tmp_path, monkeypatch, noise.check_settings(13, 1.42184, 1 / 3e9))
    assert ".param band=13 vtune=1.4218" in text
    assert ".param period=3.333333e-10 kicks=0 spacing=1.618 kick=50u start=3.0000e-09 steps=100" in text
    assert ".csparam tstep={period/steps}" in text


def test_kick_run_keeps_200_points_a_period(tmp_path, monkeypatch):
    text = written_isf_deck(tmp_path, monkeypatch, {"period": "3.333333e-10", "kicks": 20})
    assert re.search(r"^\.param period=3\.333333e-10 kicks=20 .* steps=200$", text, re.M)

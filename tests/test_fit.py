import numpy as np
import pytest

from model import fit
from model.figures import read_figures

CASES = fit.ROOT / "tests" / "cases" / "fit"


def write(tmp_path, name, figures):
    path = tmp_path / f"{name}.log"
    path.write_text("".join(f"{key} = {value:.9g}\n" for key, value in figures.items()))
    return path


def garble(tmp_path, case, old, new):
    path = tmp_path / case
    text = (CASES / case).read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


# RING AND TUNING
# A ring whose frequency is a known polynomial of its two tail currents.

def ring_law(amp, latch):
    a, l = amp * 1e3, latch * 1e3
    return 1e9 * (1.2 + 14 * a - 9 * l - 8 * a * a + 3 * a * l)


def test_ring_fit_recovers_a_known_law(tmp_path):
    points = [(a, l) for a in (40e-6, 120e-6, 200e-6, 260e-6) for l in (5e-6, 30e-6, 60e-6)]
    figures = {"ring_points": len(points)}
    for i, (a, l) in enumerate(points):
        figures.update({f"ring_amp_{i}": a, f"ring_latch_{i}": l, f"ring_f_{i}": ring_law(a, l)})
    ring = fit.ring(write(tmp_path, "ring", figures))
    assert ring.residual < 1e-9
    assert ring(150e-6, 20e-6) == pytest.approx(ring_law(150e-6, 20e-6), rel=1e-9)
    assert ring.at_share([0.1], 200e-6)[0] == pytest.approx(ring_law(180e-6, 20e-6), rel=1e-9)


def test_ring_fit_on_the_typical_run():
    ring = fit.ring(CASES / "ring.log")
    tune = fit.vco_tune(CASES / "vco_tune.log")
    curves = fit.band_curves(ring, tune)
    assert curves.shape == (16, 26)
    assert ring.residual < fit.RING_RESIDUAL
    # band 0 at 1.3 V and band 15 at 2.3 V, as run in the ring deck
    assert curves[0, 13] == pytest.approx(1.4998e9, rel=0.01)
    assert curves[15, 23] == pytest.approx(4.6081e9, rel=0.015)
    assert np.all(np.diff(curves, axis=1) > -1e6)
    assert np.all(np.diff(curves[:, 13]) > 0)


def test_ring_fit_rejects_a_dead_point(tmp_path):
    path = garble(tmp_path, "ring.log", "ring_f_4 = 2.81579E+09", "ring_f_4 = 0")
    with pytest.raises(fit.FitError, match="did not run"):
        fit.ring(path)


def test_ring_fit_rejects_a_missing_point(tmp_path):
    path = garble(tmp_path, "ring.log", "ring_f_7 = ", "ring_g_7 = ")
    with pytest.raises(ValueError, match="missing ring_f_7"):
        fit.ring(path)


# A settled run at one point scales the short runs' fit onto it.

def law_logs(tmp_path, settled_f, drift=2e-4):
    points = [(a, l) for a in (40e-6, 120e-6, 200e-6, 260e-6) for l in (5e-6, 30e-6, 60e-6)]
    figures = {"ring_points": len(points)}
    for i, (a, l) in enumerate(points):
        figures.update({f"ring_amp_{i}": a, f"ring_latch_{i}": l, f"ring_f_{i}": ring_law(a, l)})
    settled = {"ring_settled_amp": 150e-6, "ring_settled_latch": 20e-6, "ring_settled_f": settled_f,
               "ring_settled_drift": drift}
    return write(tmp_path, "ring", figures), write(tmp_path, "ring_settled", settled)


@pytest.mark.parametrize("share", [0.97, 1.02])
def test_settled_run_scales_the_fit(tmp_path, share):
    short, settled = law_logs(tmp_path, share * ring_law(150e-6, 20e-6))
    ring = fit.ring(short, settled)
    assert ring.scale == pytest.approx(share, rel=1e-9)
    assert ring(150e-6, 20e-6) == pytest.approx(share * ring_law(150e-6, 20e-6), rel=1e-9)
    assert ring(60e-6, 50e-6) == pytest.approx(share * ring_law(60e-6, 50e-6), rel=1e-9)
    assert fit.settled_ring(tmp_path).scale == pytest.approx(share, rel=1e-9)


SLOW_SCALE = 0.9643   # settled run of the slow fit in band 14 at 1.243 V


def test_settled_run_on_the_slow_run():
    ring = fit.ring(CASES / "ring_slow.log", CASES / "ring_settled_slow.log")
    names = ["ring_settled_amp", "ring_settled_latch", "ring_settled_f"]
    amp, latch, f = read_figures(CASES / "ring_settled_slow.log", "|".join(names)).require(names)
    assert ring(amp, latch) == pytest.approx(f, rel=1e-9)
    assert ring.scale == pytest.approx(SLOW_SCALE, abs=1e-4)


def test_settled_point_is_where_the_fit_reaches_the_channel():
    ring = fit.ring(CASES / "ring.log")
    tune = fit.vco_tune(CASES / "vco_tune.log")
    settings = fit.settled_point(ring, tune, 3.0e9)
    amp, latch = float(settings["amp"]), float(settings["latch"])
    assert ring(amp, latch) == pytest.approx(3.0e9, rel=2e-3)
    # the band nearest VMID: no other band reaches 3.0 GHz closer to it
    curves = fit.band_curves(ring, tune)
    levels = [np.interp(3.0e9, row, tune.vtune) for row in curves if row[0] <= 3.0e9 <= row[-1]]
    vtune = min(levels, key=lambda level: abs(level - tune.vmid_v))
    band = [b for b, row in enumerate(curves) if row[0] <= 3.0e9 <= row[-1]][levels.index(vtune)]
    assert amp == pytest.approx(np.interp(vtune, tune.vtune, tune.amp_a[band]), rel=1e-5)


def test_settled_point_needs_a_band_that_reaches_the_channel():
    ring = fit.ring(CASES / "ring.log")
    tune = fit.vco_tune(CASES / "vco_tune.log")
    with pytest.raises(fit.FitError, match="no band reaches"):
        fit.settled_point(ring, tune, 9.0e9)


@pytest.mark.parametrize("band, vtune, moved", [(13, "1.4217", False), (13, "1.3917", False),
                                                (13, "1.4817", True), (13, "1.3517", True), (14, "1.4217", True)])
def test_settled_point_is_run_again_when_it_moves(band, vtune, moved):
    point = {"band": 13, "vtune": "1.4217"}
    assert fit.point_moved(point, {"band": band, "vtune": vtune}) is moved


@pytest.mark.parametrize("settled_f, drift, message", [
    (0.0, 2e-4, "did not time the ring"),
    (None, 2e-3, "still drifts"),
    (None, -2e-3, "still drifts"),
    ("far", 2e-4, "off the short runs' fit"),
])
def test_settled_run_rejects_a_bad_run(tmp_path, settled_f, drift, message):
    f = {None: ring_law(150e-6, 20e-6), "far": 0.9 * ring_law(150e-6, 20e-6)}.get(settled_f, settled_f)
    short, settled = law_logs(tmp_path, f, drift)
    with pytest.raises(fit.FitError, match=message):
        fit.ring(short, settled)


def test_settled_run_rejects_a_missing_figure(tmp_path):
    short, settled = law_logs(tmp_path, ring_law(150e-6, 20e-6))
    settled.write_text(settled.read_text().replace("ring_settled_drift", "ring_settled_drfit"))
    with pytest.raises(ValueError, match="missing ring_settled_drift"):
        fit.ring(short, settled)
    with pytest.raises(ValueError, match="not found"):
        fit.ring(short, tmp_path / "absent.log")


def test_vco_tune_reads_every_band(tmp_path):
    tune = fit.vco_tune(CASES / "vco_tune.log")
    assert tune.amp_a.shape == (16, 26)
    assert tune.vtune[13] == pytest.approx(1.3)
    assert tune.vmid_v == pytest.approx(1.302, abs=0.001)
    assert np.all(np.diff(tune.amp_a[:, 13]) > 0)


def test_vco_tune_rejects_a_reversed_current(tmp_path):
    text = (CASES / "vco_tune.log").read_text().splitlines()
    index = next(i for i, line in enumerate(text) if line.startswith("tune_a_50600 "))
    text[index] = "tune_a_50600 = -1e-05"
    path = tmp_path / "vco_tune.log"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(fit.FitError, match="wrong way"):
        fit.vco_tune(path)


# DIVIDE-BY-2 AND SAMPLER
# A held curve of -0.3 tanh(2 sin(theta)), which falls through zero at theta = 0 with
# a slope of 0.6 V/rad.

def sampler_log(tmp_path, shift=0.0, sign=1):
    count, half_hz = 32, 1.5e9
    theta = 2 * np.pi * np.arange(count) / count + 0.1 - shift
    held = -sign * 0.3 * np.tanh(2 * np.sin(theta))
    figures = {"sampler_points": count, "sampler_fhalf_hz": half_hz, "div2_swing_v": 0.36,
               "div2_slope_v_per_s": 1.2e10}
    figures.update({f"sampler_hold_{i}": value for i, value in enumerate(held)})
    return write(tmp_path, "sampler", figures)


def test_sampler_slope_and_peak(tmp_path):
    result = fit.sampler(sampler_log(tmp_path))
    assert result.slope_v_per_s / (2 * np.pi * 1.5e9) == pytest.approx(0.6, rel=0.01)
    assert result.peak_v == pytest.approx(0.3 * np.tanh(2), rel=0.01)
    assert 0.1 < result.linear_rad < 0.5


def sine_log(tmp_path, offset, bend=(1.0, 1.0)):
    """A held curve of -0.3 sin(theta), with a sample offset rad past the zero. Each side's phase is
    scaled by its bend factor, which moves where that side leaves the tangent."""
    count = 32
    theta = 2 * np.pi * np.arange(count) / count - (np.pi - offset)
    theta = (theta + np.pi) % (2 * np.pi) - np.pi
    scaled = np.where(theta > 0, theta * bend[0], theta * bend[1])
    held = -0.3 * np.sin(scaled) / np.where(theta > 0, bend[0], bend[1])
    figures = {"sampler_points": count, "sampler_fhalf_hz": 1.5e9}
    figures.update({f"sampler_hold_{i}": value for i, value in enumerate(held)})
    return write(tmp_path, "sampler", figures)


def test_sampler_linear_range_of_a_sine(tmp_path):
    """sin(x)/x falls to 0.9 at 0.786 rad, whether or not a sample sits right at the zero."""
    for offset in (1e-3, 0.05, 0.1):
        result = fit.sampler(sine_log(tmp_path, offset))
        assert result.linear_rad == pytest.approx(0.786, rel=0.03)


def test_sampler_linear_range_takes_the_narrower_side(tmp_path):
    """A side bent twice as hard leaves its tangent at half the phase, on either side."""
    after = fit.sampler(sine_log(tmp_path, 0.05, bend=(2.0, 1.0)))
    before = fit.sampler(sine_log(tmp_path, 0.05, bend=(1.0, 2.0)))
    assert after.linear_rad == pytest.approx(0.393, rel=0.1)
    assert before.linear_rad == pytest.approx(0.393, rel=0.1)


def test_sampler_linear_range_near_a_sample(tmp_path):
    """The typical run has a sample 0.03 rad from the zero, whose ratio to the tangent is not the bend."""
    assert 0.1 < fit.sampler(CASES / "sampler.log").linear_rad < 0.3


def test_sampler_rejects_a_rising_curve_read_as_falling(tmp_path):
    """An inverted S-curve still falls through zero once, but half a cycle away: its slope is the same."""
    normal = fit.sampler(sampler_log(tmp_path))
    inverted = fit.sampler(sampler_log(tmp_path, sign=-1))
    assert inverted.slope_v_per_s == pytest.approx(normal.slope_v_per_s, rel=0.02)


def test_sampler_on_the_typical_runs():
    fast = fit.sampler(CASES / "sampler.log")
    slow = fit.sampler(CASES / "sampler_k8.log")
    assert fast.half_hz == 1.5e9 and slow.half_hz == 0.8e9
    assert 0.3 < fast.slope_v_per_s / (2 * np.pi * fast.half_hz) < 0.8
    assert slow.slope_v_per_s / (2 * np.pi * slow.half_hz) > fast.slope_v_per_s / (2 * np.pi * fast.half_hz)


def test_div2_swing_and_edge():
    result = fit.div2(CASES / "sampler.log")
    assert result.swing_v == pytest.approx(0.3615, abs=1e-4)
    assert result.edge_s == pytest.approx(0.3615 / 1.2461e10, rel=1e-4)


def test_div2_rejects_a_divider_that_stopped(tmp_path):
    path = garble(tmp_path, "sampler.log", "div2_swing_v = 0.361499", "div2_swing_v = 0.001")
    with pytest.raises(fit.FitError, match="did not divide"):
        fit.div2(path)


def test_sampler_rejects_a_curve_with_two_zeros(tmp_path):
    path = garble(tmp_path, "sampler.log", "sampler_hold_8 = 0.287159", "sampler_hold_8 = -0.1")
    with pytest.raises(fit.FitError, match="2 times"):
        fit.sampler(path)


# GM/CP
# Charge of 60 fC/V times the held value, which is 0.3 sin of the phase, plus 2 fC.

def gm_log(tmp_path, gain=60e-15, offset=2e-15, count=16):
    theta = 2 * np.pi * np.arange(count) / count + 0.05
    held = -0.3 * np.sin(theta)
    figures = {"gm_cycles": count, "gm_pulse_delay_s": 0.3e-9}
    for i in range(count):
        figures.update({f"gm_charge_{i}": gain * held[i] + offset, f"gm_width_{i}": 1.0e-9,
                        f"gm_hold_{i}": held[i]})
    return write(tmp_path, "gm", figures)


def test_gm_gain_offset_and_straight_charge(tmp_path):
    result = fit.gm(gm_log(tmp_path))
    assert result.gain_c_per_v == pytest.approx(60e-15, rel=0.01)
    assert result.held_per_rad == pytest.approx(0.3, rel=0.01)
    assert result.offset_c == pytest.approx(2e-15, rel=0.05)
    assert result.limit_v > 5


def test_gm_on_the_typical_run():
    result = fit.gm(CASES / "gm.log")
    assert result.charge_per_rad == pytest.approx(30.7e-15, rel=0.02)
    assert result.gain_c_per_v == pytest.approx(72e-15, rel=0.03)
    assert 0.05 < result.limit_v < 1


def test_gm_rejects_a_missing_pulse(tmp_path):
    path = garble(tmp_path, "gm.log", "gm_width_5 = 1.07771E-09", "gm_width_5 = 0")
    with pytest.raises(fit.FitError, match="pulse width"):
        fit.gm(path)


# PULSER

def test_pulser_widths_between_codes(tmp_path):
    figures = {"pulser_codes": 2, "pulser_delay_s": 0.4e-9, "pulser_sample_lag_s": 0.5e-9,
               "pulser_code_0": 0, "pulser_width_0": 0.7e-9, "pulser_code_1": 15, "pulser_width_1": 1.3e-9}
    result = fit.pulser(write(tmp_path, "pulser", figures))
    assert result.widths_s[0] == pytest.approx(0.7e-9)
    assert result.widths_s[5] == pytest.approx(0.9e-9)
    assert result.widths_s[15] == pytest.approx(1.3e-9)


def test_pulser_on_the_typical_run():
    result = fit.pulser(CASES / "pulser.log")
    assert result.widths_s[15] / result.widths_s[0] == pytest.approx(1.93, rel=0.01)
    assert result.sample_lag_s == pytest.approx(0.538e-9, rel=0.01)


def test_pulser_rejects_a_width_that_falls(tmp_path):
    path = garble(tmp_path, "pulser.log", "pulser_width_3 = 1.32834E-09", "pulser_width_3 = 1.0E-09")
    with pytest.raises(fit.FitError, match="widen"):
        fit.pulser(path)


# FREQUENCY LOOP
# A pump of 0.5 mA up and 0.6 mA down, a dead zone of 1.1 ns, 100 fC extra a pulse, and
# windows of 0.45 ns + 0.21 ns x WIN with REF first and 0.62 ns + 0.15 ns x WIN with FB first.
# The errors run lie 0.2 ns apart at WIN = 4 and 0.4 ns apart at WIN = 10, which sets the
# tolerance of each window.

def frequency_log(tmp_path, lead_flip=False):
    errors = [-1.6, -1.4, -1.2, -1.0, 1.0, 1.2, 1.4, 1.6, -2.9, -2.5, -2.1, 2.1, 2.5, 2.9]
    codes = [4] * 8 + [10] * 6
    figures = {"freq_pairs": len(errors)}
    for i, (e, code) in enumerate(zip(errors, codes)):
        size = abs(e) * 1e-9
        current = 0.5e-3 if e > 0 else 0.6e-3
        charge = (current * (size - 1.1e-9) + 100e-15) * np.sign(e) if size > 1.1e-9 else 0.0
        window = (0.45 + 0.21 * code if e > 0 else 0.62 + 0.15 * code) * 1e-9
        lead = int(e > 0) ^ (lead_flip and i == 3)
        figures.update({f"freq_error_{i}": e * 1e-9, f"freq_win_{i}": code, f"freq_charge_{i}": charge,
                        f"freq_wide_{i}": int(size > window), f"freq_lead_{i}": lead})
    return write(tmp_path, "frequency", figures)


def test_frequency_fit_known_pump_and_windows(tmp_path):
    result = fit.frequency(frequency_log(tmp_path))
    assert result.up_a == pytest.approx(0.5e-3, rel=1e-6)
    assert result.down_a == pytest.approx(0.6e-3, rel=1e-6)
    assert result.dead_zone_s == pytest.approx(1.1e-9, abs=0.1e-9)
    assert result.extra_c == pytest.approx(100e-15, abs=60e-15)
    lead_base, lead_step = result.window_lead_s
    lag_base, lag_step = result.window_lag_s
    assert lead_base + 4 * lead_step == pytest.approx(1.29e-9, abs=0.1e-9)
    assert lead_base + 10 * lead_step == pytest.approx(2.55e-9, abs=0.2e-9)
    assert lag_base + 4 * lag_step == pytest.approx(1.22e-9, abs=0.1e-9)
    assert lag_base + 10 * lag_step == pytest.approx(2.12e-9, abs=0.2e-9)


def test_frequency_fit_rejects_a_wrong_lead(tmp_path):
    with pytest.raises(fit.FitError, match="LEAD"):
        fit.frequency(frequency_log(tmp_path, lead_flip=True))


def test_frequency_fit_on_the_typical_run():
    result = fit.frequency(CASES / "frequency.log")
    assert 0.45e-3 < result.up_a < 0.7e-3 and 0.45e-3 < result.down_a < 0.7e-3
    assert 0.8e-9 < result.dead_zone_s < 1.7e-9


def test_frequency_fit_needs_the_dead_zone_bracketed(tmp_path):
    figures = {}
    path = frequency_log(tmp_path)
    for line in path.read_text().splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    for i in range(8):
        figures[f"freq_charge_{i}"] = np.sign(figures[f"freq_error_{i}"]) * 1e-12
    with pytest.raises(fit.FitError, match="dead zone"):
        fit.frequency(write(tmp_path, "frequency", figures))


# VTUNE

def test_vtune_figures():
    result = fit.vtune(CASES / "vtune.log")
    assert result.r1_ohm == pytest.approx(2586, rel=0.001)
    assert result.c1_f == pytest.approx(40.07e-12, rel=0.001)
    assert result.c2_f == pytest.approx(2.536e-12, rel=0.001)
    assert result.vt_low_v < result.vmid_v < result.vt_high_v
    assert 10e-9 < result.hold_time_s < 1e-6


def test_vtune_rejects_a_preset_that_misses_vmid(tmp_path):
    path = garble(tmp_path, "vtune.log", "vtune_end_v = 1.30208", "vtune_end_v = 0.9")
    with pytest.raises(fit.FitError, match="VT_HOLD"):
        fit.vtune(path)


# DECK RUNNER

def test_run_deck_rejects_an_unknown_setting(tmp_path):
    with pytest.raises(fit.FitError, match="no .param"):
        fit.run_deck("pulser", tmp_path, "tt", {"nosuch": 1})


def test_run_deck_keeps_warnings_out_of_the_figures(tmp_path, monkeypatch):
    """ngspice writes warnings to stderr, which must not share the log that figures are read from."""
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "warns.spice").write_text("\n".join([
        "* fit deck that warns", ".subckt pair a b", "r1 a b 1k", ".ends", ".subckt pair a b", "r1 a b 2k", ".ends",
        "x1 n1 0 pair", "v1 n1 0 1", ".param level=1", ".control", "op", "echo fit_value = 1.5", ".endc", ".end", ""]))
    monkeypatch.setattr(fit, "DECKS", decks)
    log = fit.run_deck("warns", tmp_path / "run", "tt")
    assert "Warning" not in log.read_text()
    assert "redefinition" in log.with_suffix(".err").read_text()
    assert read_figures(log, "fit_value")["fit_value"] == 1.5

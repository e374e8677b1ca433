import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_runs  # noqa: E402


def test_sharpness_gives_the_fitted_edge_slope():
    edge = 35e-12
    sharp = loop_runs.sharpness(edge)
    # slope of tanh(A sin(2 pi f t))/tanh(A) at its crossing, per unit swing
    assert 2 * np.pi * 1.5e9 * sharp / np.tanh(sharp) == pytest.approx(1 / edge, rel=1e-6)
    assert loop_runs.sharpness(20e-12) > sharp


def test_sharpness_rejects_an_edge_slower_than_a_sine():
    with pytest.raises(loop_runs.LoopError, match="slower than a sine"):
        loop_runs.sharpness(200e-12)


VTUNE = np.linspace(0, 2.5, 26)


def band(centre, gain=0.5e9):
    return centre + gain * (VTUNE - 1.3)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_band_takes_the_one_nearest_vmid(order):
    curves = np.array([band(2.95e9), band(3.1e9)][::order])
    chosen, vtune, gain = loop_runs.choose_band(curves, VTUNE, 1.3)
    assert chosen == (0 if order == 1 else 1)
    assert vtune == pytest.approx(1.4, abs=1e-9)
    assert gain == pytest.approx(0.5e9, rel=1e-9)


def test_choose_band_skips_a_band_that_falls():
    curves = np.array([band(2.99e9, gain=-0.5e9), band(2.8e9)])
    chosen, vtune, _ = loop_runs.choose_band(curves, VTUNE, 1.3)
    assert chosen == 1
    assert vtune == pytest.approx(1.7, abs=1e-9)


def test_choose_band_fails_when_no_band_reaches_the_channel():
    with pytest.raises(loop_runs.LoopError, match="no band"):
        loop_runs.choose_band(np.array([band(1.0e9), band(1.2e9)]), VTUNE, 1.3)


def test_reference_delay_lands_on_the_zero():
    half_hz = 1.5e9
    last_edge = 38.55e-9
    delay = loop_runs.reference_delay(last_edge, half_hz, 0.4, 42e-9)
    assert 42e-9 <= delay < 42e-9 + 1 / half_hz
    assert ((delay - last_edge) * half_hz) % 1 == pytest.approx(0.4, abs=1e-9)


def test_cell_counts_find_behavioural_elements(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""* cells
.subckt inner a b
xm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
xq1 a b 0 0 npn13G2 Nx=1
.ends
.subckt stand a b
bsrc a 0 V=v(b)
.ends
.subckt pll_top a b
x1 a b inner
x2 a b inner
x3 a b stand
.ends
""")
    assert loop_runs.cell_counts([netlist]) == (2, 2, 1)
    with pytest.raises(loop_runs.LoopError, match="no subcircuit"):
        loop_runs.cell_counts([netlist], top="missing")


# A VTUNE record with a leak of 26 mV/us and, 0.4 ns after each REF edge, a pulse of 25 mV per volt
# of held difference measured from -35 mV.

def pulsed_vtune(held, gain=25e-3, offset=-35e-3):
    edges = 42e-9 + np.arange(held.size) * 10e-9
    t = np.linspace(30e-9, edges[-1] + 10e-9, 20001)
    vtune = 1.34 + 26e3 * (t - t[0])
    for edge, value in zip(edges, held):
        vtune += gain * (value - offset) * np.clip((t - edge - 0.4e-9) / 1e-9, 0, 1)
    hold = held[np.clip(np.searchsorted(edges + 1e-9, t, side="right") - 1, 0, None)]
    return t, hold, vtune, edges


def test_correction_signs_against_the_offset():
    held = np.array([-20, -15, -22, -40, -60, -90, -110, -135, -155, -175]) * 1e-3
    t, hold, vtune, edges = pulsed_vtune(held)
    found, gain, offset, agree = loop_runs.correction_signs(t, hold, vtune, edges)
    assert found == pytest.approx(held)
    assert gain == pytest.approx(25e-3, rel=0.01)
    assert offset == pytest.approx(-35e-3, abs=1e-3)
    assert agree.size == 9 and agree.all()


def test_correction_signs_catch_a_pump_of_the_wrong_sign():
    held = np.array([-20, -15, -22, -40, -60, -90, -110, -135, -155, -175]) * 1e-3
    t, hold, vtune, edges = pulsed_vtune(held, gain=-25e-3)
    _, gain, _, _ = loop_runs.correction_signs(t, hold, vtune, edges)
    assert gain == pytest.approx(-25e-3, rel=0.01)


def test_read_run_drops_repeated_time_points(tmp_path):
    """A breakpoint that ngspice writes twice must not stop a phase from rising at every sample."""
    rows = ["time v(a)"] + [f"{t:.3e} {v}" for t, v in [(0, 0), (1e-9, 1), (1e-9, 1), (2e-9, 2)] + [
        (k * 1e-9, k) for k in range(3, 12)]]
    path = tmp_path / "run.txt"
    path.write_text("\n".join(rows) + "\n")
    run = loop_runs.read_run(path)
    assert np.all(np.diff(run["time"]) > 0)
    assert list(run["v(a)"][:3]) == [0, 1, 2]


def test_read_run_rejects_a_short_file(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a)\n0 0\n1e-9 1\n")
    with pytest.raises(loop_runs.LoopError, match="empty or garbled"):
        loop_runs.read_run(path)


def stand_in(swing, sharp):
    return loop_runs.StandIn(band=11, pw=5, ring=np.arange(9.0).reshape(3, 3), vtune_lock=1.3, kvco_hz_v=0.6e9,
                             div2_swing=swing, div2_sharp=sharp, linear_rad=0.5)


def deck_params(deck):
    lines = [line.split()[1] for line in deck.read_text().splitlines() if line.startswith(".param ")]
    return dict(line.split("=", 1) for line in lines)


def test_settling_deck_takes_the_divider_from_the_fit(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    params = []
    for name, figures in (("a", (0.36, 2.5)), ("b", (0.44, 3.1))):
        deck, _ = loop_runs.settling_deck(tmp_path, "tt", stand_in(*figures), vtune=1.25, cycles=70, name=name)
        params.append(deck_params(deck))
    assert float(params[0]["div2_swing"]) == pytest.approx(0.36)
    assert float(params[1]["div2_swing"]) == pytest.approx(0.44)
    assert float(params[0]["div2_sharp"]) == pytest.approx(2.5)
    assert float(params[1]["div2_sharp"]) == pytest.approx(3.1)
    assert float(params[1]["ring_c12"]) == pytest.approx(5.0)


# SETTLING START

START_TIMES = np.linspace(0, 200e-9, 7001)


@pytest.mark.parametrize("slope", [0.5, -0.5])
def test_start_drift_gives_the_change_over_one_cycle(slope):
    ring = 3.0 + slope * 1e-3 * START_TIMES / loop_runs.T_REF
    drift = loop_runs.settling_start_drift_mhz(START_TIMES, ring, 185e-9)
    assert drift == pytest.approx(slope, rel=1e-3)


def test_start_drift_ignores_ripple_at_the_reference_rate():
    ring = 3.0 + 0.4e-3 * np.sin(2 * np.pi * START_TIMES / loop_runs.T_REF)
    assert abs(loop_runs.settling_start_drift_mhz(START_TIMES, ring, 185e-9)) < 1e-3


def test_start_drift_fails_without_two_cycles_before_the_start():
    with pytest.raises(loop_runs.LoopError, match="no two reference cycles"):
        loop_runs.settling_start_drift_mhz(START_TIMES, np.full(START_TIMES.size, 3.0), 15e-9)


def test_start_drift_fails_on_a_garbled_frequency():
    ring = np.full(START_TIMES.size, 3.0)
    ring[100] = np.nan
    with pytest.raises(loop_runs.LoopError, match="missing or garbled"):
        loop_runs.settling_start_drift_mhz(START_TIMES, ring, 185e-9)

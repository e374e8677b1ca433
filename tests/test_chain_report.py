import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches import chain_report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The case has 46 cycles that alternate between REF leading by 0.3 + 0.1 j ns and
# FB leading by 0.32 + 0.1 j ns. The pump gives 550 fC/ns beyond a 1.0 ns dead zone
# with REF leading and 500 fC/ns beyond 0.9 ns with FB leading. WIDE is set from
# 1.5 ns (REF leading) and 1.42 ns (FB leading), so the windows are 1.45 and 1.37 ns.
# The level_up output pulses are as wide as the error beyond each dead zone.


def report(tmp_path, edit=None):
    text = (CASES / "chain_run.log").read_text()
    if edit:
        text = edit(text)
    path = tmp_path / "run.log"
    path.write_text(text)
    return subprocess.run([sys.executable, "-m", "benches.chain_report", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines())}


def set_figure(name, value):
    return lambda text: re.sub(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)


def test_known_case(tmp_path):
    values = figures(report(tmp_path))
    assert values["dz_up_ns"] == pytest.approx(1.0, abs=1e-3)
    assert values["dz_dn_ns"] == pytest.approx(0.9, abs=1e-3)
    assert values["i_up_ua"] == pytest.approx(550, rel=1e-3)
    assert values["i_dn_ua"] == pytest.approx(500, rel=1e-3)
    assert values["win_up_ns"] == pytest.approx(1.45, abs=1e-3)
    assert values["win_dn_ns"] == pytest.approx(1.37, abs=1e-3)
    assert values["onset_up_ns"] == pytest.approx(1.1, abs=1e-3)
    assert values["onset_dn_ns"] == pytest.approx(1.02, abs=1e-3)
    assert values["dead_zone_low_ns"] == pytest.approx(0.9, abs=1e-3)
    assert values["dead_zone_ratio"] == pytest.approx(1.1 / 1.37, abs=1e-3)
    assert values["flag_errors"] == 0


def test_worst_taken_in_both_orders():
    def run(dead_up, dead_dn, window_up, window_dn):
        cycles = []
        for j in range(24):
            up, dn = 0.3 + 0.1 * j, 0.32 + 0.1 * j
            cycles.append(chain_report.Cycle(up, 500 * max(0.0, up - dead_up), max(0.0, up - dead_up),
                                             2 * (up > window_up), 2))
            cycles.append(chain_report.Cycle(-dn, -500 * max(0.0, dn - dead_dn), -max(0.0, dn - dead_dn),
                                             2 * (dn > window_dn), 0))
        return chain_report.report(cycles)

    first = run(1.0, 0.9, 1.45, 1.67)
    second = run(0.9, 1.0, 1.67, 1.45)
    for values in (first, second):
        assert values["dead_zone_low_ns"] == pytest.approx(0.9, abs=2e-3)
    # first steps that pump: 1.1 ns (REF leading) and 1.02 ns (FB leading) in the first run,
    # 1.0 ns and 1.12 ns in the second
    assert first["dead_zone_ratio"] == pytest.approx(1.1 / 1.45, abs=2e-3)
    assert second["dead_zone_ratio"] == pytest.approx(1.12 / 1.47, abs=2e-3)


def test_lost_short_pulses_widen_the_dead_zone():
    # output pulses from 1.0 ns on, but no charge below 1.3 ns
    error = [0.3 + 0.1 * j for j in range(24)]
    width = [max(0.0, e - 1.0) for e in error]
    charge = [0.0 if e < 1.25 else 550 * (e - 1.0) for e in error]
    pump = chain_report.pump_fit(error, charge, width)
    assert pump.dead_zone_ns == pytest.approx(1.2, abs=1e-3)
    assert pump.current_ua == pytest.approx(550, rel=1e-3)


def test_charge_step_at_the_dead_zone():
    # the first pulse past 1.0 ns already brings the charge of 0.3 ns
    error = [0.35 + 0.1 * j for j in range(24)]
    width = [max(0.0, e - 1.0) for e in error]
    charge = [0.0 if e < 1.0 else 550 * (e - 0.7) for e in error]
    pump = chain_report.pump_fit(error, charge, width)
    assert pump.dead_zone_ns == pytest.approx(1.0, abs=1e-3)
    assert pump.onset_fc == pytest.approx(165, rel=1e-3)
    assert pump.current_ua == pytest.approx(550, rel=1e-3)


def test_window_edge_with_a_stray_step():
    error = [0.5 + 0.1 * j for j in range(20)]
    wide = [2 if e > 1.55 else 0 for e in error]
    wide[3] = 2
    window = chain_report.window_edge(error, wide)
    assert window.edge_ns == pytest.approx(1.55, abs=1e-3)
    assert window.errors == 1


def test_stall_and_wrong_lead_are_counted(tmp_path):
    edit = lambda text: set_figure("lead_02", 0)(set_figure("wide_00", 2)(text))
    values = figures(report(tmp_path, edit))
    # wide_00 is both a stall and a stray WIDE, lead_02 is wrong
    assert values["flag_errors"] == 3


def test_unstable_flag_counts(tmp_path):
    values = figures(report(tmp_path, set_figure("wide_44", 1)))
    assert values["flag_errors"] == 1


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^q_05 = .*\n", "", text, flags=re.M), "missing q_05"),
    (lambda text: re.sub(r"^p_07 = .*\n", "", text, flags=re.M), "missing p_07"),
    (set_figure("q_05", "nan"), "not finite"),
    (set_figure("q_05", "abc"), "not a number"),
    (set_figure("wide_05", 3), "not 0, 1 or 2"),
    (lambda text: re.sub(r"^(wide_\d\d) = 2$", r"\1 = 0", text, flags=re.M), "never set"),
    (lambda text: re.sub(r"^q_(\d\d) = .*$", r"q_\1 = 0", text, flags=re.M), "deliver charge"),
    (lambda text: "", "0 cycles"),
])
def test_garbled_input_fails(tmp_path, edit, message):
    result = report(tmp_path, edit)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "benches.chain_report", str(tmp_path / "run.log")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not found" in result.stderr

import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def signoff_dir(tmp_path, case, edit=None):
    text = (CASES / case).read_text()
    if edit:
        text = edit(text)
    (tmp_path / "run.log").write_text(text)
    return tmp_path


# RING REPORT
# The case has sixteen bands 8% apart and 22% wide from 1.15 GHz, and linear
# sweeps of bands 0 and 15 from 0 to 2.5 V.

def test_ring_report_figures_and_table(tmp_path):
    result = run(["-m", "model.ring_report"], signoff_dir(tmp_path, "ring_run.log"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["f_low_ghz"] == pytest.approx(1.15, abs=1e-4)
    assert values["f_high_ghz"] == pytest.approx(1.15 * 1.08**15 * 1.22, abs=1e-4)
    assert values["overlap_pct"] == pytest.approx(100 * 0.14 / (0.22 * 1.08), abs=0.01)
    assert values["sweep_min_step_mhz"] == pytest.approx(0.1 / 0.8 * 0.22 * 1150, abs=0.01)
    assert values["band_order_errors"] == 0

    with open(tmp_path / "bands.csv", newline="") as table:
        rows = list(csv.DictReader(table))
    assert len(rows) == 32 + 2 * 26
    assert {row["band"] for row in rows} == {str(band) for band in range(16)}
    first = [row for row in rows if row["band"] == "0" and row["source"] == "band"]
    assert [float(row["vtune_v"]) for row in first] == [0.9, 1.7]
    assert float(first[1]["f_hz"]) == pytest.approx(1.403e9)
    sweep = [row for row in rows if row["band"] == "15" and row["source"] == "sweep"]
    assert [float(row["vtune_v"]) for row in sweep] == pytest.approx(np.arange(26) / 10)


def test_ring_report_sees_a_falling_sweep(tmp_path):
    folder = signoff_dir(tmp_path, "ring_run.log",
                         lambda text: text.replace("fsweep_15_200 = 4.751513e+09", "fsweep_15_200 = 4.9e+09"))
    result = run(["-m", "model.ring_report"], folder)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["sweep_min_step_mhz"] == pytest.approx(-48.167, abs=0.001)


def test_ring_report_flags_band_order(tmp_path):
    def swap(text):
        lines = text.splitlines()
        for index, line in enumerate(lines):
            if line.startswith("fband_"):
                name = line.split()[0]
                band = int(name[-2:])
                other = {4: 9, 9: 4}.get(band, band)
                lines[index] = line.replace(name, f"{name[:-2]}{other:02d}")
        return "\n".join(lines)

    result = run(["-m", "model.ring_report"], signoff_dir(tmp_path, "ring_run.log", swap))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["band_order_errors"] == 2
    assert "band 5 is not above band 4" in result.stderr


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("fband_hi_07", "fband_xx_07"), "fband_hi_07"),
    (lambda text: text.replace("fband_lo_12 = 2", "fband_lo_12 = x2"), "not a number"),
    (lambda text: text.replace("fband_lo_03 = 1.448669e+09", "fband_lo_03 = nan"), "not finite"),
    (lambda text: text.replace("fband_lo_00 = 1.150000e+09", "fband_lo_00 = 1.150000e+09 targ= 1e-9"),
     "extra text"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("fsweep")),
     "no fsweep"),
])
def test_ring_report_fails_on_a_bad_log(tmp_path, edit, message):
    result = run(["-m", "model.ring_report"], signoff_dir(tmp_path, "ring_run.log", edit))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_ring_report_fails_without_a_log(tmp_path):
    result = run(["-m", "model.ring_report"], tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr
    result = run(["-m", "model.ring_report"])
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# SPACING REPORT
# The case offsets the eight phases by 0, 0.4, -0.3, 1.2, 0, -2.1, 0.5 and 0.2 deg,
# so the worst spacing is 5 to 6 at 47.6 deg. Its tperiod also appears as a .meas
# line with trig and targ, which must be passed over.

def test_spacing_report(tmp_path):
    result = run(["-m", "model.spacing_report"], signoff_dir(tmp_path, "spacing_run.log"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"error_deg": pytest.approx(2.6, abs=0.001)}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("tcross_5 =", "tcross5 ="), "tcross_5"),
    (lambda text: text.replace("tperiod = 3.333333333e-10", ""), "extra text"),
    (lambda text: text.replace("tcross_2 = 1.242865556e-08", "tcross_2 = 1.24e-08.5"), "not a number"),
    (lambda text: text + "\ntcross_0 = 1.3e-08\n", "twice"),
])
def test_spacing_report_fails_on_a_bad_log(tmp_path, edit, message):
    result = run(["-m", "model.spacing_report"], signoff_dir(tmp_path, "spacing_run.log", edit))
    assert result.returncode != 0
    assert message in result.stderr


# PLOTS

def test_tuning_plot(tmp_path):
    assert run(["-m", "model.ring_report"], signoff_dir(tmp_path, "ring_run.log")).returncode == 0
    output = tmp_path / "tuning.png"
    result = run(["doc/plots.py", "tuning", str(tmp_path / "bands.csv"), str(output)])
    assert result.returncode == 0, result.stderr
    assert 5_000 < output.stat().st_size < 100_000


@pytest.mark.parametrize("header", [True, False])
def test_lock_plot(tmp_path, header):
    time = np.linspace(0, 650e-9, 400)
    vtune = 1.3 + 0.04 * np.exp(-time / 0.15e-6) * np.cos(2 * np.pi * 3e6 * time)
    enable = np.where(time < 90e-9, 1.2, 0.0)
    data = tmp_path / "lock.txt"
    np.savetxt(data, np.column_stack([time, vtune, time, enable]),
               header=" time v(vtune) time v(fll_en)" if header else "", comments="")
    output = tmp_path / "lock.png"
    result = run(["doc/plots.py", "lock", str(data), str(step_table(tmp_path)), str(output)])
    assert result.returncode == 0, result.stderr
    assert 5_000 < output.stat().st_size < 150_000


def step_table(folder, columns="cycle,reference_edge_s,transistor_deg,model_deg"):
    path = folder / "phase_step.csv"
    cycles = np.arange(65)
    rows = [f"{k},{5.05e-9 + k * 1e-8:.4e},{20 * np.exp(-k / 8):.3f},{21 * np.exp(-k / 8.5):.3f}" for k in cycles]
    path.write_text("\n".join([columns] + rows) + "\n")
    return path


def test_lock_plot_needs_its_columns(tmp_path):
    data = tmp_path / "lock.txt"
    np.savetxt(data, np.ones((10, 4)), header="time v(vtune) time v(other)", comments="")
    result = run(["doc/plots.py", "lock", str(data), str(step_table(tmp_path)), str(tmp_path / "lock.png")])
    assert result.returncode != 0
    assert "fll_en" in result.stderr


def test_step_plot(tmp_path):
    output = tmp_path / "step.png"
    result = run(["doc/plots.py", "step", str(step_table(tmp_path)), str(output)])
    assert result.returncode == 0, result.stderr
    assert 5_000 < output.stat().st_size < 150_000


def test_step_plot_needs_the_model_column(tmp_path):
    table = step_table(tmp_path, columns="cycle,reference_edge_s,transistor_deg,other")
    result = run(["doc/plots.py", "step", str(table), str(tmp_path / "step.png")])
    assert result.returncode != 0
    assert "model_deg" in result.stderr
